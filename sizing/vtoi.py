#!/usr/bin/env python3
"""Sizes of the V-to-I converter, its bias outputs and the threshold ladder."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from dighop import gmid  # noqa: E402

VREF = 1.2
VH = 1.0
I_REF = 2e-6
I_BIAS = 1e-6

# The op-amp forces VH across R_vi. The dac bench at tt gave I(16) = 9.4365 uA with
# R_vi = 510 kOhm, and the trim centre was set on the landed 9.549 uA, so R_vi scales to it.
MEASURED_R_VI = 510e3
MEASURED_I16 = 9.4365e-6
TARGET_I16 = 9.549e-6
R_VI = MEASURED_R_VI * MEASURED_I16 / TARGET_I16
R_VI_W = 1.41

# Degeneration of the reference and its copy, and the kit's mismatch constants
DEGENERATION_DROP = 0.25
DEGENERATION_W = 2.85
A_VT = {"nfet_01v8": 3.356e-3, "pfet_01v8_lvt": 10.89e-3}  # V um
A_POLY = 0.0206  # relative, um
OFFSET_BUDGET = 1.3e-3

# NB unit and the cascodes of the NB diode and the DAC's feed
NB_LENGTH = 20
NB_SPARE = 0.003
CASCODE_DENSITY = 0.05e-6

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


def poly_length(resistance, width=POLY_W):
    weff = width - 0.001
    return (resistance - 345.8312 / (weff + 0.1558)) * weff / POLY_SHEET - 0.247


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


def vh_ratio(share, temp=27.0, poly=1.0, nd=1.0):
    """dV/VH of the ladder, which sets the period now that the op-amp forces VH across R_vi.

    Only the n-diffusion below VL acts on it; the share above VH moves VH and dV alike.
    """
    middle = 1.0 / 1.2 - 0.3 / 1.2
    bottom = 0.3 / 1.2
    nd_bottom = share * bottom / (bottom + 0.2 / 1.2)
    poly_r = poly * drift(POLY_TC, temp) / drift(POLY_TC, 30.0)
    nd_r = nd * drift(ND_TC, temp) / drift(ND_TC, 30.0)
    return middle * poly_r / ((middle + bottom - nd_bottom) * poly_r + nd_bottom * nd_r)


def period_drift_vh(share, temp):
    r_vi = drift(POLY_TC, temp) / drift(POLY_TC, 27.0)
    return r_vi * vh_ratio(share, temp) / vh_ratio(share) - 1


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


def headroom_checks(pair_w, load_w, reference_w, nb_w):
    """Every stack at ss, -20 C and 1.62 V, at the typical design currents."""
    corner, temp, supply = "ss_cold", -20.0, 1.62

    def point(device, length, current, width):
        return gmid.at_density(device, length, current / width, corner)

    pair = point("nfet_01v8", 8, 1e-6, pair_w)
    load = point("pfet_01v8_lvt", 15, 1e-6, load_w)
    tail = point("nfet_01v8", 2, 2e-6, 4)
    reference = point("pfet_01v8_lvt", 15, I_REF, reference_w)
    nb_unit = point("nfet_01v8", NB_LENGTH, I_BIAS, nb_w)
    cascode = point("nfet_01v8_lvt", 1, CASCODE_DENSITY, 1)
    pb_diode = point("pfet_01v8_lvt", 2, I_BIAS, 4)

    # The pair's body effect lowers TAIL, which helps the drains and hurts the tail, so it
    # is counted only in the tail's stack.
    tail_node = VH - pair["vgs"]
    gmid.headroom("XM1 drain (D1)", [("Vsg XM3", load["vgs"]), ("VH", VH), ("less Vgs XM1", -pair["vgs"]),
                                     ("Vdsat XM1", saturation(pair, temp))], supply)
    gmid.headroom("XM2 drain (PG)", [("Vsg XMR", reference["vgs"]), ("I R_deg", DEGENERATION_DROP), ("VH", VH),
                                     ("less Vgs XM2", -pair["vgs"]), ("Vdsat XM2", saturation(pair, temp))],
                  supply)
    gmid.headroom("tail XM5 under the pair at VH",
                  [("Vgs XM1", pair["vgs"]), ("body XM1", body_effect("nfet_01v8", tail_node)),
                   ("Vdsat XM5", saturation(tail, temp))], VH)
    gmid.headroom("XMR over R_vi", [("VH across R_vi", VH), ("Vdsat XMR", saturation(reference, temp)),
                                    ("I R_deg", DEGENERATION_DROP)], supply)
    gmid.headroom("copy XMC into the NB diode", [("Vgs XMN", nb_unit["vgs"]),
                                                 ("Vdsat XMC", saturation(reference, temp)),
                                                 ("I R_deg", DEGENERATION_DROP)], supply)
    gmid.headroom("NB diode under its cascode", [("Vdsat XMN", saturation(nb_unit, temp))],
                  round(nb_unit["vgs"] - cascode["vgs"], 2))
    gmid.headroom("PB diode over XMPN", [("Vsg XMP", pb_diode["vgs"]),
                                         ("Vdsat XMPN", saturation(nb_unit, temp))], supply)


def fold_sigma(device, area_a, area_b, gm_id, drop=0.0):
    """sigma(I)/I of a mirror fold from the threshold mismatch of its two sides.

    With a degeneration drop I R, the threshold difference divides by 1/(gm/ID) + I R.
    """
    delta = A_VT[device] * math.sqrt(1 / area_a + 1 / area_b)
    return delta / (1 / gm_id + drop)


def main():
    print("# reference and its copy: lvt W=48 L=15, 2 uA each over 125 kOhm")
    # W=48 holds the first fold under 0.2%. A wider device would help further, since its area
    # gains more than its gm/ID loses, but its gate on PG and on the degeneration node costs
    # phase margin in the loop bench.
    r_deg = DEGENERATION_DROP / I_REF
    reference_w = 48
    reference = density_point("pfet_01v8_lvt", 15, I_REF, reference_w)
    cold = gmid.at_density("pfet_01v8_lvt", 15, I_REF / reference_w, "ss_cold")
    first_fold = fold_sigma("pfet_01v8_lvt", 15 * reference_w, 15 * reference_w, reference["gm_id"],
                            DEGENERATION_DROP)
    resistor_area = DEGENERATION_W * poly_length(r_deg, DEGENERATION_W)
    gm2 = reference["gm_id"] * I_REF
    resistor_fold = A_POLY * math.sqrt(2 / resistor_area) * gm2 * r_deg / (1 + gm2 * r_deg)
    report("XMR/XMC", "pfet_01v8_lvt", reference_w, 15,
           f"gm/ID {reference['gm_id']:.1f}, Vsg {reference['vgs']:.2f} V ({cold['vgs']:.2f} V at ss_cold), "
           f"fold sigma {100 * first_fold:.3f}%")
    print(f"XRDR/XRDC res_high_po w={DEGENERATION_W} l={poly_length(r_deg, DEGENERATION_W):.1f}  "
          f"{r_deg / 1e3:.0f} kOhm, divides the threshold mismatch by {1 + gm2 * r_deg:.1f}; "
          f"its own mismatch gives {100 * resistor_fold:.3f}%")

    print("# op-amp: pair W=8 L=8, lvt loads W=4 L=15")
    # The loads take V_SG near XMR's plus I R_deg, so PG and D1 sit together, and a low gm/ID
    # so their mismatch counts for little against the pair's.
    pair_w, load_w = 8, 4
    pair = density_point("nfet_01v8", 8, 1e-6, pair_w)
    load = density_point("pfet_01v8_lvt", 15, 1e-6, load_w)
    pair_offset = A_VT["nfet_01v8"] * math.sqrt(2 / (8 * pair_w))
    load_offset = A_VT["pfet_01v8_lvt"] * math.sqrt(2 / (15 * load_w)) * load["gm_id"] / pair["gm_id"]
    offset = math.hypot(pair_offset, load_offset)
    report("XM1/2", "nfet_01v8", pair_w, 8, f"pair, gm/ID {pair['gm_id']:.1f}, {1e3 * pair_offset:.2f} mV sigma")
    report("XM3/4", "pfet_01v8_lvt", load_w, 15, f"loads, gm/ID {load['gm_id']:.1f}, Vsg {load['vgs']:.3f} V "
           f"against {reference['vgs'] + DEGENERATION_DROP:.3f} V, {1e3 * load_offset:.2f} mV at the input")
    print(f"#   offset {1e3 * offset:.2f} mV sigma, {100 * offset / VH:.3f}% of I")
    if offset > OFFSET_BUDGET:
        raise SystemExit(f"vtoi: offset {1e3 * offset:.2f} mV exceeds {1e3 * OFFSET_BUDGET:.1f} mV")
    report("XM5", "nfet_01v8", 4, 2, "tail, 2 uA from NB")
    report("XDP", "pfet_01v8_lvt", load_w / 2, 15, "half of XM3 for the filter bypass")
    second_gain = R_VI / (r_deg + 1 / gm2)
    print(f"#   second stage: gm {gm2 * 1e6:.0f} uS degenerated to {1e6 / (r_deg + 1 / gm2):.1f} uS, "
          f"gain {second_gain:.1f} into R_vi")

    print("# bias outputs")
    # The NB unit at L = 20 takes the widest W that keeps its V_GS at 1 uA NB_SPARE above the
    # former W=2 L=2 diode's at every corner, so the comparators' tails get no less than before.
    nb_w = 0.0
    for trial in np.arange(20.0, 1.0, -0.5):
        if all(gmid.at_density("nfet_01v8", NB_LENGTH, I_BIAS / trial, corner)["vgs"]
               - gmid.at_density("nfet_01v8", 2, I_BIAS / 2, corner)["vgs"] >= NB_SPARE
               for corner in gmid.CORNERS):
            nb_w = float(trial)
            break
    nb = density_point("nfet_01v8", NB_LENGTH, I_BIAS, nb_w)
    report("XMN", "nfet_01v8", nb_w, NB_LENGTH, f"NB diode, two units, gm/ID {nb['gm_id']:.1f}, Vgs {nb['vgs']:.3f} V")
    report("XMPN", "nfet_01v8", nb_w, NB_LENGTH, "one NB unit into the PB diode")
    report("XMP", "pfet_01v8_lvt", 4, 2, "PB diode, fixed interface")
    cascode = density_point("nfet_01v8_lvt", 1, CASCODE_DENSITY, 1)
    report("XMK", "nfet_01v8_lvt", round(2 * I_BIAS / CASCODE_DENSITY, 2), 1,
           f"cascode at {CASCODE_DENSITY * 1e6:.2f} uA/um, NK = {nb['vgs'] - cascode['vgs']:.2f} V; the DAC's "
           "feed repeats it")
    feed_units = 5
    second_fold = fold_sigma("nfet_01v8", 2 * nb_w * NB_LENGTH, feed_units * nb_w * NB_LENGTH, nb["gm_id"])
    print(f"#   NB diode into the DAC's feed of {feed_units} units: fold sigma {100 * second_fold:.3f}%")

    print("# compensation")
    # Measured in the vtoi_loop bench: the pair's gate on VR and the degeneration node of XMR
    # set the second pole near 250 kHz, so the dominant pole on PG takes about 36 pF in all.
    c_pg = 29e-12
    gm1 = pair["gm_id"] * 1e-6
    c_gates = 2 * (2 / 3) * 15 * reference_w * 8.5e-15
    print(f"XCP      pfet_01v8_lvt W=20 L=20 m=10  {c_pg * 1e12:.0f} pF on PG beside about {c_gates * 1e12:.0f} pF "
          f"of XMR and XMC, crossover near gm1 A2/(2 pi C) = "
          f"{gm1 * second_gain / (2 * math.pi * (c_pg + c_gates)) / 1e3:.0f} kHz")
    r_filter, c_filter = 1e6, 1e-12
    print(f"XRF/XCF  res_high_po l={poly_length(r_filter):.0f}, cap_mim_m3_1 w=l={mim_side(c_filter):.2f}  "
          f"tail-bias filter, pole {1 / (2 * math.pi * r_filter * c_filter) / 1e3:.0f} kHz: the tail's loop through "
          "NB has a gain near one and otherwise sets the gain margin")

    print("# start-up and power-down")
    report("XMS1/4-6", "pfet_01v8", 0.42, 7.9, "weak pull-up of the start-up sense node, four in series (~0.3 uA); "
           "the W=0.42, L=8..20 bin fails at ss with a negative Pclm")
    report("XMS2", "nfet_01v8", 4, 2, "pull-down of the sense node from VR, which rises long before NB")
    report("XMSU", "nfet_01v8", 0.42, 1, "kick: pulls PG low while VR is dead")
    report("XMS3", "nfet_01v8", 0.42, 0.15, "clears the sense node while EN is low")
    report("XMPG/PB", "pfet_01v8", 0.42, 0.15, "power-down pull-ups of PG and PB")
    report("XMNB", "nfet_01v8", 0.42, 0.15, "power-down pull-down of NB")
    report("XMEN/EP", "nfet/pfet_01v8", "0.42/0.84", 0.15, "EN inverter")

    print("# R_vi")
    r_vi_area = R_VI_W * poly_length(R_VI, R_VI_W)
    print(f"XRvi     res_high_po w={R_VI_W} l={poly_length(R_VI, R_VI_W):.1f}  {R_VI / 1e3:.1f} kOhm, "
          f"VH/R_vi = {VH / R_VI * 1e6:.3f} uA, sigma {100 * A_POLY / math.sqrt(r_vi_area):.3f}%")
    budget = [("first fold", math.hypot(first_fold, resistor_fold)), ("second fold", second_fold),
              ("op-amp", offset / VH), ("R_vi", A_POLY / math.sqrt(r_vi_area))]
    print("# charge-current mismatch to the gate bus: " + ", ".join(f"{name} {100 * value:.3f}%"
                                                                    for name, value in budget)
          + f", root sum {100 * math.sqrt(sum(value ** 2 for _, value in budget)):.3f}%")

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
    cold, hot = 100 * period_drift_vh(share, -20), 100 * period_drift_vh(share, 85)
    print(f"with VH across R_vi only the share below VL acts: {cold:+.2f}% at -20 C and {hot:+.2f}% at 85 C, "
          f"+-{(hot - cold) / 2:.2f}% once centred")
    base = vh_ratio(share)
    moves = [vh_ratio(share, poly=poly, nd=nd) / base - 1 for poly, nd in crossings()]
    print(f"dV/VH moves {100 * moves[0]:+.2f}% and {100 * moves[1]:+.2f}% with the types at opposite limits")
    if max(abs(move) for move in moves) > TRIM_MARGIN:
        raise SystemExit("ladder: dV/VH moves beyond the trim margin")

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
    headroom_checks(pair_w, load_w, reference_w, nb_w)


if __name__ == "__main__":
    main()
