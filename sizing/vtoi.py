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

# Kit resistor data. The poly body's TC is referred to 30 C (tnom), but ngspice ignores the
# tref = 30 of the n-diffusion model, so its TC is referred to 27 C (tnom of the run).
POLY_SHEET = 325.0
POLY_W = 0.69
POLY_WEFF = POLY_W - 0.001
POLY_HEAD = 345.8312 / (POLY_WEFF + 0.1558)
POLY_TC = (0.514e-3, 1.22e-6, 30.0)
ND_SHEET = 120.0
ND_W = 1.0
ND_WEFF = ND_W + 0.017
ND_TC = (1.422e-3, 6.569e-7, 27.0)

# Process limits of each sheet resistance (res_high and res_low parameter files)
POLY_LIMITS = (370.0 / 325.0, 277.0 / 325.0)
ND_LIMITS = (132.0 / 120.0, 108.0 / 120.0)

# Width terms of the fet corners: active and poly CD move by 22.5 nm and 5.5 nm a side at
# ss (wider) and ff (narrower). Both resistors follow them through their effective width.
ND_WEFF_CORNER = {"ss": ND_WEFF + 2 * 0.0225, "ff": ND_WEFF - 2 * 0.0225}
POLY_WEFF_CORNER = {"ss": POLY_WEFF + 0.011, "ff": POLY_WEFF - 0.011}

# Trim range left at each end once the corners are covered, which the ladder's ratio may use
# when poly and diffusion sit at opposite limits
TRIM_MARGIN = 0.016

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
    """Length of n-diffusion at 30 C, where the poly lengths are also set, so the taps hold."""
    return resistance * ND_WEFF / (ND_SHEET * drift(ND_TC, 30.0))


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_DW


def drift(tc, temp):
    dt = temp - tc[2]
    return 1 + tc[0] * dt + tc[1] * dt * dt


def ladder_ratio(share, temp=27.0, poly=1.0, nd=1.0):
    """dV/VREF of the ladder with a share of the total in n-diffusion, placed outside VH..VL."""
    middle = 1.0 / 1.2 - 0.3 / 1.2
    outer = 1.0 - middle
    poly_r = poly * drift(POLY_TC, temp) / drift(POLY_TC, 30.0)
    nd_r = nd * drift(ND_TC, temp) / drift(ND_TC, 30.0)
    total = (middle + outer - share) * poly_r + share * nd_r
    return middle * poly_r / total


def period_drift(share, temp):
    """Relative period change against 27 C, from R_vi and the ladder only."""
    r_vi = drift(POLY_TC, temp) / drift(POLY_TC, 27.0)
    return r_vi * ladder_ratio(share, temp) / ladder_ratio(share) - 1


def crossings(widths=True):
    """(poly, n-diffusion) factors with the two types at opposite limits.

    Poly high goes with diffusion low, and the wide CDs of ss make that worse; poly low with
    diffusion high goes with the narrow CDs of ff.
    """
    cases = []
    for (poly, nd), fets in (((POLY_LIMITS[0], ND_LIMITS[1]), "ss"), ((POLY_LIMITS[1], ND_LIMITS[0]), "ff")):
        if widths:
            poly *= POLY_WEFF / POLY_WEFF_CORNER[fets]
            nd *= ND_WEFF / ND_WEFF_CORNER[fets]
        cases.append((poly, nd))
    return cases


def ratio_moves(share, widths=True):
    base = ladder_ratio(share)
    return [ladder_ratio(share, poly=poly, nd=nd) / base - 1 for poly, nd in crossings(widths)]


def largest_share():
    """Largest n-diffusion share, in steps of 0.1%, whose ratio moves fit the trim margin."""
    share = 0.0
    while max(abs(move) for move in ratio_moves(share + 0.001)) <= TRIM_MARGIN:
        share += 0.001
    return round(share, 3)


def saturation(point, temp):
    """V_DS that keeps a device saturated: 2/(gm/ID), and at least 4 kT/q in weak inversion."""
    return max(2 / point["gm_id"], 4 * 8.617e-5 * (temp + 273.15))


def body_effect(device, vsb, corner="ss_cold", temp=-20.0):
    """Threshold rise at a source-bulk voltage, with gamma from the long-channel slope factor.

    dVth/dVsb at zero bias is n - 1, with n from the table's peak gm/ID, and 2 phi_F is taken
    as 0.8 V. Interface states also raise n, so this errs high.
    """
    data = gmid.table(device, 4, corner)
    slope = 1 / (data["gm_id"].max() * 8.617e-5 * (temp + 273.15))
    phi = 0.8
    gamma = 2 * (slope - 1) * math.sqrt(phi)
    return gamma * (math.sqrt(phi + vsb) - math.sqrt(phi))


def headroom_checks():
    """Every stack at ss, -20 C and 1.62 V, at the typical design currents."""
    corner, temp, supply = "ss_cold", -20.0, 1.62

    def point(device, length, current, width):
        return gmid.at_density(device, length, current / width, corner)

    pair = point("nfet_01v8", 2, 1e-6, 4)
    load = point("pfet_01v8_lvt", 2, 1e-6, 4)
    tail = point("nfet_01v8", 2, 2e-6, 4)
    reference = point("pfet_01v8_lvt", 4, I_REF, 16)
    nb_diode = point("nfet_01v8", 2, I_BIAS, 2)
    pb_mirror = point("nfet_01v8", 2, I_BIAS, 1.9)
    pb_diode = point("pfet_01v8_lvt", 2, I_BIAS, 4)

    # The pair's body effect lowers TAIL, which helps the drains and hurts the tail, so it
    # is counted only in the tail's stack.
    tail_node = VREF - pair["vgs"]
    gmid.headroom("XM1 drain (D1)", [("Vsg XM3", load["vgs"]), ("VREF", VREF), ("less Vgs XM1", -pair["vgs"]),
                                     ("Vdsat XM1", saturation(pair, temp))], supply)
    gmid.headroom("XM2 drain (PG)", [("Vsg XMR", reference["vgs"]), ("VREF", VREF),
                                     ("less Vgs XM2", -pair["vgs"]), ("Vdsat XM2", saturation(pair, temp))],
                  supply)
    gmid.headroom("tail XM5 under the pair at VREF",
                  [("Vgs XM1", pair["vgs"]), ("body XM1", body_effect("nfet_01v8", tail_node)),
                   ("Vdsat XM5", saturation(tail, temp))], VREF)
    gmid.headroom("load XM4 (PG)", [("Vdsat XM4", saturation(load, temp))], round(reference["vgs"], 2))
    gmid.headroom("XMR over R_vi", [("VREF across R_vi", VREF), ("Vdsat XMR", saturation(reference, temp))],
                  supply)
    gmid.headroom("copy XMC into the NB diode", [("Vgs XMN", nb_diode["vgs"]),
                                                 ("Vdsat XMC", saturation(reference, temp))], supply)
    gmid.headroom("PB diode over XMPN", [("Vsg XMP", pb_diode["vgs"]),
                                         ("Vdsat XMPN", saturation(pb_mirror, temp))], supply)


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

    print("# n-diffusion share of the ladder, at most what the trim margin absorbs with poly and")
    print(f"# n-diffusion at opposite limits ({100 * TRIM_MARGIN:.1f}% at each end of the trim range)")
    share = largest_share()
    high, low = ratio_moves(share)
    print(f"share {share:.3f}: dV/VREF moves {100 * high:+.2f}% (poly +13.8%, diffusion -10%, ss widths) and "
          f"{100 * low:+.2f}% (poly -14.8%, diffusion +10%, ff widths)")
    cold, hot = 100 * period_drift(share, -20), 100 * period_drift(share, 85)
    bare_cold, bare_hot = 100 * period_drift(0.0, -20), 100 * period_drift(0.0, 85)
    print(f"period drift from R_vi and the ladder: {cold:+.2f}% at -20 C and {hot:+.2f}% at 85 C "
          f"(R_vi alone {bare_cold:+.2f}% and {bare_hot:+.2f}%), +-{(hot - cold) / 2:.2f}% once centred, "
          f"a cut of {100 * (1 - (hot - cold) / (bare_hot - bare_cold)):.1f}%")
    if share > 0.05:
        raise SystemExit(f"ladder: share {share:.3f} is above 0.05")

    print("# ladder, 1 uA; the hold divider is the same string without the VH tap")
    total = VREF / I_BIAS
    top, middle, bottom = 0.2 / 1.2 * total, 0.7 / 1.2 * total, 0.3 / 1.2 * total
    outer = top + bottom
    nd_top = share * total * top / outer
    nd_bottom = share * total * bottom / outer
    print(f"XRT1     res_high_po w={POLY_W} l={poly_length(top - nd_top):.1f}  {(top - nd_top) / 1e3:.1f} kOhm")
    print(f"XRT2     res_generic_nd w={ND_W} l={nd_length(nd_top):.1f}  {nd_top / 1e3:.1f} kOhm")
    print(f"XRM      res_high_po w={POLY_W} l={poly_length(middle):.1f}  {middle / 1e3:.1f} kOhm")
    print(f"XRB1     res_high_po w={POLY_W} l={poly_length(bottom - nd_bottom):.1f}  "
          f"{(bottom - nd_bottom) / 1e3:.1f} kOhm")
    print(f"XRB2     res_generic_nd w={ND_W} l={nd_length(nd_bottom):.1f}  {nd_bottom / 1e3:.1f} kOhm")
    report("XMLS/HS", "nfet_01v8", 4, 0.15, "ladder switches, ~0.5 kOhm, 0.04% of the string")
    for name, cap in (("XCH/XCL", 0.5e-12), ("XCLH", 1e-12)):
        print(f"{name:8s} cap_mim_m3_1 w=l={mim_side(cap):.2f}  {cap * 1e12:.1f} pF tap bypass, "
              f"kT/C {math.sqrt(1.38e-23 * 300 / cap) * 1e6:.0f} uV")

    print("# period drift and dV/VREF against the share: kit corners, then opposite limits by sheet")
    print("# alone and with the width terms")
    print("share   -20C    85C   res_high res_low  poly_hi/nd_lo poly_lo/nd_hi  with widths")
    for trial in sorted({0.0, 0.025, share, 0.05, 0.1, 0.2}):
        base = ladder_ratio(trial)
        cells = [100 * period_drift(trial, -20), 100 * period_drift(trial, 85)]
        for poly, nd in ((POLY_LIMITS[0], ND_LIMITS[0]), (POLY_LIMITS[1], ND_LIMITS[1])):
            cells.append(100 * (ladder_ratio(trial, poly=poly, nd=nd) / base - 1))
        cells += [100 * move for move in ratio_moves(trial, widths=False)]
        cells += [100 * move for move in ratio_moves(trial)]
        mark = "  <- used" if trial == share else ""
        print(f"{trial:5.3f} " + " ".join(f"{c:+7.2f}" for c in cells) + mark)

    print("# headroom")
    headroom_checks()


if __name__ == "__main__":
    main()
