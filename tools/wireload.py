#!/usr/bin/env python3
"""Estimated wire loads of the leaf blocks: print them, or check that a netlist carries them.

The rule is the one in doc/wire_loads.rst: every signal net of a leaf gets
1 fF plus 0.5 fF for each device pin on it (MOS drain, gate and source, both ends of a
resistor or capacitor; bodies and bulks left out; every signal pin of a kit logic cell). Supplies carry none.
"""
import argparse
import re
import sys
from collections import Counter

BASE_FF = 1.0
PER_PIN_FF = 0.5
SUPPLIES = {"VDD", "VSS", "0"}
PREFIX = "Cw_"

# Pins that count, by kit device name fragment
PIN_COUNTS = [("fet", 3), ("res_", 2), ("cap_", 2)]
CELL_PREFIX = "sky130_fd_sc_hd__"


def subcircuits(text):
    """Yield (name, ports, device lines) of every .subckt, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError("'.ends' with no '.subckt'")
            yield current
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no '.ends'")


def pins(words):
    """Nets of one device line whose pins count towards the rule."""
    name = words[0]
    if name.upper().startswith(PREFIX.upper()):
        return []
    if name[0] in "xX":
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        for fragment, count in PIN_COUNTS:
            if fragment in model:
                return nodes[:count]
        # a kit logic cell counts each of its signal pins, as a gate would
        if model.startswith(CELL_PREFIX):
            return nodes[:-1]
        raise ValueError(f"{name}: a leaf holds kit devices only, not {model}")
    if name[0] in "rRcC":
        return words[1:3]
    if name[0] in "mM":
        return words[1:4]
    raise ValueError(f"{name}: no wire-load rule for this element")


def expected(devices):
    counts = Counter()
    for words in devices:
        counts.update(net for net in pins(words) if net.upper() not in SUPPLIES)
    return {net: BASE_FF + PER_PIN_FF * n for net, n in counts.items()}


def carried(devices):
    loads = {}
    for words in devices:
        if words[0].upper().startswith(PREFIX.upper()):
            value = re.fullmatch(r"([0-9.]+)f", words[3].lower())
            if not value or words[2].upper() != "VSS":
                raise ValueError(f"{words[0]}: a wire load is 'Cw_net net VSS <n>f'")
            loads[words[1]] = float(value.group(1))
    return loads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--check", action="store_true", help="fail unless every net carries its load")
    args = parser.parse_args()
    bad = 0
    for path in args.netlist:
        with open(path) as handle:
            blocks = list(subcircuits(handle.read()))
        if not blocks:
            print(f"{path}: no subcircuit")
            bad += 1
        for name, _, devices in blocks:
            want = expected(devices)
            if not args.check:
                print(f"* wire loads of {name}")
                for net in sorted(want):
                    print(f"{PREFIX}{net} {net} VSS {want[net]:g}f")
                continue
            have = carried(devices)
            for net in sorted(set(want) | set(have)):
                if abs(want.get(net, 0) - have.get(net, 0)) > 1e-9:
                    print(f"{path}: {name}: net {net} carries {have.get(net, 0):g} fF, rule gives {want.get(net, 0):g} fF")
                    bad += 1
    if args.check:
        print(f"wire loads: {bad} nets off the rule")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
