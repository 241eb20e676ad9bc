"""vtoi_loop bench: phase and gain margin of the V-to-I loop from its loop-gain table."""
import os

import numpy as np

from dighop import waveform


def _crossing(x, y, level):
    """Indices k where y passes level between k and k + 1 (either way), and the interpolated x."""
    found = []
    for k in range(len(y) - 1):
        low, high = y[k] - level, y[k + 1] - level
        if low == 0 or low * high < 0:
            share = 0.0 if low == 0 else low / (low - high)
            found.append((k, x[k] + share * (x[k + 1] - x[k])))
    return found


def margins(frequency, loop):
    """Phase margin (deg) and gain margin (dB) of a loop gain T(f), complex, negative feedback.

    The phase is unwrapped from the lowest frequency, where T must be real and positive.
    Every unity-gain crossing gives a phase margin and every -180 degree crossing a gain
    margin; the worst of each is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise ValueError("need matching frequency and loop-gain columns")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop)):
        raise ValueError("loop-gain table holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must rise from above zero")
    if abs(loop[0]) <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    if loop[0].real <= 0 or abs(np.angle(loop[0], deg=True)) > 45:
        raise ValueError("loop gain is not positive at the lowest frequency (feedback sign)")
    log_f = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    unity = _crossing(log_f, gain_db, 0.0)
    if not unity:
        raise ValueError("loop gain never falls through 1")
    phase_margins = [180 + np.interp(at, log_f, phase) for _, at in unity]

    inverted = _crossing(log_f, phase, -180.0)
    if not inverted:
        raise ValueError("phase never reaches -180 degrees in the table")
    gain_margins = [-np.interp(at, log_f, gain_db) for _, at in inverted]
    return min(phase_margins), min(gain_margins)


def main():
    data = waveform.load(os.path.join(waveform.run_dir(), "vtoi_loop.txt"))
    frequency = data["frequency"]
    loop = data["loop_real"] + 1j * data["loop_imag"]
    phase_margin, gain_margin = margins(frequency, loop)
    waveform.emit("phase_margin_deg", phase_margin)
    waveform.emit("gain_margin_db", gain_margin)
    waveform.emit("dc_gain_db", 20 * np.log10(abs(loop[0])))
    unity = _crossing(np.log10(frequency), 20 * np.log10(np.abs(loop)), 0.0)[0][1]
    waveform.emit("unity_gain_mhz", 10 ** unity / 1e6)


if __name__ == "__main__":
    main()
