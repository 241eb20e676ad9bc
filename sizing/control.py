#!/usr/bin/env python3
"""Sizes of the control block: latch, enable gating, DIS and CLK drivers."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from dighop import gmid  # noqa: E402

VDD_MIN = 1.62
DAC_MAX = 13e-6
DIS_LOAD = 100e-15
CLK_LOAD = 0.5e-12
EDGE = 1e-9
MIRROR_RATIO = 2


def report(name, device, width, length, reason):
    print(f"control  {name:10s} {device:10s} W={width:<5g} L={length:<5g} {reason}")


def drive_width(load, edge, current_per_um):
    """NMOS width for a 10-90% edge, taking half the saturated current as the average."""
    return load * 0.8 * VDD_MIN / edge / (0.5 * current_per_um)


def main():
    # Strong-inversion current at full gate drive, from the top of the L=0.15 table
    table = gmid.table("nfet_01v8", 0.15)
    on_per_um = float(table["id_per_um"][table["vgs"] <= VDD_MIN].max())

    report("XM1/2", "inverter", 0.5, 0.15, "EN inverse, minimum logic, PMOS twice for mobility")
    report("XM3..6", "nor2", 0.5, 0.15, "set side, series PMOS W=2")
    report("XM7..12", "nor3", 0.5, 0.15, "reset side with the enable, series PMOS W=3")

    dis = max(1.0, round(drive_width(DIS_LOAD, EDGE / 2, on_per_um)))
    report("XM13/14", "nfet_01v8", dis, 0.15, f"DIS pull-down, {DIS_LOAD * 1e15:g} fF in about {EDGE / 2 * 1e9:g} ns")
    report("XM15/16", "pfet_01v8", 4 * dis, 0.15, "two in series, twice for mobility")

    clk = max(1.0, round(drive_width(CLK_LOAD, 1.2 * EDGE, on_per_um)))
    report("XM17", "nfet_01v8", clk, 0.15, f"CLK pull-down, {CLK_LOAD * 1e12:g} pF edges near {1.2 * EDGE * 1e9:g} ns")
    report("XM18", "pfet_01v8", MIRROR_RATIO * clk, 0.15, "CLK pull-up, twice for mobility")

    # The clamp holds SAW at VSS against the largest DAC current with a few mV
    long = gmid.table("nfet_01v8", 0.5)
    clamp_per_um = float(long["id_per_um"][long["vgs"] <= VDD_MIN].max())
    report("XM19", "nfet_01v8", 1, 0.5,
           f"SAW clamp, {clamp_per_um * 1e6:.0f} uA/um saturated against {DAC_MAX * 1e6:g} uA, long L for leakage")


if __name__ == "__main__":
    main()
