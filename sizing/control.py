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

# headroom corner
COLD = "ss_cold"
VL = 0.3
OVERDRIVE = 0.3


def report(name, device, width, length, reason):
    print(f"control  {name:10s} {device:10s} W={width:<5g} L={length:<5g} {reason}")


def drive_width(load, edge, current_per_um):
    """NMOS width for a 10-90% edge, taking half the saturated current as the average."""
    return load * 0.8 * VDD_MIN / edge / (0.5 * current_per_um)


def on_conductance(device, length, corner=COLD):
    """Channel conductance per um near zero V_DS with the gate at VDD_MIN (square law)."""
    table = gmid.table(device, length, corner)
    index = int(abs(table["vgs"] - VDD_MIN).argmin())
    return 2 * float(table["id_per_um"][index]) / (VDD_MIN - float(table["vth"][index]))


def headroom_checks():
    """Series pull-ups and the SAW clamp at ss, -20 C and 1.62 V."""
    threshold = {}
    for device in ("nfet_01v8", "pfet_01v8"):
        table = gmid.table(device, 0.15, COLD)
        threshold[device] = float(table["vth"][int(abs(table["vgs"] - VDD_MIN).argmin())])

    # The bottom device of a series pull-up sees its source lowered by the drops of those
    # above it while the node switches. The switching current is the node's wire and gate
    # load swung by half the supply in one edge time.
    for name, count, width, load in (("set NOR pull-up", 2, 2, 10e-15), ("hold NOR pull-up", 3, 3, 12e-15),
                                     ("DIS pull-up", 2, 4, DIS_LOAD)):
        current = load * VDD_MIN / 2 / EDGE
        drop = current / (on_conductance("pfet_01v8", 0.15) * width)
        gmid.headroom(f"{name}, {count} pfet_01v8 W={width} in series",
                      [("|Vth|", threshold["pfet_01v8"]), ("drops above", (count - 1) * drop),
                       ("overdrive", OVERDRIVE)], VDD_MIN)
    gmid.headroom("pull-downs, nfet_01v8", [("Vth", threshold["nfet_01v8"]), ("overdrive", OVERDRIVE)], VDD_MIN)

    # While disabled, SAW must sit well below VL with the largest DAC current in the clamp
    clamp = DAC_MAX / on_conductance("nfet_01v8", 0.5)
    gmid.headroom("SAW clamp XM19 W=1 L=0.5 below VL", [("SAW at the largest DAC current", clamp)], VL)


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

    headroom_checks()


if __name__ == "__main__":
    main()
