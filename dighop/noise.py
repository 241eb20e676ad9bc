"""Comparator noise from .noise spectra, and the period jitter it gives."""
import numpy as np

from dighop import waveform

BAND_HZ = (100e3, 10e9)


def band_rms(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """RMS of a noise density (V/sqrt(Hz)) integrated over [low, high] Hz.

    The power density is integrated by trapezoids, so the spectrum must cover the band
    and be sampled densely enough (ngspice's 'dec 20' is plenty).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ValueError("frequency and density must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a non-finite value")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    tolerance = 1e-9
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise ValueError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(grid, frequency, power)
    return float(np.sqrt(np.trapezoid(power, grid)))


def input_rms(output_rms, gain):
    """Output noise referred to the input through the comparator's gain at its trip point."""
    if not np.isfinite(gain) or gain == 0:
        raise ValueError(f"gain at the trip point is {gain}, no input noise can be referred")
    if not np.isfinite(output_rms) or output_rms < 0:
        raise ValueError(f"output noise {output_rms} is not a valid RMS")
    return float(output_rms / abs(gain))


def period_jitter(v_high, v_low, slope, ratio):
    """RMS period jitter (s) from the comparators' input noise (V rms) and the ramp.

    Noise on the VH decision ends the ramp early or late, and the discharge that follows
    moves the period by a further 1/N of it. Both effects come from the same sample, so
    they add before squaring. The VL decision moves the start of the ramp and the end of
    the discharge in the same way. slope is the charging slope in V/s, ratio is N, the
    net discharge current over the charge current.
    """
    for name, value in (("v_high", v_high), ("v_low", v_low)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a valid RMS")
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"slope {slope} must be positive")
    if not np.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"discharge ratio {ratio} must be positive")
    weight = (1 + 1 / ratio) ** 2
    return float(np.sqrt(weight * v_high ** 2 + weight * v_low ** 2) / slope)


def spectrum_rms(path, column):
    """Band RMS of one density column of a wrdata file from a .noise run."""
    data = waveform.load(path)
    names = list(data)
    if column not in data:
        raise ValueError(f"{path}: no column {column} (has {', '.join(names)})")
    return band_rms(data[names[0]], data[column])
