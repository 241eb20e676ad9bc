#!/usr/bin/env python3
"""Sizes of the V-to-I converter, its bias outputs and the threshold ladder."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from dighop import gmid  # noqa: E402

VREF = 1.2
I_REF = 2e-6
R_VI = VREF / I_REF
I_BIAS = 1e-6

# Kit resistor data at 30 C (tnom of both models)
POLY_SHEET = 325.0
POLY_W = 0.69
POLY_WEFF = POLY_W - 0.001
POLY_HEAD = 345.8312 / (POLY_WEFF + 0.1558)
POLY_TC = (0.514e-3, 1.22e-6)
ND_W = 1.0
ND_PER_UM = 118.50
ND_TC = (1.422e-3, 6.569e-7)
# Process limits of each sheet resistance (res_high and res_low corner files)
POLY_LIMITS = (370.0 / 325.0, 277.0 / 325.0)
ND_LIMITS = (132.0 / 120.0, 108.0 / 120.0)

MIM_DENSITY = 2e-15
MIM_DW = 0.15


def report(name, model, width, length, why):
    print(f"{name:8s} {model:28s} W={width!s:<7} L={length!s:<6} {why}")


def density_point(device, length, current, width):
    """gm/ID and Vgs of a device carrying a current, from its table (tt, 27 C)."""
    data = gmid.table(device, length)
    order = np.argsort(data["id_per_um"])
    density = current / width
    return {name: float(np.interp(density, data["id_per_um"][order], data[name][order]))
            for name in ("gm_id", "vgs", "gds_id", "cgg_per_um")}


def poly_length(resistance):
    return (resistance - POLY_HEAD) * POLY_WEFF / POLY_SHEET - 0.247


def nd_length(resistance):
    return resistance / ND_PER_UM


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_DW


def drift(tc, temp):
    dt = temp - 30.0
    return 1 + tc[0] * dt + tc[1] * dt * dt


def ladder_ratio(share, temp=27.0, poly=1.0, nd=1.0):
    """dV/VREF of the ladder with a share of the total in n-diffusion, placed outside VH..VL."""
    middle = 1.0 / 1.2 - 0.3 / 1.2
    outer = 1.0 - middle
    total = (middle + outer - share) * poly * drift(POLY_TC, temp) + share * nd * drift(ND_TC, temp)
    return middle * poly * drift(POLY_TC, temp) / total


def period_drift(share, temp):
    """Relative period change against 27 C, from R_vi and the ladder only."""
    r_vi = drift(POLY_TC, temp) / drift(POLY_TC, 27.0)
    return r_vi * ladder_ratio(share, temp) / ladder_ratio(share) - 1


def main():
    print("# op-amp and reference stage")
    pair = density_point("nfet_01v8", 2, 1e-6, 4)
    report("XM1/2", "nfet_01v8", 4, 2, f"input pair, 1 uA a side, gm/ID {pair['gm_id']:.1f}, "
           "L=2 for gain and offset")
    load = density_point("pfet_01v8_lvt", 2, 1e-6, 4)
    report("XM3/4", "pfet_01v8_lvt", 4, 2, "loads, same density as the reference PMOS (no systematic offset), "
           f"gm/ID {load['gm_id']:.1f}, Vsg {load['vgs']:.2f} V")
    report("XM5", "nfet_01v8", 4, 2, "tail, 2 uA as twice the NB diode")
    reference = density_point("pfet_01v8_lvt", 4, I_REF, 16)
    report("XMR", "pfet_01v8_lvt", 16, 4, f"reference PMOS, 2 uA into R_vi, gm/ID {reference['gm_id']:.1f}; "
           "L=4 because at L=2 DIBL made the copy 26% high")
    gm2 = reference["gm_id"] * I_REF
    print(f"#   gm2 ~ {gm2 * 1e6:.0f} uS, second-stage gain gm2 R_vi ~ {gm2 * R_VI:.0f}")

    print("# bias outputs")
    report("XMC", "pfet_01v8_lvt", 8, 4, "copy PMOS, half of XMR, 1 uA into the NB diode (1.3% high from V_DS)")
    nb = density_point("nfet_01v8", 2, 1e-6, 2)
    report("XMN", "nfet_01v8", 2, 2, f"NB diode, fixed interface, gm/ID {nb['gm_id']:.1f}, Vgs {nb['vgs']:.2f} V")
    report("XMPN", "nfet_01v8", 1.9, 2, "mirror from NB into the PB diode, W trimmed 5% for its V_DS of 1.2 V")
    report("XMP", "pfet_01v8_lvt", 4, 2, "PB diode, fixed interface")

    print("# compensation")
    gm1 = pair["gm_id"] * 1e-6
    c_c = 2e-12
    r_z = 57e3
    print(f"XCC      cap_mim_m3_1 w=l={mim_side(c_c):.2f}  Miller cap {c_c * 1e12:.1f} pF, crossover near "
          f"gm1/(2 pi Cc) = {gm1 / (2 * math.pi * c_c) / 1e6:.1f} MHz, below the PG and VR poles")
    print(f"XRZ      res_high_po w={POLY_W} l={poly_length(r_z):.1f}  {r_z / 1e3:.0f} kOhm, ~1.5/gm2 = "
          f"{1.5 / gm2 / 1e3:.0f} kOhm, moves the Miller zero into the left half plane; larger values raise "
          "the crossover and cost gain margin")
    r_filter, c_filter = 1e6, 1e-12
    print(f"XRF/XCF  res_high_po l={poly_length(r_filter):.0f}, cap_mim_m3_1 w=l={mim_side(c_filter):.2f}  "
          f"tail-bias filter, pole {1 / (2 * math.pi * r_filter * c_filter) / 1e3:.0f} kHz: the tail's loop through "
          "NB has a gain near one and otherwise sets the gain margin")

    print("# start-up and power-down")
    report("XMS1/4-6", "pfet_01v8", 0.42, 7.9, "weak pull-up of the start-up sense node, four in series (~0.3 uA); "
           "the W=0.42, L=8..20 bin fails at ss with a negative Pclm")
    report("XMS2", "nfet_01v8", 4, 2, "pull-down of the sense node from NB, up to 2 uA once running")
    report("XMSU", "nfet_01v8", 0.42, 1, "kick: pulls PG low while NB is dead")
    report("XMS3", "nfet_01v8", 0.42, 0.15, "clears the sense node while EN is low")
    report("XMPG/PB", "pfet_01v8", 0.42, 0.15, "power-down pull-ups of PG and PB")
    report("XMNB", "nfet_01v8", 0.42, 0.15, "power-down pull-down of NB")
    report("XMEN/EP", "nfet/pfet_01v8", "0.42/0.84", 0.15, "EN inverter")

    print("# R_vi")
    print(f"XRvi     res_high_po w={POLY_W} l={poly_length(R_VI):.1f}  {R_VI / 1e3:.0f} kOhm")

    print("# ladder, 1 uA; the hold divider is the same string without the VH tap")
    share = 0.05
    total = VREF / I_BIAS
    top, middle, bottom = 0.2 / 1.2 * total, 0.7 / 1.2 * total, 0.3 / 1.2 * total
    outer = top + bottom
    nd_top = share * total * top / outer
    nd_bottom = share * total * bottom / outer
    print(f"XRT1     res_high_po w={POLY_W} l={poly_length(top - nd_top):.1f}  {(top - nd_top) / 1e3:.0f} kOhm")
    print(f"XRT2     res_generic_nd w={ND_W} l={nd_length(nd_top):.1f}  {nd_top / 1e3:.0f} kOhm")
    print(f"XRM      res_high_po w={POLY_W} l={poly_length(middle):.1f}  {middle / 1e3:.0f} kOhm")
    print(f"XRB1     res_high_po w={POLY_W} l={poly_length(bottom - nd_bottom):.1f}  {(bottom - nd_bottom) / 1e3:.0f} kOhm")
    print(f"XRB2     res_generic_nd w={ND_W} l={nd_length(nd_bottom):.1f}  {nd_bottom / 1e3:.0f} kOhm")
    report("XMLS/HS", "nfet_01v8", 4, 0.15, "ladder switches, ~0.5 kOhm, 0.04% of the string")
    for name, cap in (("XCH/XCL", 0.5e-12), ("XCLH", 1e-12)):
        print(f"{name:8s} cap_mim_m3_1 w=l={mim_side(cap):.2f}  {cap * 1e12:.1f} pF tap bypass, "
              f"kT/C {math.sqrt(1.38e-23 * 300 / cap) * 1e6:.0f} uV")

    print("# n-diffusion share of the ladder: period drift from R_vi and the ladder, and dV/VREF at the")
    print("# kit's res corners and with poly and n-diffusion at opposite limits")
    print("share   -20C    85C   res_high res_low  poly_hi/nd_lo poly_lo/nd_hi")
    for trial in (0.0, 0.025, 0.05, 0.1, 0.2, 5.0 / 12.0):
        base = ladder_ratio(trial)
        cells = [100 * period_drift(trial, -20), 100 * period_drift(trial, 85)]
        for poly, nd in ((POLY_LIMITS[0], ND_LIMITS[0]), (POLY_LIMITS[1], ND_LIMITS[1]),
                         (POLY_LIMITS[0], ND_LIMITS[1]), (POLY_LIMITS[1], ND_LIMITS[0])):
            cells.append(100 * (ladder_ratio(trial, poly=poly, nd=nd) / base - 1))
        mark = "  <- used" if trial == share else ""
        print(f"{trial:5.3f} " + " ".join(f"{c:+7.2f}" for c in cells) + mark)


if __name__ == "__main__":
    main()
