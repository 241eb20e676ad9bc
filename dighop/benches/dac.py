"""dac bench: trim range, steps and discharge ratio from the DC sweep over the 32 codes."""
import os

import numpy as np

from dighop import waveform

CODES = 32
DEFAULT_CODE = 16


def _currents(codes, current):
    codes = np.asarray(codes, dtype=float)
    current = np.asarray(current, dtype=float)
    if codes.shape != current.shape or codes.size != CODES:
        raise ValueError(f"need one current for each of the {CODES} codes, got {current.size}")
    if not np.array_equal(np.rint(codes), np.arange(CODES)) or np.any(np.abs(codes - np.rint(codes)) > 1e-6):
        raise ValueError("codes must run 0 to 31 in order")
    if not np.all(np.isfinite(current)):
        raise ValueError("current table holds a non-finite value")
    if current[DEFAULT_CODE] <= 0:
        raise ValueError("no charge current at the default code")
    return current


def trim_figures(codes, current):
    """Range and steps of the charge current, in % of the current at code 16."""
    current = _currents(codes, current)
    reference = current[DEFAULT_CODE]
    steps = 100 * np.diff(current) / reference
    return {
        "range_low_pct": 100 * (current[0] / reference - 1),
        "range_high_pct": 100 * (current[-1] / reference - 1),
        "step_max_pct": float(steps.max()),
        "step_min_pct": float(steps.min()),
    }


def sink_ratios(codes, charge, discharge):
    """Sink current over charge current at each code, from the net current with DIS high."""
    charge = _currents(codes, charge)
    discharge = np.asarray(discharge, dtype=float)
    if discharge.shape != charge.shape or not np.all(np.isfinite(discharge)):
        raise ValueError("discharge table does not match the charge table")
    ratio = (charge - discharge) / charge
    if np.any(ratio <= 1):
        raise ValueError("the sink does not exceed the charge current at every code")
    return ratio


def main():
    folder = waveform.run_dir()
    charge = waveform.load(os.path.join(folder, "dac_charge.txt"))
    discharge = waveform.load(os.path.join(folder, "dac_discharge.txt"))
    codes = charge["v-sweep"]
    for name, value in trim_figures(codes, charge["charge"]).items():
        waveform.emit(name, value)
    ratio = sink_ratios(codes, charge["charge"], discharge["net"])
    waveform.emit("sink_ratio_min", ratio.min())
    waveform.emit("sink_ratio_max", ratio.max())
    waveform.emit("charge_ua_code16", 1e6 * charge["charge"][DEFAULT_CODE])


if __name__ == "__main__":
    main()
