#!/usr/bin/env python3
"""Sizes of comp_hi and comp_lo from the gm/ID tables."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from dighop import gmid  # noqa: E402

NB_UNIT = (2.0, 2.0, 1.0e-6)   # nfet_01v8 W, L, current of the vtoi diode
PB_UNIT = (4.0, 2.0, 1.0e-6)   # pfet_01v8_lvt W, L, current of the vtoi diode


def snap(width, grid=0.5):
    return max(grid, round(width / grid) * grid)


def report(block, name, device, width, length, reason):
    print(f"{block:8s} {name:5s} {device:14s} W={width:<5g} L={length:<4g} {reason}")


def units(block, name, device, unit, current, reason):
    count = round(current / unit[2])
    report(block, name, device, count * unit[0], unit[1], f"{count} bias units, {count * unit[2] * 1e6:g} uA, {reason}")
    return count * unit[2]


def sized(block, name, device, length, gm_id, current, reason, grid=0.5):
    width = snap(gmid.width_for(device, length, gm_id, current), grid)
    point = gmid.at_gm_id(device, length, gm_id)
    report(block, name, device, width, length,
           f"gm/ID {gm_id:g} at {current * 1e6:.2g} uA, VGS {point['vgs']:.2f} V, {reason}")
    return width


def comp_hi():
    # NMOS pair near 1.0 V, lvt PMOS mirror, lvt PMOS gain stage against an NB sink
    tail = units("comp_hi", "XM1", "nfet_01v8", NB_UNIT, 5e-6, "tail")
    side = tail / 2
    pair = sized("comp_hi", "XM2/3", "nfet_01v8", 1.0, 18.5, side, "L=1 for offset and 1/f noise", grid=1.0)
    load = sized("comp_hi", "XM4/5", "pfet_01v8_lvt", 0.5, 10.5, side, "short L keeps the first node fast")
    sink = units("comp_hi", "XM7", "nfet_01v8", NB_UNIT, 5e-6, "gain-stage sink")
    report("comp_hi", "XM6", "pfet_01v8_lvt", load * sink / side, 0.5,
           "same density as XM5, so the gain stage balances XM7 at the trip")
    return pair


def comp_lo():
    # lvt PMOS pair near 0.3 V, NMOS mirror, NMOS gain stage against a PB source, inverter
    tail = units("comp_lo", "XM1", "pfet_01v8_lvt", PB_UNIT, 5e-6, "tail")
    side = tail / 2
    pair = sized("comp_lo", "XM2", "pfet_01v8_lvt", 0.5, 12.5, side, "VL side, lvt for headroom at ss_cold")
    # The wide SAW side moves the trip above VL by about the comparator's own delay
    # times the discharge slope, found by the delay testbench.
    report("comp_lo", "XM3", "pfet_01v8_lvt", 2.75 * pair, 0.5, "SAW side, 2.75 times XM2 for delay compensation")
    mirror = sized("comp_lo", "XM4/5", "nfet_01v8", 0.5, 15.5, side, "small for a fast first node")
    source = units("comp_lo", "XM7", "pfet_01v8_lvt", PB_UNIT, 4e-6, "gain-stage load")
    report("comp_lo", "XM6", "nfet_01v8", 2 * mirror, 0.5,
           "twice XM5, so it outpulls XM7 once the first node passes the mirror level")
    report("comp_lo", "XM8", "nfet_01v8", 1, 0.15, "output inverter, logic level into the latch")
    report("comp_lo", "XM9", "pfet_01v8", 2, 0.15, "twice XM8 for mobility, the rising edge is the critical one")
    return pair


if __name__ == "__main__":
    comp_hi()
    comp_lo()
