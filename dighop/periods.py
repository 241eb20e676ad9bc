"""Print every period of a clock-bench run with its measured and expected code."""
import argparse
import os
import sys

from dighop import clock, lfsr, waveform


def table(path, vdd):
    data = waveform.load(path)
    run = clock.follow(data, vdd, lambda fixed: lfsr.codes(len(fixed), fixed=fixed))
    rows = []
    for start, length, seen, want, held in zip(run["starts"], run["lengths"], run["measured"],
                                               run["expected"], run["held"]):
        rows.append((start * 1e6, length * 1e9, seen, want, held))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="clock.txt written by the clock bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    if not os.path.exists(args.waveform):
        sys.exit(f"periods: {args.waveform} is missing, run the clock bench first")
    print(f"{'start_us':>9} {'period_ns':>10} {'code':>5} {'expected':>9} {'mode':>7}")
    for start, length, seen, want, held in table(args.waveform, args.vdd):
        mark = "" if seen == want else "  wrong code"
        print(f"{start:9.3f} {length:10.2f} {str(seen):>5} {want:>9} {'fixed' if held else 'hopping':>7}{mark}")


if __name__ == "__main__":
    main()
