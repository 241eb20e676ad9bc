#!/usr/bin/env python3
"""Sizes of comp_hi and comp_lo from the gm/ID tables."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from dighop import gmid  # noqa: E402

NB_UNIT = (2.0, 2.0, 1.0e-6)   # nfet_01v8 W, L, current of the vtoi diode
PB_UNIT = (4.0, 2.0, 1.0e-6)   # pfet_01v8_lvt W, L, current of the vtoi diode

# headroom corner
VDD_MIN = 1.62
COLD = "ss_cold"
COLD_TEMP = -20.0
VH = 1.0
VL = 0.3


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


def cold(device, length, current, width):
    """Operating point at ss and -20 C of a device sized at typical, at the same density."""
    return gmid.at_density(device, length, current / width, corner=COLD)


def saturation(point):
    """V_DS that keeps a device saturated: 2/(gm/ID), and at least 4 kT/q in weak inversion."""
    return max(2 / point["gm_id"], 4 * 8.617e-5 * (COLD_TEMP + 273.15))


def body_effect(device, vsb):
    """Threshold rise at a source-bulk voltage, gamma from the long-channel slope factor.

    dVth/dVsb at zero bias is n - 1, with n from the table's peak gm/ID, and 2 phi_F is taken
    as 0.8 V. Interface states also raise n, so this errs high.
    """
    data = gmid.table(device, 4, COLD)
    slope = 1 / (data["gm_id"].max() * 8.617e-5 * (COLD_TEMP + 273.15))
    phi = 0.8
    gamma = 2 * (slope - 1) * phi ** 0.5
    return gamma * ((phi + vsb) ** 0.5 - phi ** 0.5)


def comp_hi():
    # NMOS pair near 1.0 V, lvt PMOS mirror, lvt PMOS gain stage against an NB sink
    tail = units("comp_hi", "XM1", "nfet_01v8", NB_UNIT, 5e-6, "tail")
    side = tail / 2
    pair = sized("comp_hi", "XM2/3", "nfet_01v8", 1.0, 18.5, side, "L=1 for offset and 1/f noise", grid=1.0)
    load = sized("comp_hi", "XM4/5", "pfet_01v8_lvt", 0.5, 10.5, side, "short L keeps the first node fast")
    sink = units("comp_hi", "XM7", "nfet_01v8", NB_UNIT, 5e-6, "gain-stage sink")
    gain = load * sink / side
    report("comp_hi", "XM6", "pfet_01v8_lvt", gain, 0.5,
           "same density as XM5, so the gain stage balances XM7 at the trip")

    # headroom at ss, -20 C and 1.62 V with both inputs at VH
    # The pair's body effect lowers the tail node, which helps the drains and hurts the tail,
    # so it is counted only in the tail's stack.
    tail_point = cold("nfet_01v8", NB_UNIT[1], tail, tail / NB_UNIT[2] * NB_UNIT[0])
    pair_point = cold("nfet_01v8", 1.0, side, pair)
    load_point = cold("pfet_01v8_lvt", 0.5, side, load)
    sink_point = cold("nfet_01v8", NB_UNIT[1], sink, sink / NB_UNIT[2] * NB_UNIT[0])
    gain_point = cold("pfet_01v8_lvt", 0.5, sink, gain)
    tail_node = VH - pair_point["vgs"]
    gmid.headroom("comp_hi tail XM1 under the pair at VH",
                  [("Vgs XM2", pair_point["vgs"]), ("body XM2", body_effect("nfet_01v8", tail_node)),
                   ("Vdsat XM1", saturation(tail_point))], VH)
    gmid.headroom("comp_hi mirror XM4, pair XM2 and tail node at VH",
                  [("Vsg XM4", load_point["vgs"]), ("Vdsat XM2", saturation(pair_point)), ("tail node", tail_node)],
                  VDD_MIN)
    gmid.headroom("comp_hi XM6 with SET at mid-supply", [("Vdsat XM6", saturation(gain_point)),
                                                         ("SET", VDD_MIN / 2)], VDD_MIN)
    gmid.headroom("comp_hi XM7 with SET at mid-supply", [("Vdsat XM7", saturation(sink_point))], VDD_MIN / 2)
    return pair


def comp_lo():
    # lvt PMOS pair near 0.3 V, NMOS mirror, NMOS gain stage against a PB source, inverter
    tail = units("comp_lo", "XM1", "pfet_01v8_lvt", PB_UNIT, 5e-6, "tail")
    side = tail / 2
    pair = sized("comp_lo", "XM2", "pfet_01v8_lvt", 0.5, 12.5, side, "VL side, lvt for headroom at ss_cold")
    # The wide SAW side moves the trip above VL by about the comparator's own delay
    # times the discharge slope, found by the delay testbench.
    report("comp_lo", "XM3", "pfet_01v8_lvt", 2.75 * pair, 0.5, "SAW side, 2.75 times XM2 for delay compensation")
    # gm/ID 18 lowers the mirror's V_GS, which the pair needs at 1.62 V, ff and 85 C (crossings run)
    mirror = sized("comp_lo", "XM4/5", "nfet_01v8", 0.5, 18, side, "low V_GS, headroom for the pair at 1.62 V")
    source = units("comp_lo", "XM7", "pfet_01v8_lvt", PB_UNIT, 4e-6, "gain-stage load")
    report("comp_lo", "XM6", "nfet_01v8", 2 * mirror, 0.5,
           "twice XM5, so it outpulls XM7 once the first node passes the mirror level")
    report("comp_lo", "XM8", "nfet_01v8", 1, 0.15, "output inverter, logic level into the latch")
    report("comp_lo", "XM9", "pfet_01v8", 2, 0.15, "twice XM8 for mobility, the rising edge is the critical one")

    # headroom at ss, -20 C and 1.62 V with both inputs at VL
    # The narrow VL side has the larger V_SG, so it sets the tail node. Its bulk sits at VDD,
    # and the body effect raises the tail node, which costs the tail and helps the pair's
    # drain, so it is counted only in the tail's stack.
    tail_point = cold("pfet_01v8_lvt", PB_UNIT[1], tail, tail / PB_UNIT[2] * PB_UNIT[0])
    pair_point = cold("pfet_01v8_lvt", 0.5, side, pair)
    mirror_point = cold("nfet_01v8", 0.5, side, mirror)
    source_point = cold("pfet_01v8_lvt", PB_UNIT[1], source, source / PB_UNIT[2] * PB_UNIT[0])
    tail_node = VL + pair_point["vgs"]
    body = body_effect("pfet_01v8_lvt", VDD_MIN - tail_node)
    gmid.headroom("comp_lo tail XM1 over the pair at VL",
                  [("VL", VL), ("Vsg XM2", pair_point["vgs"]), ("body XM2", body),
                   ("Vdsat XM1", saturation(tail_point))], VDD_MIN)
    gmid.headroom("comp_lo pair XM2 over the mirror XM4",
                  [("Vgs XM4", mirror_point["vgs"]), ("Vdsat XM2", saturation(pair_point))], round(tail_node, 2))
    gmid.headroom("comp_lo XM7 with the second stage at mid-supply",
                  [("Vdsat XM7", saturation(source_point)), ("second", VDD_MIN / 2)], VDD_MIN)
    return pair


if __name__ == "__main__":
    comp_hi()
    comp_lo()
