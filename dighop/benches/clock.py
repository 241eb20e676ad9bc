"""clock bench: the whole clock against each code's held period, with EN dropped four times."""
import os
import sys

import numpy as np

from dighop import clock, waveform
from dighop.benches import decks, held

TEMPLATE = "benches/clock.sp"
CODES = range(8)
# Periods that each segment must hold at the slowest corner: fixed, hopping, fixed
SEGMENTS = (16, 40, 16)
# SAW levels of the slopes: the ramp at code 0, where every unit is on in both phases, and
# the discharge below where the units that join at the top share their charge
RISE_LEVELS = (0.4, 0.8)
FALL_LEVELS = (0.7, 0.4)


def segments(fixed_flags):
    """Periods in the first fixed, the hopping and the last fixed segment."""
    first_hop = next((k for k, level in enumerate(fixed_flags) if not level), len(fixed_flags))
    back = next((k for k in range(first_hop, len(fixed_flags)) if fixed_flags[k]), len(fixed_flags))
    return first_hop, back - first_hop, len(fixed_flags) - back


def slope(time, saw, start, stop):
    """Mean slope of SAW (V/s) over every whole pass from one level to the other."""
    direction = 1 if stop > start else -1
    first = waveform.crossings(time, saw, start, direction, 0.02)
    second = waveform.crossings(time, saw, stop, direction, 0.02)
    spans = []
    for begin in first:
        after = second[second > begin]
        if after.size and (first[first > begin].size == 0 or after[0] < first[first > begin][0]):
            spans.append(after[0] - begin)
    if not spans:
        raise ValueError(f"SAW never passed from {start} V to {stop} V")
    return (stop - start) / float(np.mean(spans))


def discharge_ratios(runs):
    """Net discharge over charge current at each code, {code: (time, saw)}.

    At code 0 the ramp and the discharge see the same capacitance, so the ratio of their
    slopes is N. Every code discharges the same capacitance, so the other codes scale it by
    their discharge slope against code 0's.
    """
    if 0 not in runs:
        raise ValueError("the ratio needs the run at code 0")
    time, saw = runs[0]
    rise = slope(time, saw, *RISE_LEVELS)
    fall = {code: -slope(time, saw, *FALL_LEVELS) for code, (time, saw) in runs.items()}
    return {code: fall[code] / rise for code in runs}


def main():
    environment = os.environ
    vdd = float(environment["SIGNOFF_VDD"])
    root = os.getcwd()
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    main_folder = os.path.join(environment["SIGNOFF_DIR"], "clock")
    jobs = {main_folder: decks.compose(header, environment["SIGNOFF_NETLIST"], TEMPLATE, root)}
    held_folders = {}
    for code in CODES:
        folder = os.path.join(environment["SIGNOFF_DIR"], f"held_code{code}")
        jobs[folder] = held.deck(header, environment["SIGNOFF_NETLIST"], root, code)
        held_folders[code] = folder
    try:
        decks.run_all(jobs)
        references, restarts, ramps = {}, {}, {}
        for code, folder in held_folders.items():
            path = os.path.join(folder, "held.txt")
            _, lengths = held.periods(path, vdd, code)
            references[code] = held.reference(lengths)
            restarts[code] = lengths[0] / references[code] - 1
            run = waveform.load(path)
            ramps[code] = (run["time"], run["v(xcore.saw)"])
        ratios = discharge_ratios(ramps)
        data = waveform.load(os.path.join(main_folder, "clock.txt"))
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        sys.exit(f"clock: {error}")

    time = data["time"]
    events = clock.edges(data, vdd)
    events["en_rise"] = waveform.crossings(time, data["v(en)"], vdd / 2, +1, 0.2 * vdd)
    en_falls = waveform.crossings(time, data["v(en)"], vdd / 2, -1, 0.2 * vdd)
    if events["en_rise"].size != 5 or en_falls.size != 4:
        sys.exit(f"clock: EN rose {events['en_rise'].size} and fell {en_falls.size} times, "
                 "5 and 4 expected (the start and four drops)")
    dis_rise = events["dis_rise"]
    en_high = list(waveform.sample(time, data["v(en)"], dis_rise) > vdd / 2)
    fixed_high = list(waveform.sample(time, data["v(fixed)"], dis_rise) > vdd / 2)
    measured = clock.codes_at(data, events["clk_rise"] + 2e-9, vdd)
    end = time[-1] - 1e-9
    result = clock.judge(events, en_high, fixed_high, measured, references, end)

    stops = len([level for level in en_high if not level])
    counts = segments([fixed_high[np.searchsorted(dis_rise, rise)] for _, rise, _ in result["periods"]
                       if np.searchsorted(dis_rise, rise) < len(fixed_high)])
    missing = sum(max(0, want - have) for want, have in zip(SEGMENTS, counts))
    missing += max(0, 2 - stops)

    for code in CODES:
        print(f"reference_ns_code{code} = {references[code] * 1e9:.3f}")
    print(f"first_period_error_pct = {100 * max(restarts.values(), key=abs):.4f}")
    print(f"periods_judged = {len(result['periods'])}")
    print(f"periods_fixed_first = {counts[0]}")
    print(f"periods_hopping = {counts[1]}")
    print(f"periods_fixed_last = {counts[2]}")
    print(f"stops = {stops}")
    print(f"missing_periods = {missing}")
    print(f"discharge_ratio_min = {min(ratios.values()):.4f}")
    print(f"discharge_ratio_max = {max(ratios.values()):.4f}")
    for reason, when in result["problems"][:20]:
        print(f"# bad at {when * 1e6:.4f} us: {reason}")
    waveform.emit("bad_periods", result["bad"] + missing)


if __name__ == "__main__":
    main()
