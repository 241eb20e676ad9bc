"""dac bench: trim range, steps, discharge ratio, op-amp offset and supply drift of the DAC."""
import os

import numpy as np

from dighop import waveform

CODES = 32
DEFAULT_CODE = 16
SUPPLY_RANGE = (1.62, 1.98)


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


def _ratio(charge, discharge):
    discharge = np.asarray(discharge, dtype=float)
    if discharge.shape != charge.shape or not np.all(np.isfinite(discharge)):
        raise ValueError("discharge table does not match the charge table")
    ratio = (charge - discharge) / charge
    if np.any(ratio <= 1):
        raise ValueError("the sink does not exceed the charge current everywhere")
    return ratio


def sink_ratios(codes, charge, discharge):
    """Sink current over charge current at each code, from the net current with DIS high."""
    return _ratio(_currents(codes, charge), discharge)


def supply_sweep(supply, charge, discharge):
    """Charge current and sink ratio over the supply sweep at code 16.

    Returns the change of each from the lowest to the highest supply, in percent.
    """
    supply = np.asarray(supply, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if supply.ndim != 1 or supply.size < 2 or charge.shape != supply.shape:
        raise ValueError("need one charge current for each supply point")
    if not np.all(np.isfinite(supply)) or not np.all(np.isfinite(charge)):
        raise ValueError("supply table holds a non-finite value")
    if np.any(np.diff(supply) <= 0):
        raise ValueError("supply must rise through the sweep")
    if abs(supply[0] - SUPPLY_RANGE[0]) > 1e-6 or abs(supply[-1] - SUPPLY_RANGE[1]) > 1e-6:
        raise ValueError(f"supply sweep must run {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    if np.any(charge <= 0):
        raise ValueError("no charge current at some supply")
    ratio = _ratio(charge, discharge)
    return 100 * (charge[-1] / charge[0] - 1), 100 * (ratio[-1] / ratio[0] - 1)


def offset_mv(codes, offset):
    """Op-amp offset (VR - VH) at code 16, in mV."""
    offset = np.asarray(offset, dtype=float)
    _currents(codes, np.ones_like(offset))
    if not np.all(np.isfinite(offset)):
        raise ValueError("offset column holds a non-finite value")
    return 1e3 * offset[DEFAULT_CODE]


def main():
    folder = waveform.run_dir()
    charge = waveform.load(os.path.join(folder, "dac_charge.txt"))
    discharge = waveform.load(os.path.join(folder, "dac_discharge.txt"))
    supply_charge = waveform.load(os.path.join(folder, "dac_supply_charge.txt"))
    supply_discharge = waveform.load(os.path.join(folder, "dac_supply_discharge.txt"))
    codes = charge["v-sweep"]
    for name, value in trim_figures(codes, charge["charge"]).items():
        waveform.emit(name, value)
    ratio = sink_ratios(codes, charge["charge"], discharge["net"])
    waveform.emit("sink_ratio_min", ratio.min())
    waveform.emit("sink_ratio_max", ratio.max())
    waveform.emit("sink_ratio_code16", ratio[DEFAULT_CODE])
    waveform.emit("charge_ua_code16", 1e6 * charge["charge"][DEFAULT_CODE])
    waveform.emit("opamp_offset_mv", offset_mv(codes, charge["offset"]))
    if not np.array_equal(supply_charge["v-sweep"], supply_discharge["v-sweep"]):
        raise ValueError("the two supply sweeps differ")
    charge_pct, sink_pct = supply_sweep(supply_charge["v-sweep"], supply_charge["charge"], supply_discharge["net"])
    waveform.emit("charge_supply_pct", charge_pct)
    waveform.emit("sink_supply_pct", sink_pct)


if __name__ == "__main__":
    main()
