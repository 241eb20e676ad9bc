#!/usr/bin/env python3
"""Wall minutes of each bench at each corner of a sign-off run, from its run folders.

A run folder's time is the span between its oldest and newest file, which covers the deck,
the simulation and the post script. Samples of one corner are reported as their sum.
CPU minutes (user plus sys) are the sum of the cpu_s.txt files that the command benches
write beside each ngspice run (dighop/benches/decks.py); a deck that signoff runs itself
writes none, and its CPU column says so.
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


CPU_FILE = "cpu_s.txt"


def cpu_seconds(folder):
    """Sum of the CPU records under a folder, or None when it holds none."""
    records = [os.path.join(root, CPU_FILE) for root, _, names in os.walk(folder)
               if CPU_FILE in names]
    if not records:
        return None
    total = 0.0
    for path in records:
        with open(path) as handle:
            text = handle.read().strip()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} holds {text!r}, not CPU seconds") from None
        if not value >= 0:
            raise ValueError(f"{path} holds {value}, not CPU seconds")
        total += value
    return total


def cpu_table(spec):
    """{bench: {corner: CPU minutes}} of the runs that recorded their CPU time."""
    found = defaultdict(dict)
    for bench, corners in runs(spec).items():
        for label, folders in corners.items():
            seconds = [cpu_seconds(folder) for folder in folders]
            if any(value is not None for value in seconds):
                found[bench][label] = sum(value or 0.0 for value in seconds) / 60
    return found


def runs(spec):
    """{bench: {corner: [run folders]}} of a run's spec folder."""
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec} is not a run's spec folder")
    found = defaultdict(lambda: defaultdict(list))
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            corner = re.sub(r"_sample_\d+$", "", run)
            label = corner + (" samples" if corner != run else "")
            found[bench][label].append(os.path.join(path, run))
    return found


def table(spec):
    """{bench: {corner: minutes}} from a run's spec folder (build/signoff/NAME/spec)."""
    found = {bench: {label: sum(span(folder) for folder in folders) / 60
                     for label, folders in corners.items()}
             for bench, corners in runs(spec).items()}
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
            cpu = cpu_table(spec)
            for bench, corners in table(spec).items():
                for corner, minutes in sorted(corners.items()):
                    rows.append((bench, corner, minutes, cpu.get(bench, {}).get(corner)))
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times: {error}")
    print("| Bench | Corner | Wall minutes | ngspice CPU minutes |")
    print("|---|---|---|---|")
    for bench, corner, minutes, cpu in rows:
        shown = f"{cpu:.1f}" if cpu is not None else "not recorded (deck run by signoff)"
        print(f"| {bench} | {corner} | {minutes:.1f} | {shown} |")
    recorded = sum(cpu for *_, cpu in rows if cpu is not None)
    print(f"ngspice CPU minutes recorded by the command benches: {recorded:.1f}")


if __name__ == "__main__":
    main()
