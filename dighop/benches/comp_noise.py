"""Comparator noise benches: trip point, input-referred noise and the jitter it gives on the code-0 ramp."""
import os
import sys

import numpy as np

from dighop import noise, waveform
from dighop.design import N_DISCHARGE

# code-0 ramp of the trimmed clock
DISCHARGE_RATIO = N_DISCHARGE
HIGH_THRESHOLD_V = 1.0
LOW_THRESHOLD_V = 0.3
CODE0_HZ = 2.125e6

# threshold of each comparator, and the way its output moves as SAW rises
COMPARATORS = {"comp_hi": (HIGH_THRESHOLD_V, 1), "comp_lo": (LOW_THRESHOLD_V, -1)}

# Every deck names the comparator's output net "out" and the next gate's output "load", and
# writes these files, so one post script serves both comparators.
SWEEP_FILE = "sweep.txt"
TRIP_FILE = "trip.txt"
NOISE_FILE = "noise.txt"

# out must meet load this closely at the trip point (share of VDD)
TRIP_TOLERANCE = 0.1
OFFSET_LIMIT_V = 0.1


def ramp_slope():
    """Charging slope of the code-0 ramp in V/s, (1 + 1/N) (VH - VL) f."""
    return (1 + 1 / DISCHARGE_RATIO) * (HIGH_THRESHOLD_V - LOW_THRESHOLD_V) * CODE0_HZ


def columns(path, names):
    data = waveform.load(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return [data[name] for name in names]


def polarity(path):
    """+1 when out rises through load as SAW rises over the sweep, -1 when it falls."""
    data = waveform.load(path)
    saw = data[list(data)[0]]
    out, load = columns(path, ["v(out)", "v(load)"])
    if np.any(np.diff(saw) <= 0):
        raise ValueError(f"{path}: SAW does not rise over the sweep")
    first, last = out[0] - load[0], out[-1] - load[-1]
    if first * last >= 0:
        raise ValueError(f"{path}: the output does not cross the next gate's threshold over the sweep")
    return 1 if last > 0 else -1


def trip(path, vdd, threshold):
    """SAW at the trip point, checked against the next gate's threshold and the comparator's own."""
    saw, out, load = [float(values[0]) for values in columns(path, ["v(saw)", "v(out)", "v(load)"])]
    if abs(out - load) > TRIP_TOLERANCE * vdd:
        raise ValueError(f"{path}: out sits at {out:.3f} V and the next gate's threshold at {load:.3f} V, "
                         f"so the trip point was not found")
    if abs(saw - threshold) > OFFSET_LIMIT_V:
        raise ValueError(f"{path}: the trip point {saw:.3f} V is far from the threshold {threshold:.3f} V")
    return saw


def figures(folder, cell, vdd):
    threshold, direction = COMPARATORS[cell]

    if polarity(os.path.join(folder, SWEEP_FILE)) != direction:
        raise ValueError(f"{cell}'s output moves the wrong way as SAW rises")
    trip_v = trip(os.path.join(folder, TRIP_FILE), vdd, threshold)
    input_rms, gain, output_rms = noise.comparator_rms(os.path.join(folder, NOISE_FILE))

    return {
        "trip_v": trip_v,
        "gain": gain,
        "output_noise_mv": output_rms * 1e3,
        "input_noise_mv": input_rms * 1e3,
        "slope_mv_per_ns": ramp_slope() * 1e-6,
        "jitter_ps": input_rms / ramp_slope() * 1e12,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMPARATORS:
        sys.exit(f"usage: python3 -m dighop.benches.comp_noise {'|'.join(COMPARATORS)}")
    cell = argv[0]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = figures(waveform.run_dir(), cell, vdd)
    except KeyError:
        sys.exit(f"{cell}_noise: SIGNOFF_VDD is not set")
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"{cell}_noise: {error}")

    print(f"note: jitter_ps is {cell}'s input noise at its trip point over the code-0 slope, "
          f"an estimate from .noise")
    for name, value in results.items():
        waveform.emit(name, value)


if __name__ == "__main__":
    main()
