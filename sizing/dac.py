#!/usr/bin/env python3
"""Sizes of the trim DAC, its cascodes and its NMOS discharge twin."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from dighop import gmid  # noqa: E402

I_16 = 10e-6
BASE_UNITS = 38
UNITS_16 = BASE_UNITS + 16
I_UNIT = I_16 / UNITS_16
N_DISCHARGE = 4
A_VT = 5.9e-3  # V um, kit figure for the lvt PMOS
SIGMA_TARGET = 0.0045
MAX_LENGTH = 20.0  # longest bin of the kit's 1.8 V models

I_DIODE = 1e-6
I_CASCODE_BIAS = 1e-6
UNIT_DROP = 0.35


def report(name, model, width, length, why):
    print(f"{name:10s} {model:16s} W={width!s:<7} L={length!s:<6} {why}")


def point(device, length, density):
    data = gmid.table(device, length)
    order = np.argsort(data["id_per_um"])
    return {name: float(np.interp(density, data["id_per_um"][order], data[name][order]))
            for name in ("gm_id", "vgs", "gds_id")}


def main():
    print(f"# unit current {I_UNIT * 1e9:.1f} nA, LSB {100 / UNITS_16:.2f}% of I(16)")

    # unit: gm/ID 6 sets the area for sigma(I)/I, and the 4 um table scaled by length sets W/L
    gm_id = 6.0
    area = (gm_id * A_VT / SIGMA_TARGET) ** 2
    square = gmid.at_gm_id("pfet_01v8_lvt", 4, gm_id)["id_per_um"] * 4
    aspect = I_UNIT / square
    length = math.sqrt(area / aspect)
    width = aspect * length
    print(f"# unit needs {area:.0f} um^2 at gm/ID {gm_id:g}: W/L {aspect:.3f}, W {width:.2f}, L {length:.1f}")
    halves = math.ceil(length / MAX_LENGTH)
    unit_w, unit_l = 2.0, 15.0
    sigma = gm_id * A_VT / math.sqrt(unit_w * unit_l * halves)
    report("XU*A/B", "pfet_01v8_lvt", unit_w, unit_l,
           f"unit as {halves} devices in series (L > {MAX_LENGTH:g} is out of the kit's bins), "
           f"{unit_w * unit_l * halves:.0f} um^2, sigma(I)/I ~{100 * sigma:.2f}%")
    diode_w = unit_w * I_DIODE / I_UNIT
    # Simulated at tt: the NB feed runs 4% high (its V_DS) and the rest sits in the cascode bias,
    # so the diode is widened to bring I(16) to 10.0 uA.
    diode_trim = 1.088
    report("XMDA/B", "pfet_01v8_lvt", round(diode_w * diode_trim, 2), unit_l,
           f"gate-bus diode, {I_DIODE * 1e6:g} uA = {I_DIODE / I_UNIT:.1f} units, same stack as a unit, "
           f"widened {100 * (diode_trim - 1):.1f}% so I(16) = 10.0 uA at tt")
    copy_units = N_DISCHARGE + 1
    copy_trim = 1.066
    report("XMKA/B", "pfet_01v8_lvt", round(copy_units * unit_w * copy_trim, 2), unit_l,
           f"copy of {copy_units * copy_trim:.2f} units into the NMOS twin's diode; the extra 6.6% makes up "
           "for the twin diode's low V_DS, for a sink of 5.0 I_ch at tt")

    # cascodes in weak inversion so 0.15 V keeps them saturated at ss, -20 C
    density = 0.07e-6
    cascode = point("pfet_01v8_lvt", 1, density)
    per_unit = I_UNIT / density
    print(f"# cascodes: lvt L=1 at {density * 1e6:.2f} uA/um, gm/ID {cascode['gm_id']:.1f}, {per_unit:.2f} um per unit")
    for name, units in (("XCB", BASE_UNITS), ("XC4", 16), ("XC3", 8), ("XC2", 4), ("XC1", 2), ("XC0", 1)):
        report(name, "pfet_01v8_lvt", round(units * per_unit, 2), 1, f"cascode of {units} units")
    report("XCD", "pfet_01v8_lvt", round(I_DIODE / density, 2), 1, "cascode of the diode, so units and diode see one V_DS")
    report("XCK", "pfet_01v8_lvt", round(copy_units * per_unit, 2), 1, "cascode of the copy")
    report("XMVC", "pfet_01v8_lvt", round(I_CASCODE_BIAS / density, 2), 1,
           "cascode-bias diode at the cascodes' density")
    r_bias = UNIT_DROP / I_CASCODE_BIAS
    length = (r_bias - 409.4) * 0.689 / 325 - 0.247
    print(f"XRC        res_high_po      w=0.69 l={length:.1f}  {r_bias / 1e3:.0f} kOhm: I_b R_c = {UNIT_DROP} V across "
          "the units, independent of the res corner because I_b comes from VREF/R_vi")

    # NMOS twin
    sink_unit = copy_units * I_UNIT
    width, length = 1.25, 4
    sink = point("nfet_01v8", length, sink_unit / width)
    report("XS*", "nfet_01v8", width, length,
           f"twin unit, {sink_unit * 1e9:.0f} nA, gm/ID {sink['gm_id']:.1f}: saturated down to VL "
           f"(V_GS {sink['vgs']:.2f} V); its mismatch reaches the period divided by N")
    report("XND", "nfet_01v8", width, length, "twin diode, one twin unit")
    for name, units in (("XWB", BASE_UNITS), ("XW4", 16), ("XW3", 8), ("XW2", 4), ("XW1", 2), ("XW0", 1)):
        report(name, "nfet_01v8", max(0.42, round(0.125 * units, 2)), 0.15,
               f"twin code switch, W in proportion to {units} units")
    report("XWD", "nfet_01v8", 8, 0.15, "DIS switch, up to ~70 uA with a few tens of mV")

    print("# bias feeds and control")
    report("XFD/XFB", "nfet_01v8", 2, 2, "1 uA each from NB (the interface device is W=2 L=2)")
    report("XP*/XN*", "pfet/nfet_01v8", 0.42, 0.15, "cascode-gate switches of the TRIM bits")
    report("XEG", "pfet_01v8", 0.42, 0.15, "gate bus to VDD while EN is low")
    supply = I_16 + I_DIODE + I_CASCODE_BIAS + copy_units * I_UNIT
    print(f"# supply at code 16: {supply * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
