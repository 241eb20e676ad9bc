#!/usr/bin/env python3
"""Sizes of the trim DAC, its gate bus, its cascodes and its NMOS discharge twin."""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from dighop import gmid  # noqa: E402
from dighop.design import N_DISCHARGE  # noqa: E402

# Charge current for 2.5 MHz. With the previous DAC the clock bench at tt ran code 3 in
# 309.4 ns at I(16) = 11.86 uA (dac bench), and the period is C dV (1 + 1/N) / I + 20 ns.
OLD_PERIOD_NS = 309.4
OLD_I16 = 11.86e-6
DELAY_NS = 20.0
TARGET_NS = 400.0
AIM = 0.965  # typical sits between codes 14 and 15, the centre of what the corners need

LSB = 0.019
BASE_UNITS = 1 / LSB - 16

# Unit devices
A_VT = 5.86e-3  # V um, pfet_01v8
GM_ID = 6.0
SIGMA_TARGET = 0.0034
MAX_LENGTH = 20.0  # the kit's pfet_01v8 bins stop at L = 20.2 um

# Bias: the feed repeats vtoi's NB units (W=11.5 L=20, 1 uA) and their lvt cascode
NB_UNIT = (11.5, 20)
NB_UNIT_CURRENT = 1.984e-6 / 2  # VH/R_vi into two units
LANDED_I16 = 9.549e-6  # dac bench at tt on the landed clock, whose trim centre it set
FEED_NB_UNITS = 5
FEED_CASCODE_DENSITY = 0.05e-6
A_VT_N = 3.356e-3
CASCODE_DENSITY = 0.07e-6
I_CASCODE_BIAS = 1e-6
UNIT_DROP = 0.35
CASCODE_DROP = 0.15
VH = 1.0
VL = 0.3

# Gate capacitance of one unit's three devices at tt (operating point), above the table's
# because the top devices of a stack sit in triode
UNIT_CGG_SIMULATED = 0.737e-12

# NMOS twin. The diode has the W/L of eight units, built as stacks of four so that it holds
# sixteen times their area. The stacks ran weak by about 8%, and with 37 copy units the dac
# bench at tt gave a sink ratio of 4.9835, so the copy takes the whole number nearest to 5.
TWIN_UNIT = (0.42, 6)
TWIN_DIODE_UNITS = 8
TWIN_STACK = 4
MEASURED_COPY_UNITS = 37
MEASURED_SINK_RATIO = 4.9835
NSB_BYPASS = 4e-12 + 20e-12  # MIM and lvt MOS
OXIDE_CAPACITANCE = 8.5e-15  # F/um^2, nfet_01v8

# Boost detector: one short device with the W/L of five units
DETECTOR = (1.0, 3.9)
DETECTOR_SIMULATED = 1.23e-6  # XBR at tt with V_SD = 0.9 V
THRESHOLD = 0.76
XBT_DENSITY = 0.539e-6  # XBT at tt, A/um with BD high


def report(name, model, width, length, why):
    print(f"{name:10s} {model:16s} W={width!s:<7} L={length!s:<6} {why}")


def require(condition, message):
    if not condition:
        raise SystemExit(f"dac: {message}")


def unit_sigma(area, gm_id=GM_ID):
    """sigma(I)/I of a unit from the Pelgrom constant: gm/ID sigma(V_T)."""
    return gm_id * A_VT / math.sqrt(area)


def main():
    # charge current
    charge = (OLD_PERIOD_NS - DELAY_NS) * 1e-9 * OLD_I16
    i_aim = charge / ((TARGET_NS - DELAY_NS) * 1e-9)
    i_16 = i_aim / AIM
    units_16 = BASE_UNITS + 16
    i_unit = i_16 / units_16
    print(f"# I(16) {i_16 * 1e6:.2f} uA, so that {AIM} I(16) = {i_aim * 1e6:.2f} uA gives {TARGET_NS:g} ns")
    print(f"# LSB {100 * LSB:g}% of I(16): base {BASE_UNITS:.2f} units, unit {i_unit * 1e9:.1f} nA, "
          f"I(0) {BASE_UNITS / units_16:.3f} and I(31) {(BASE_UNITS + 31) / units_16:.3f} of I(16)")

    # unit: gm/ID sets the area for sigma(I)/I, the 4 um table scaled by length sets W/L
    area = (GM_ID * A_VT / SIGMA_TARGET) ** 2
    square = gmid.at_gm_id("pfet_01v8", 4, GM_ID)["id_per_um"] * 4
    aspect = i_unit / square
    total_length = math.sqrt(area / aspect)
    stack = math.ceil(total_length / MAX_LENGTH)
    length = math.ceil(total_length / stack)
    width = round(aspect * stack * length / 0.05) * 0.05
    unit_area = stack * width * length
    density = i_unit / width * (stack * length) / 4
    typical = gmid.at_density("pfet_01v8", 4, density)
    sigma = unit_sigma(unit_area, typical["gm_id"])
    print(f"# unit needs {area:.0f} um^2 at gm/ID {GM_ID:g}: W/L {aspect:.4f}, L {total_length:.1f} in all")
    print(f"# unit sigma(I)/I = {typical['gm_id']:.2f} x {A_VT * 1e3:.2f} mV um / sqrt({unit_area:.0f} um^2) "
          f"= {100 * sigma:.3f}%")
    require(sigma <= SIGMA_TARGET, f"unit sigma {100 * sigma:.3f}% exceeds {100 * SIGMA_TARGET:g}%")
    step = math.sqrt(31) * sigma / units_16
    print(f"# step 15 to 16 sets 31 units against each other: sigma {100 * step:.3f}% of I(16)")
    report("XU*_*A/B/C", "pfet_01v8", round(width, 2), length,
           f"unit as {stack} devices in series (bins stop at {MAX_LENGTH:g} um), {unit_area:.0f} um^2, "
           f"gm/ID {typical['gm_id']:.2f}")
    fraction = BASE_UNITS - math.floor(BASE_UNITS)
    report("XUB_F*", "pfet_01v8", round(fraction * width, 2), length,
           f"{fraction:.2f} of a unit, base of {BASE_UNITS:.2f} units")

    # gate-bus diode and its feed
    # The feed is five of vtoi's NB units under an lvt cascode at vtoi's density, not one wide
    # device: a W=16 feed sat in another bin of the kit, and without the cascode the feed's
    # V_DS followed GB and VDD, which moved I(16) by 3.8% over the supply range.
    feed = FEED_NB_UNITS * NB_UNIT_CURRENT
    landed_unit = LANDED_I16 / units_16
    whole = round(feed / landed_unit)
    print(f"# gate-bus diode: {FEED_NB_UNITS} NB units give {feed * 1e6:.2f} uA, {feed / landed_unit:.2f} units "
          f"at the landed I(16) of {LANDED_I16 * 1e6:.3f} uA, {whole} whole; vtoi's R_vi takes up the rest")
    report("XUD_*", "pfet_01v8", round(width, 2), length, f"{whole} diode units, m = mult = {whole}")
    report("XFD", "nfet_01v8", NB_UNIT[0], NB_UNIT[1], f"diode feed, {FEED_NB_UNITS} NB units, m = mult = {FEED_NB_UNITS}")
    report("XFC", "nfet_01v8_lvt", round(FEED_NB_UNITS * 1e-6 / FEED_CASCODE_DENSITY), 1,
           f"feed cascode at {FEED_CASCODE_DENSITY * 1e6:.2f} uA/um, as vtoi's")
    bus_vt = A_VT * math.sqrt(1 / (whole * unit_area) + 1 / (units_16 * unit_area))
    print(f"# gate-bus diode against the units at code 16: threshold sigma {bus_vt * 1e3:.3f} mV, "
          f"{100 * typical['gm_id'] * bus_vt:.3f}% of I(16)")
    # The copy into the twin's diode gives each diode unit (N + 1) I_unit
    copy_units = round(MEASURED_COPY_UNITS * (N_DISCHARGE + 1) / MEASURED_SINK_RATIO)
    report("XUK_*", "pfet_01v8", round(width, 2), length,
           f"{copy_units} copy units into {TWIN_DIODE_UNITS} twin units' W/L, m = mult = {copy_units}")

    # gate-bus capacitance and settling
    on_bus = whole + BASE_UNITS + 31 + copy_units
    table_bus = on_bus * unit_area * typical["cgg_per_um"] / 4
    bus = on_bus * UNIT_CGG_SIMULATED
    gm = typical["gm_id"] * whole * i_unit
    print(f"# gate bus: {on_bus:.1f} units, {table_bus * 1e12:.0f} pF from the table, {bus * 1e12:.0f} pF simulated; "
          f"diode gm {gm * 1e6:.0f} uS, tau {bus / gm * 1e6:.2f} us")

    # cascodes in weak inversion so 0.15 V keeps them saturated at ss, -20 C
    cascode = gmid.at_density("pfet_01v8_lvt", 1, CASCODE_DENSITY)
    per_unit = i_unit / CASCODE_DENSITY
    print(f"# cascodes: lvt L=1 at {CASCODE_DENSITY * 1e6:.2f} uA/um, gm/ID {cascode['gm_id']:.1f}, "
          f"{per_unit:.2f} um per unit")
    for name, units in (("XCB", BASE_UNITS), ("XC4", 16), ("XC3", 8), ("XC2", 4), ("XC1", 2), ("XC0", 1),
                        ("XCK", copy_units)):
        report(name, "pfet_01v8_lvt", round(units * per_unit, 2), 1, f"cascode of {units:.4g} units")
    report("XCD", "pfet_01v8_lvt", round(whole * per_unit, 2), 1,
           "cascode of the diode, so units and diode see one V_DS")
    report("XMVC", "pfet_01v8_lvt", round(I_CASCODE_BIAS / CASCODE_DENSITY, 2), 1,
           "cascode-bias diode at the cascodes' density")
    r_bias = UNIT_DROP / I_CASCODE_BIAS
    print(f"XRC        res_high_po      w=0.69 l=740.9  {r_bias / 1e3:.0f} kOhm: I_b R_c = {UNIT_DROP} V across "
          "the units, independent of the res corner because I_b comes from VREF/R_vi")

    # NMOS twin
    # When DIS rises the twin's units leave triode, and a third of their channel charge goes
    # back onto NSB. L = 6 gives each unit 2.5 um^2 against mismatch, and 24 pF on NSB holds
    # the larger kick to a few mV.
    sink_unit = (N_DISCHARGE + 1) * i_unit
    twin_width, twin_length = TWIN_UNIT
    twin = gmid.at_density("nfet_01v8", twin_length, sink_unit / twin_width)
    report("XS*", "nfet_01v8", twin_width, twin_length,
           f"twin unit, {sink_unit * 1e9:.0f} nA, gm/ID {twin['gm_id']:.1f} (wide-device table), "
           f"V_GS {twin['vgs']:.2f} V")
    report("XSB_F", "nfet_01v8", twin_width, round(twin_length / fraction, 2),
           f"{fraction:.2f} of a twin unit, by its length")
    stacks = TWIN_DIODE_UNITS * TWIN_STACK
    report("XND_*", "nfet_01v8", twin_width, twin_length,
           f"twin diode, {stacks} stacks of {TWIN_STACK}: {TWIN_DIODE_UNITS} units' W/L, "
           f"{stacks * TWIN_STACK} units' area")
    unit_gate = twin_width * twin_length
    diode_area = stacks * TWIN_STACK * unit_gate
    on_units = BASE_UNITS + 16
    twin_vt = A_VT_N * math.sqrt(1 / diode_area + 1 / (on_units * unit_gate))
    copy_sigma = typical["gm_id"] * A_VT * math.sqrt(1 / (copy_units * unit_area) + 1 / (on_units * unit_area))
    print(f"# sink ratio at code 16: twin threshold sigma {twin_vt * 1e3:.3f} mV, "
          f"{100 * twin['gm_id'] * twin_vt:.2f}% at gm/ID {twin['gm_id']:.1f}; copy {100 * copy_sigma:.3f}%")
    gate = unit_gate * OXIDE_CAPACITANCE
    kick = on_units * gate * (2 / twin["gm_id"]) / 3 / (NSB_BYPASS + (BASE_UNITS + 31 + diode_area / unit_gate) * gate)
    report("XCN/XCNM", "mim + nfet_lvt", "44.7/20", "44.7/20",
           f"NSB bypass {NSB_BYPASS * 1e12:g} pF (4 pF MIM, lvt MOS with m = 6): channel charge kicks about "
           f"{kick * 1e3:.1f} mV")
    for name, units in (("XWB", BASE_UNITS), ("XW4", 16), ("XW3", 8), ("XW2", 4), ("XW1", 2), ("XW0", 1)):
        report(name, "nfet_01v8", max(0.42, round(0.125 * units, 2)), 0.15,
               f"twin code switch, W in proportion to {units:.4g} units")
    report("XWD", "nfet_01v8", 8, 0.15, "DIS switch, up to ~60 uA with a few tens of mV")

    # charge steering while stopped
    report("XTN/XTP", "n/pfet_01v8_lvt", "2/12", "0.15/0.35",
           "transmission gate onto SAW, about 25 mV at 13 uA and ss_cold")
    report("XTD", "nfet_01v8_lvt", 2, 0.15, "dump switch")
    report("XMD", "nfet_01v8_lvt", 40, 0.5, "dump diode in weak inversion, DO about 0.47 V at tt while stopped")

    # slew boost
    detector_units = DETECTOR[0] / DETECTOR[1] / (width / (stack * length))
    report("XBR", "pfet_01v8", DETECTOR[0], DETECTOR[1],
           f"boost detector, W/L of {detector_units:.1f} units on one device, no stack to lag")
    report("XBT", "nfet_01v8", round(THRESHOLD * DETECTOR_SIMULATED / XBT_DENSITY / 0.05) * 0.05, 2,
           f"boost threshold, {100 * THRESHOLD:g}% of the detector's {DETECTOR_SIMULATED * 1e6:.2f} uA")
    strong = gmid.table("nfet_01v8", 2)["id_per_um"].max()
    report("XBS", "nfet_01v8", 0.84, 2, f"boost pull-down, {0.84 * strong * 1e6:.0f} uA at V_GS = 1.8 V")

    print("# bias feeds and control")
    report("XFB", "nfet_01v8", 2, 2, "1 uA from NB for the cascode bias")
    report("XP*/XN*", "pfet/nfet_01v8", 0.42, 0.15, "cascode-gate switches of the TRIM bits")
    report("XEG", "pfet_01v8", 0.42, 0.15, "gate bus to VDD while EN is low")

    # headroom at ss, -20 C and 1.62 V
    cold = gmid.at_density("pfet_01v8", 4, density, corner="ss_cold")
    cold_cascode = gmid.at_density("pfet_01v8_lvt", 1, CASCODE_DENSITY, corner="ss_cold")
    cold_feed = gmid.at_density("nfet_01v8", NB_UNIT[1], NB_UNIT_CURRENT / NB_UNIT[0], corner="ss_cold")
    cold_feed_cascode = gmid.at_density("nfet_01v8_lvt", 1, FEED_CASCODE_DENSITY, corner="ss_cold")
    cold_twin = gmid.at_density("nfet_01v8", twin_length, sink_unit / twin_width, corner="ss_cold")
    unit_saturation = 2 / cold["gm_id"]
    cascode_saturation = 2 / cold_cascode["gm_id"]
    print(f"# ss_cold: unit V_dsat {unit_saturation:.2f} V of {UNIT_DROP} V, "
          f"cascode V_dsat {cascode_saturation:.2f} V of {CASCODE_DROP} V")
    require(unit_saturation <= UNIT_DROP - 0.03, "units leave saturation at ss_cold")
    require(cascode_saturation <= CASCODE_DROP - 0.03, "cascodes leave saturation at ss_cold")
    gmid.headroom("units at VH", [("unit V_DS", UNIT_DROP), ("cascode V_DS", CASCODE_DROP), ("VH", VH)])
    # The feed's stack is the tightest in the block: at ss_cold and 1.62 V the cascode sits at the
    # edge of saturation. The dac bench's supply sweep measures what that costs (0.32% at ss_cold),
    # so this stack is printed with no margin asked of it.
    gmid.headroom("gate-bus diode", [("unit V_SG", cold["vgs"]), ("feed V_DS", cold_feed["vgs"] - cold_feed_cascode["vgs"]),
                                     ("cascode V_DS", 3 * 8.617e-5 * 253), ("EN switch", 0.01)], margin=-0.1)
    gmid.headroom("cascode bias", [("I_b R_c", UNIT_DROP), ("XMVC V_SG", cold_cascode["vgs"]),
                                   ("XFB V_DS", 0.1), ("EN switch", 0.01)])
    # The twin's units leave saturation in the last tens of mV of the discharge at ss_cold. Keeping
    # them saturated would need the sink steered into a dump while DIS is low, about 38 uA; the
    # clock bench's discharge ratio measures what the triode end costs.
    gmid.headroom("twin at VL", [("twin V_DS", 2 / cold_twin["gm_id"]), ("switches", 0.05)], supply=VL,
                  margin=-0.1)

    supply = i_16 + whole * i_unit + I_CASCODE_BIAS + copy_units * i_unit + DETECTOR_SIMULATED
    print(f"# supply at code 16: {supply * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
