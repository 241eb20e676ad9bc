#!/usr/bin/env python3
"""Capacitor bank sizing: MIM areas per code and the unit switches."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from dighop import gmid  # noqa: E402
from dighop.design import N_DISCHARGE  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CAP_PARAMETERS = f"{PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_cap_{{}}.spice"
FET_PARAMETERS = f"{PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"

# Clock budget
CURRENT = 10e-6
SWING = 0.70
RATIO = N_DISCHARGE
DELAYS = 20e-9
VL = 0.30
VH = 1.00
VDD_MIN = 1.62
FREQUENCIES = [2.125e6 + 0.125e6 * code for code in range(8)]
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "bank.spice")

# Budget table of the clock, C_on in pF for codes 0..7 and the unit added by each step
BUDGET_ON = [5.15, 4.85, 4.58, 4.34, 4.13, 3.93, 3.75, 3.58]
BUDGET_UNITS = [0.17, 0.18, 0.20, 0.22, 0.24, 0.27, 0.30]

# A unit's switch must follow the ramp: the largest unit's time constant stays under 1 ns
# (0.25% of a period) at ss, -20 C and 1.62 V.
SWITCH_TAU = 1e-9

# Load on SAW from the other blocks, not from the bank: DAC output 30 fF, comp_hi and comp_lo
# inputs 50 fF each, EN clamp 10 fF, their wire loads 30 fF.
EXTERNAL = 0.17e-12

# Switches, all units alike
GATE_N = ("nfet_01v8_lvt", 1.0, 0.15)
GATE_P = ("pfet_01v8_lvt", 8.0, 0.35)
HOLD = ("nfet_01v8", 1.0, 0.15)
DIFFUSION = 0.29

# Sidewall and overlap of the kit's tt model (nshort and pshort bins near L = 0.15), per um
SIDEWALL = {"n": 0.24e-15, "p": 0.15e-15}
OVERLAP = {"n": 0.25e-15, "p": 0.25e-15}

# Switch loads as the bank's own check measures them at tt (charge into SAW per code), which
# the base and units are sized with. The estimates from junctions and the tables' gate
# capacitance are printed beside them and land within a few fF.
UNIT_SWITCH_MEASURED = 19.6e-15
BANK_LOAD_MEASURED = 36.8e-15

# The base gives up the drawn bank's wiring on SAW and what else the extracted core adds, so
# that the typical part trims between codes 14 and 15. The wiring is 276 fF at code 3 (bank
# bench at tt, 4.248 pF extracted against 3.972 pF on the schematic), and the extracted core
# with 181 fF less base still trimmed to code 17.04 at tt, 4.9% of C_on slow.
EXTRACTED_ALLOWANCE = 396e-15

# Split of each capacitor into equal instances, for the common-centroid layout
BASE_PIECES = 4
UNIT_PIECES = 2


def kit_parameter(path, name):
    """Nominal plus corner step of a kit parameter, {a+corner_factor*b} or {a}."""
    with open(path) as handle:
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-0-9.e+]+?)(?:\+corner_factor\*([-0-9.e+]+))?\}}",
                          handle.read(), re.M)
    if not found:
        raise ValueError(f"{name} is not in {path}")
    return float(found.group(1)) + float(found.group(2) or 0.0)


MIM = {corner: (kit_parameter(CAP_PARAMETERS.format(corner), "sw_cap_mim_ca"),
                kit_parameter(CAP_PARAMETERS.format(corner), "sw_cap_mim_dw") * 1e6)
       for corner in ("nom", "high", "low")}
MIM_DENSITY, MIM_GROWTH = MIM["nom"]
JUNCTION = {"n": kit_parameter(FET_PARAMETERS, "sw_nsd_pw_cj"),
            "p": kit_parameter(FET_PARAMETERS, "sw_psd_nw_cj")}


def mim_side(capacitance):
    """Drawn side in um of a square MIM, since the model grows each side by MIM_GROWTH."""
    return (capacitance / MIM_DENSITY) ** 0.5 - MIM_GROWTH


def mim_value(side, corner="nom"):
    """Model capacitance of a square MIM: the area term and the edge term of its grown side."""
    density, growth = MIM[corner]
    return density * (side + growth) ** 2


def netlist_sides(path=NETLIST):
    """Drawn side of every MIM instance of the bank, by instance name."""
    sides = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"(XC\w+) .*cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)", line)
            if found:
                if found.group(2) != found.group(3):
                    raise SystemExit(f"bank: {found.group(1)} is not square")
                sides[found.group(1)] = float(found.group(2))
    return sides


def on_capacitance(frequency):
    period = 1 / frequency
    return (period - DELAYS) * CURRENT / (SWING * (1 + 1 / RATIO))


def junction(kind, width, bias):
    """One source or drain of a device with a plain diffusion, reverse-biased by bias."""
    area = width * DIFFUSION * 1e-12
    zero_bias = JUNCTION[kind] * area + SIDEWALL[kind] * width
    return zero_bias / (1 + bias / 0.73) ** 0.44


def gate(device, width, length, vgs):
    data = gmid.table(device, length)
    index = abs(data["vgs"] - vgs).argmin()
    return data["cgg_per_um"][index] * width


def conductance(device, width, length, vgs):
    """Triode conductance at zero V_DS from the table's saturation current, body effect left out."""
    data = gmid.table(device, length)
    index = abs(data["vgs"] - vgs).argmin()
    overdrive = vgs - data["vth"][index]
    if overdrive <= 0.05:
        return 0.0
    return 2 * data["id_per_um"][index] * width / overdrive


def on_gate_voltage(device, width, length, conductance_needed, corner="ss_cold"):
    """Lowest |V_GS| at which a switch conducts enough, from the table's saturated gm.

    At zero V_DS the channel conductance is at least the saturated gm at the same V_GS
    (equal in strong inversion, higher in weak inversion and with velocity saturation).
    """
    data = gmid.table(device, length, corner)
    order = data["vgs"].argsort()
    conductance_per_um = (data["gm_id"] * data["id_per_um"])[order]
    enough = conductance_per_um * width >= conductance_needed
    if not enough.any():
        raise SystemExit(f"bank: {device} W={width} never reaches {conductance_needed * 1e6:.0f} uS at {corner}")
    return float(data["vgs"][order][enough.argmax()])


def body_effect(device, vsb, corner="ss_cold", temp=-20.0):
    """Threshold rise at a source-bulk voltage, gamma from the long-channel slope factor."""
    data = gmid.table(device, 4, corner)
    slope = 1 / (data["gm_id"].max() * 8.617e-5 * (temp + 273.15))
    phi = 0.8
    gamma = 2 * (slope - 1) * phi ** 0.5
    return gamma * ((phi + vsb) ** 0.5 - phi ** 0.5)


def switch_headroom(largest):
    """The gate passes VH on its PMOS and VL on its NMOS, the hold NMOS VLH, at ss and -20 C."""
    needed = largest / SWITCH_TAU
    print(f"switches at ss, -20 C, {VDD_MIN} V: {needed * 1e6:.0f} uS each for {SWITCH_TAU * 1e9:.0f} ns "
          f"with the largest unit")
    device, width, length = GATE_P
    gmid.headroom("gate PMOS passing VH (gate at VSS)",
                  [("Vsg on", on_gate_voltage(device, width, length, needed)),
                   ("body at VDD-VH", body_effect(device, VDD_MIN - VH))], VH)
    for name, (device, width, length) in (("gate NMOS passing VL (gate at VDD)", GATE_N),
                                          ("hold NMOS at VLH (gate at VDD)", HOLD)):
        gmid.headroom(name, [("VL", VL), ("Vgs on", on_gate_voltage(device, width, length, needed)),
                             ("body at VL", body_effect(device, VL))], VDD_MIN)


def main():
    targets = [on_capacitance(frequency) for frequency in FREQUENCIES]
    steps = [targets[code - 1] - targets[code] for code in range(7, 0, -1)]
    for planned, computed in zip(BUDGET_ON + BUDGET_UNITS, targets + steps):
        if abs(planned - computed * 1e12) > 0.0051:
            raise SystemExit(f"bank: {computed * 1e12:.3f} pF differs from the budget's {planned:.2f} pF")

    # Parasitics of one unit's switches
    gate_n, gate_p, hold = GATE_N, GATE_P, HOLD
    saw_off = (junction("n", gate_n[1], 0.6) + junction("p", gate_p[1], 1.1)
               + OVERLAP["n"] * gate_n[1] + OVERLAP["p"] * gate_p[1])
    unit_wire = 1e-15 + 0.5e-15 * (2 + 1 + UNIT_PIECES * 1)
    unit_on = (junction("n", gate_n[1], 0.6) + junction("p", gate_p[1], 1.1) + junction("n", hold[1], 0.3)
               + gate(gate_n[0], gate_n[1], gate_n[2], 1.0) + gate(gate_p[0], gate_p[1], gate_p[2], 1.0)
               + OVERLAP["n"] * hold[1] + unit_wire)
    saw_pins = 2 * 7 + BASE_PIECES
    saw_wire = 1e-15 + 0.5e-15 * saw_pins
    own = 7 * saw_off + saw_wire

    print("Capacitance on SAW per code (pF)")
    print("code  f (MHz)  C_on   step")
    for code in range(7, -1, -1):
        step = targets[code] - targets[code + 1] if code < 7 else 0.0
        print(f"{code:4d}  {FREQUENCIES[code] / 1e6:7.3f}  {targets[code] * 1e12:5.3f}  {step * 1e12:5.3f}")
    print()
    print(f"MIM density {MIM_DENSITY * 1e15:.2f} fF/um2, side grown by {MIM_GROWTH:.3f} um in the model")
    print(f"load from other blocks (assumed) {EXTERNAL * 1e15:.0f} fF")
    print(f"bank's own load with every unit off {own * 1e15:.1f} fF estimated "
          f"(7 switches at {saw_off * 1e15:.1f} fF, wire {saw_wire * 1e15:.1f} fF), "
          f"{BANK_LOAD_MEASURED * 1e15:.1f} fF measured and used")
    print(f"a unit's switches when on {unit_on * 1e15:.1f} fF estimated, "
          f"{UNIT_SWITCH_MEASURED * 1e15:.1f} fF measured and used")
    print()

    base = targets[7] - EXTERNAL - BANK_LOAD_MEASURED - EXTRACTED_ALLOWANCE
    planned = {f"XCB{k}": mim_side(base / BASE_PIECES) for k in range(1, BASE_PIECES + 1)}
    side = planned["XCB1"]
    print("MIM (sky130_fd_pr__cap_mim_m3_1, square, W = L), with its edge term and its spread at cap high "
          "and low")
    print(f"XCB1..{BASE_PIECES}  base  {BASE_PIECES} x W=L={side:.2f}  "
          f"{BASE_PIECES * mim_value(side) * 1e12:.4f} pF (area term alone {BASE_PIECES * MIM_DENSITY * side ** 2 * 1e12:.4f})  "
          f"{mim_value(side, 'high') / mim_value(side) - 1:+.1%} {mim_value(side, 'low') / mim_value(side) - 1:+.1%}  "
          "code 7 less external and switch load and the extracted allowance")
    for k, step in enumerate(steps):
        mim = step - UNIT_SWITCH_MEASURED
        side = mim_side(mim / UNIT_PIECES)
        for piece in "AB":
            planned[f"XCU{k}{piece}"] = side
        print(f"XCU{k}A/B  T{k}   {UNIT_PIECES} x W=L={side:.2f}  {UNIT_PIECES * mim_value(side) * 1e12:.4f} pF "
              f"(area term alone {UNIT_PIECES * MIM_DENSITY * side ** 2 * 1e12:.4f})  "
              f"{mim_value(side, 'high') / mim_value(side) - 1:+.1%} {mim_value(side, 'low') / mim_value(side) - 1:+.1%}  "
              f"step to code {6 - k} of {step * 1e12:.3f} pF less {UNIT_SWITCH_MEASURED * 1e15:.1f} fF of switch")
    drawn = netlist_sides()
    if set(drawn) != set(planned):
        raise SystemExit(f"bank: netlist MIMs {sorted(drawn)} differ from the plan {sorted(planned)}")
    for name, side in planned.items():
        if abs(drawn[name] - side) > 0.006:
            raise SystemExit(f"bank: {name} is W=L={drawn[name]} in the netlist, {side:.2f} sized")
    print("netlist MIM sides match")
    print()

    print("Switches and drivers (W/L in um)")
    for name, (device, width, length), reason in [
            ("XMSN", GATE_N, "gate NMOS, carries the bottom of the ramp where a hop happens"),
            ("XMSP", GATE_P, "gate PMOS, low Vt because the top of the ramp leaves standard PMOS "
                             "about 0.15 V of overdrive at 1.62 V"),
            ("XMH", HOLD, "holds an off unit at VLH, full overdrive at 0.3 V")]:
        print(f"{name:5s} {device:14s} W={width} L={length}  {reason}")

    # On-resistance at both ends of the ramp, at the lowest supply
    largest = steps[-1]
    for level in (VL, VH):
        gn = conductance(GATE_N[0], GATE_N[1], GATE_N[2], VDD_MIN - level)
        gp = conductance(GATE_P[0], GATE_P[1], GATE_P[2], level)
        resistance = 1 / (gn + gp)
        print(f"gate at {level:.2f} V, VDD {VDD_MIN} V: {resistance / 1e3:.2f} kOhm, "
              f"with the largest unit {resistance * largest * 1e9:.2f} ns")
    hold_g = conductance(HOLD[0], HOLD[1], HOLD[2], VDD_MIN - VL)
    print(f"hold at {VL:.2f} V: {1 / hold_g / 1e3:.2f} kOhm, {largest / hold_g * 1e9:.2f} ns")
    switch_headroom(largest)
    print("drivers: NOR2 (T[k], DIS) with NMOS W=0.42, series PMOS W=1.0, and an inverter with "
          "NMOS 0.42 and PMOS 0.84, all at L=0.15. They drive under 15 fF, so minimum size will do")


if __name__ == "__main__":
    main()
