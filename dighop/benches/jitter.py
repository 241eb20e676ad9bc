"""jitter bench: period jitter from the comparators' .noise at their trip points."""
import os

import numpy as np

from dighop import noise, waveform

# Net discharge current over the charge current
DISCHARGE_RATIO = 4
SAW_HELD_V = 0.65
BANK_FREQUENCY_HZ = 1e6


def column(data, name):
    if name not in data:
        raise ValueError(f"no column {name} (has {', '.join(data)})")
    return data[name]


def threshold(path, output):
    """Input at which a driven NOR's output equals its input."""
    data = waveform.load(path)
    sweep = list(data)[0]
    found = waveform.crossings(data[sweep], column(data, output) - data[sweep], 0.0, -1)
    if found.size != 1:
        raise ValueError(f"{path}: {found.size} switching points, expected one")
    return float(found[0])


def trip(path, output, level):
    """Trip point of a comparator's DC sweep and its gain there (V/V)."""
    data = waveform.load(path)
    sweep = list(data)[0]
    source, value = data[sweep], column(data, output)
    found = np.concatenate([waveform.crossings(source, value, level, direction) for direction in (1, -1)])
    if found.size != 1:
        raise ValueError(f"{path}: output crosses {level:.3f} V {found.size} times, expected once")
    gain = np.gradient(value, source)
    return float(found[0]), float(np.interp(found[0], source, gain))


def charge_slope(run):
    """Charging slope in V/s at trim code 16 and cap code 0."""
    charge = waveform.load(os.path.join(run, "charge.txt"))
    held = list(charge)[0]
    current = float(np.interp(SAW_HELD_V, charge[held], column(charge, "i(vsaw_dac)")))
    bank = waveform.load(os.path.join(run, "bank.txt"))
    frequency = list(bank)[0]
    admittance = float(np.interp(BANK_FREQUENCY_HZ, bank[frequency], column(bank, "bank_admittance")))
    capacitance = abs(admittance) / (2 * np.pi * BANK_FREQUENCY_HZ)
    if not current > 0:
        raise ValueError(f"charge current {current} A does not flow into SAW")
    if not capacitance > 0:
        raise ValueError("the bank shows no capacitance")
    return current / capacitance, current, capacitance


def main():
    run = waveform.run_dir()
    set_level = threshold(os.path.join(run, "latch_set.txt"), "v(xthreshold.set_n)")
    reset_level = threshold(os.path.join(run, "latch_reset.txt"), "v(xthreshold.hold)")
    high_trip, high_gain = trip(os.path.join(run, "sweep_high.txt"), "v(set)", set_level)
    low_trip, low_gain = trip(os.path.join(run, "sweep_low.txt"), "v(rst)", reset_level)

    v_high = noise.input_rms(noise.spectrum_rms(os.path.join(run, "noise_high.txt"), "onoise_spectrum"), high_gain)
    v_low = noise.input_rms(noise.spectrum_rms(os.path.join(run, "noise_low.txt"), "onoise_spectrum"), low_gain)
    slope, current, capacitance = charge_slope(run)
    sigma = noise.period_jitter(v_high, v_low, slope, DISCHARGE_RATIO)

    print("note: period_jitter_ps is an estimate from .noise at the trip points, because ngspice "
          "has no periodic noise analysis and its devices are silent in transient")
    waveform.emit("high_trip_v", high_trip)
    waveform.emit("high_gain", high_gain)
    waveform.emit("low_trip_v", low_trip)
    waveform.emit("low_gain", low_gain)
    waveform.emit("charge_current_ua", current * 1e6)
    waveform.emit("bank_code0_pf", capacitance * 1e12)
    waveform.emit("v_h_uv", v_high * 1e6)
    waveform.emit("v_l_uv", v_low * 1e6)
    waveform.emit("slope_mv_per_ns", slope * 1e-6)
    waveform.emit("period_jitter_ps", sigma * 1e12)


if __name__ == "__main__":
    main()
