#!/usr/bin/env python3
"""Sizes of the control block: latch, run register, power-up timer, SAW hold, DIS and CLK drivers."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from dighop import gmid  # noqa: E402

VDD_MIN = 1.62
DIS_LOAD = 100e-15
CLK_LOAD = 0.5e-12
EDGE = 1e-9
MIRROR_RATIO = 2

# power-up timer
PB_CURRENT = 1e-6
TIMER_CURRENT_FRACTION = 0.05  # two W=0.42 L=2 in series against the W=4 L=2 diode
TIMER_DELAY = 12e-6
VDD_NOMINAL = 1.8
HOLD_LOAD = 25e-15

# headroom corner
COLD = "ss_cold"
VL = 0.3
OVERDRIVE = 0.3


def report(name, device, width, length, reason):
    print(f"control  {name:10s} {device:10s} W={width!s:<5} L={length!s:<5} {reason}")


def drive_width(load, edge, current_per_um):
    """NMOS width for a 10-90% edge, taking half the saturated current as the average."""
    return load * 0.8 * VDD_MIN / edge / (0.5 * current_per_um)


def on_conductance(device, length, corner=COLD):
    """Channel conductance per um near zero V_DS with the gate at VDD_MIN (square law)."""
    table = gmid.table(device, length, corner)
    index = int(abs(table["vgs"] - VDD_MIN).argmin())
    return 2 * float(table["id_per_um"][index]) / (VDD_MIN - float(table["vth"][index]))


def headroom_checks():
    """Series pull-ups and the SAW hold at ss, -20 C and 1.62 V."""
    threshold = {}
    for device in ("nfet_01v8", "pfet_01v8"):
        table = gmid.table(device, 0.15, COLD)
        threshold[device] = float(table["vth"][int(abs(table["vgs"] - VDD_MIN).argmin())])

    # The bottom device of a series pull-up sees its source lowered by the drops of those
    # above it while the node switches. The switching current is the node's wire and gate
    # load swung by half the supply in one edge time.
    for name, count, width, load in (("latch NOR pull-ups", 2, 2, 10e-15), ("HOLD NOR pull-up", 2, 2, HOLD_LOAD)):
        current = load * VDD_MIN / 2 / EDGE
        drop = current / (on_conductance("pfet_01v8", 0.15) * width)
        gmid.headroom(f"{name}, {count} pfet_01v8 W={width} in series",
                      [("|Vth|", threshold["pfet_01v8"]), ("drops above", (count - 1) * drop),
                       ("overdrive", OVERDRIVE)], VDD_MIN)
    gmid.headroom("pull-downs, nfet_01v8", [("Vth", threshold["nfet_01v8"]), ("overdrive", OVERDRIVE)], VDD_MIN)

    # The hold switch passes VLH with its gate at VDD
    gmid.headroom("SAW hold XH5 at VL", [("VL", VL), ("Vth", threshold["nfet_01v8"]), ("overdrive", OVERDRIVE)],
                  VDD_MIN)


def main():
    # Strong-inversion current at full gate drive, from the top of the L=0.15 table
    table = gmid.table("nfet_01v8", 0.15)
    on_per_um = float(table["id_per_um"][table["vgs"] <= VDD_MIN].max())

    # power-up timer: a PB copy of a tenth of the diode's W/L charges a MIM to half of VDD
    timer = TIMER_CURRENT_FRACTION * PB_CURRENT
    capacitance = timer * TIMER_DELAY / (VDD_NOMINAL / 2)
    report("XT1/XT2", "pfet_01v8_lvt", 0.42, 2, f"timer source, two in series, about {timer * 1e9:.0f} nA")
    report("XCT", "cap_mim_m3_1", 18.6, 18.6,
           f"timer, {capacitance * 1e12:.2f} pF for {TIMER_DELAY * 1e6:g} us; the start-up bench gives the delay")
    report("XT3/XT4", "inverter", 0.42, 1, "timer threshold, long L against the crowbar on the slow ramp")

    report("XM3..10", "nor2 pair", 0.5, 0.15, "SR latch, series PMOS W=2")
    dis = max(1.0, round(drive_width(DIS_LOAD, EDGE / 2, on_per_um)))
    report("XM13", "nfet_01v8", dis, 0.15, f"DIS pull-down, {DIS_LOAD * 1e15:g} fF in about {EDGE / 2 * 1e9:g} ns")
    report("XM14", "pfet_01v8", MIRROR_RATIO * dis, 0.15, "DIS pull-up, twice for mobility")
    report("XS1..6", "nand3", 1, 0.15, "run set: EN, READY and not DIS, series NMOS W=1")
    report("Xrun", "dfbbp_1", "-", "-", "run register, kit cell, EN taken on the rising edge of DIS")
    report("XH1..4", "nor2", 0.5, 0.15, f"HOLD, series PMOS W=2 into {HOLD_LOAD * 1e15:g} fF of steering gates")
    report("XH5", "nfet_01v8", 1, 0.15, "SAW hold to VLH, no DC current while the DAC is diverted")
    report("XG1..4", "nand2", 1, 0.15, "CLK gate, not DIS and run")

    clk = max(1.0, round(drive_width(CLK_LOAD, 1.2 * EDGE, on_per_um)))
    report("XM17", "nfet_01v8", clk, 0.15, f"CLK pull-down, {CLK_LOAD * 1e12:g} pF edges near {1.2 * EDGE * 1e9:g} ns")
    report("XM18", "pfet_01v8", MIRROR_RATIO * clk, 0.15, "CLK pull-up, twice for mobility")

    headroom_checks()


if __name__ == "__main__":
    main()
