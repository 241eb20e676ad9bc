"""Every period of a clock-bench run with its code and frequency, and a plot of them."""
import argparse
import os
import sys

import numpy as np

from dighop import clock, waveform
from dighop.benches import held


def table(folder, vdd):
    """Rows (start us, period ns, MHz, code, expected, mode, mark) and each code's reference."""
    data = waveform.load(os.path.join(folder, "clock", "clock.txt"))
    references = {}
    for code in range(clock.CODES):
        _, lengths = held.periods(os.path.join(folder, f"held_code{code}", "held.txt"), vdd, code)
        references[code] = held.reference(lengths)
    time = data["time"]
    events = clock.edges(data, vdd)
    events["en_rise"] = waveform.crossings(time, data["v(en)"], vdd / 2, +1, 0.2 * vdd)
    dis_rise = events["dis_rise"]
    en_high = list(waveform.sample(time, data["v(en)"], dis_rise) > vdd / 2)
    fixed_high = list(waveform.sample(time, data["v(fixed)"], dis_rise) > vdd / 2)
    measured = clock.codes_at(data, events["clk_rise"] + 2e-9, vdd)
    result = clock.judge(events, en_high, fixed_high, measured, references, time[-1] - 1e-9)
    bad = {when for _, when in result["problems"]}
    starts = {0} | {index + 1 for index, level in enumerate(en_high) if not level}
    rows = []
    for index, rise, length in result["periods"]:
        edge = int(np.searchsorted(dis_rise, rise))
        mode = "fixed" if fixed_high[edge] else "hopping"
        mark = "start" if index == 0 else "restart" if any(
            rise == events["clk_rise"][k] for k in starts if k < len(events["clk_rise"])) else ""
        if rise in bad:
            mark = (mark + " bad").strip()
        rows.append((rise * 1e6, length * 1e9, 1e-6 / length, measured[index],
                     result["expected"].get(index), mode, mark))
    return rows, references, result["bad"]


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.5), dpi=100)
    starts = np.array([row[0] for row in rows])
    lengths = np.array([row[1] for row in rows])
    codes = np.array([row[3] if row[3] is not None else -1 for row in rows])
    scatter = axes.scatter(starts, lengths, c=codes, cmap="viridis", s=12, vmin=0, vmax=7)
    figure.colorbar(scatter, ax=axes, label="code")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("period (ns)")
    axes.set_title("clock bench at tt, untrimmed (TRIM = 16)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the clock bench's run folder at one corner")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--png", default="build/clock_periods.png")
    args = parser.parse_args(argv)
    if not os.path.exists(os.path.join(args.folder, "clock", "clock.txt")):
        sys.exit(f"periods: no clock run in {args.folder}, run the clock bench first")
    rows, references, bad = table(args.folder, args.vdd)
    print("The clock runs untrimmed at TRIM = 16. 'start' marks the first period after EN rises")
    print("and 'restart' the first after a stop.")
    print(f"{'start_us':>9} {'period_ns':>10} {'MHz':>7} {'code':>5} {'expected':>9} {'mode':>8}")
    for start, length, mhz, seen, want, mode, mark in rows:
        print(f"{start:9.3f} {length:10.2f} {mhz:7.4f} {str(seen):>5} {str(want):>9} {mode:>8}  {mark}")
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    plot(rows, args.png)
    print(f"bad periods: {bad}, plot in {args.png}")
    codes = ", ".join(f"{code}: {1e-6 / references[code]:.4f}" for code in range(clock.CODES))
    print(f"MHz by code (held references) {codes}; runs in {args.folder}")


if __name__ == "__main__":
    main()
