"""clock bench: every period's code against the sequencer's reference, and its length.

EN rises in the deck. Periods that start within START_UP_US of EN rising are the clock's
start-up, which the startup row judges; they are counted and printed but not judged here.
The judged run that follows must hold 16 fixed, 40 hopping and 16 fixed periods.
"""
import os
import sys

import numpy as np

from dighop import clock, lfsr, waveform

# Periods that each segment must hold: fixed, hopping, fixed
SEGMENTS = (16, 40, 16)
# Start-up after EN rises, left to the startup row
START_UP_US = 6.0


def segments(held):
    """Periods in the first fixed, the hopping and the last fixed segment."""
    first_hop = next((k for k, level in enumerate(held) if not level), len(held))
    back = next((k for k in range(first_hop, len(held)) if held[k]), len(held))
    return first_hop, back - first_hop, len(held) - back


def split(run, start):
    """The run's periods from `start` on, and the number of earlier ones."""
    keep = np.asarray(run["starts"]) >= start
    judged = {name: [value for value, kept in zip(values, keep) if kept] for name, values in run.items()}
    return judged, int(np.count_nonzero(~keep))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "clock.txt"))
    en_rising = waveform.crossings(data["time"], data["v(en)"], vdd / 2, +1, 0.2 * vdd)
    if en_rising.size != 1:
        sys.exit(f"clock: EN must rise once, it rose {en_rising.size} times")
    run = clock.follow(data, vdd, lambda fixed: lfsr.codes(len(fixed), fixed=fixed))
    judged, early = split(run, en_rising[0] + START_UP_US * 1e-6)
    if len(judged["lengths"]) < SEGMENTS[0]:
        sys.exit(f"clock: only {len(judged['lengths'])} periods came after the start-up")
    result = clock.judge(judged["lengths"], judged["measured"], judged["expected"])
    counts = segments(judged["held"])
    missing = sum(max(0, want - have) for want, have in zip(SEGMENTS, counts))
    for code, mean in sorted(result["means"].items()):
        print(f"mean_period_ns_code{code} = {mean * 1e9:.3f}")
    print(f"start_up_us = {START_UP_US:g}")
    print(f"start_up_periods = {early}")
    print(f"periods_fixed_first = {counts[0]}")
    print(f"periods_hopping = {counts[1]}")
    print(f"periods_fixed_last = {counts[2]}")
    print(f"wrong_codes = {len(result['wrong_code'])}")
    print(f"wrong_lengths = {len(result['wrong_length'])}")
    print(f"missing_periods = {missing}")
    waveform.emit("bad_periods", result["bad"] + missing)


if __name__ == "__main__":
    main()
