#!/usr/bin/env python3
"""Wall minutes of each bench at each corner of a sign-off run, from its run folders.

A run folder's time is the span between its oldest and newest file, which covers the deck,
the simulation and the post script. Samples of one corner are reported as their sum.
"""
import argparse
import os
import re
import sys
from collections import defaultdict


def span(folder):
    """Seconds between the oldest and the newest file under a folder."""
    times = [os.path.getmtime(os.path.join(root, name))
             for root, _, names in os.walk(folder) for name in names]
    if not times:
        raise ValueError(f"{folder} holds no files")
    return max(times) - min(times)


def table(spec):
    """{bench: {corner: minutes}} from a run's spec folder (build/signoff/NAME/spec)."""
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec} is not a run's spec folder")
    found = defaultdict(lambda: defaultdict(float))
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            corner = re.sub(r"_sample_\d+$", "", run)
            label = corner + (" samples" if corner != run else "")
            found[bench][label] += span(os.path.join(path, run)) / 60
    if not found:
        raise ValueError(f"{spec} holds no bench runs")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs")
    args = parser.parse_args(argv)
    rows = []
    try:
        for spec in args.spec:
            for bench, corners in table(spec).items():
                for corner, minutes in sorted(corners.items()):
                    rows.append((bench, corner, minutes))
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times: {error}")
    print("| Bench | Corner | Minutes |")
    print("|---|---|---|")
    for bench, corner, minutes in rows:
        print(f"| {bench} | {corner} | {minutes:.1f} |")


if __name__ == "__main__":
    main()
