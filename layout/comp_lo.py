"""comp_lo layout: low-Vt PMOS pair in common centroid over its NMOS mirror and gain stage."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import (DIFF, LI1, LICON, LVTN, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM,  # noqa: E402
                 TAP, VIA, rect)

CONTACT = 0.17
GATE_CLEARANCE = 0.065
DIFF_END = 0.06
ENDCAP = 0.15
LI_OVERLAP = 0.08
PAD_POLY = (0.27, 0.33)
PAD_LI = (0.17, 0.37)
ROW = 0.3
VIA_SIZE = 0.15
VIA_END = 0.165
MET2_WIDTH = 0.3
IMPLANT = 0.125
LVTN_MARGIN = 0.2

# input pair, 15 drain groups of two W=0.5 fingers
# The four VL groups sit symmetrically about the middle one, and near it, so that the VL row ends
# beyond Magic's 8 um coupling halo from the RST drop.
PAIR_FINGER = 0.5
PAIR_LENGTH = 0.5
PAIR_GROUPS = 15
VL_GROUPS = (4, 6, 8, 10)

# vertical plan, row centres
VSS_RAIL = 0.3
NMOS_ROWS = (1.5, 1.0)
NMOS_BOTTOM = 2.0
MIRROR_GATES = 3.45
GAIN_GATES = 3.45
INVERTER_GATE = 3.95
NWELL_BOTTOM = 4.2
VL_ROW = 4.6
SAW_ROW = 5.1
PAIR_BOTTOM = 5.55
PAIR_ROWS = {"tail": 6.5, "first": 7.0, "mirror": 7.5}
PB_ROW = 8.0
PMOS_BOTTOM = 8.45
PMOS_ROW = 13.95
VDD_RAIL = 15.0

# met2 drops, one per net
# RST runs down outside the pair. Dropped across it, RST coupled 41 aF into VL (behind the 250 kOhm
# tap) and 88 aF into first, both in phase with RST, and that feedback raised the tt input noise
# from 0.26 to 0.36 mV.
DROPS = {"tail": 4.6, "mirror": 10.0, "first": 13.5, "second": 19.8, "RST": 26.4}


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_stack(width):
    """Centres of the licons in one source or drain column, measured from the diffusion's edge."""
    count = max(1, math.floor((width - 2 * DIFF_END + CONTACT) / (2 * CONTACT)))
    span = (2 * count - 1) * CONTACT
    start = (width - span) / 2 + CONTACT / 2
    return [start + 2 * CONTACT * k for k in range(count)]


def strip(cell, x0, y0, width, lengths):
    """Diffusion with one gate per length and a contacted column on each side of every gate.

    Returns the column centres, the gate centres and the licon centres of a column.
    """
    columns, gates = [x0], []
    x = x0
    for length in lengths:
        gate = x + CONTACT / 2 + GATE_CLEARANCE + length / 2
        gates.append(gate)
        x = gate + length / 2 + GATE_CLEARANCE + CONTACT / 2
        columns.append(x)
    edge = CONTACT / 2 + DIFF_END
    rect(cell, DIFF, x0 - edge, y0, x + edge, y0 + width)
    licons = [y0 + offset for offset in contact_stack(width)]
    for column in columns:
        for y in licons:
            square(cell, LICON, column, y, CONTACT)
    return columns, gates, licons


def column_wire(cell, x, licons, row_y):
    """li from a column's licons to a met1 row, with the mcon under that row."""
    low = min(licons[0] - CONTACT / 2 - LI_OVERLAP, row_y - CONTACT / 2)
    high = max(licons[-1] + CONTACT / 2 + LI_OVERLAP, row_y + CONTACT / 2)
    rect(cell, LI1, x - CONTACT / 2, low, x + CONTACT / 2, high)
    square(cell, MCON, x, row_y, CONTACT)


def gate_wire(cell, x, length, diff_low, diff_high, row_y, mcon=True):
    """Poly from the gate to its contact on a row outside the diffusion, li pad, and mcon."""
    if row_y < diff_low:
        rect(cell, POLY, x - length / 2, row_y - PAD_POLY[1] / 2, x + length / 2, diff_high + ENDCAP)
    else:
        rect(cell, POLY, x - length / 2, diff_low - ENDCAP, x + length / 2, row_y + PAD_POLY[1] / 2)
    if length < PAD_POLY[0]:
        rect(cell, POLY, x - PAD_POLY[0] / 2, row_y - PAD_POLY[1] / 2,
             x + PAD_POLY[0] / 2, row_y + PAD_POLY[1] / 2)
    square(cell, LICON, x, row_y, CONTACT)
    rect(cell, LI1, x - PAD_LI[0] / 2, row_y - PAD_LI[1] / 2, x + PAD_LI[0] / 2, row_y + PAD_LI[1] / 2)
    if mcon:
        square(cell, MCON, x, row_y, CONTACT)


def row(cell, x0, x1, y):
    rect(cell, MET1, x0, y - ROW / 2, x1, y + ROW / 2)


def drop(cell, net, rows):
    """met2 line of a net at its own x, with a via onto each of its met1 rows."""
    x = DROPS[net]
    for y in rows:
        square(cell, VIA, x, y, VIA_SIZE)
    rect(cell, MET2, x - MET2_WIDTH / 2, min(rows) - VIA_END - 0.015,
         x + MET2_WIDTH / 2, max(rows) + VIA_END + 0.015)


def tap_strip(cell, x0, x1, y, avoid):
    """Tap diffusion under a rail, contacted every micron away from the columns that land there."""
    rect(cell, TAP, x0, y - 0.2, x1, y + 0.2)
    rect(cell, LI1, x0 + 0.1, y - CONTACT / 2, x1 - 0.1, y + CONTACT / 2)
    x = x0 + 0.3
    while x < x1 - 0.3:
        if all(abs(x - other) > 0.45 for other in avoid):
            square(cell, LICON, x, y, CONTACT)
            square(cell, MCON, x, y, CONTACT)
        x += 1.0


def pair(cell):
    """XM2 (VL) and XM3 (SAW) interdigitated, with a shorted dummy at each end."""
    lengths = [PAIR_LENGTH] * (2 * PAIR_GROUPS + 2)
    columns, gates, licons = strip(cell, 0.0, PAIR_BOTTOM, PAIR_FINGER, lengths)
    top = PAIR_BOTTOM + PAIR_FINGER
    drains = {"first": [], "mirror": []}
    for group in range(PAIR_GROUPS):
        net = "mirror" if group in VL_GROUPS else "first"
        drains[net].append(columns[2 * group + 2])
        row_y = VL_ROW if net == "mirror" else SAW_ROW
        for gate in gates[2 * group + 1:2 * group + 3]:
            gate_wire(cell, gate, PAIR_LENGTH, PAIR_BOTTOM, top, row_y)
    sources = [columns[0]] + columns[1::2] + [columns[-1]]
    for x in sources:
        column_wire(cell, x, licons, PAIR_ROWS["tail"])
    for net, xs in drains.items():
        for x in xs:
            column_wire(cell, x, licons, PAIR_ROWS[net])

    # Each dummy's gate joins the outer column through li, so all three of its terminals sit on tail.
    for gate, outer in ((gates[0], columns[0]), (gates[-1], columns[-1])):
        gate_wire(cell, gate, PAIR_LENGTH, PAIR_BOTTOM, top, SAW_ROW, mcon=False)
        rect(cell, LI1, min(gate, outer) - CONTACT / 2, SAW_ROW - PAD_LI[1] / 2,
             max(gate, outer) + CONTACT / 2, licons[0])

    vl_gates = [gates[2 * g + k] for g in VL_GROUPS for k in (1, 2)]
    row(cell, min(vl_gates) - 0.2, max(vl_gates) + 0.2, VL_ROW)
    row(cell, gates[1] - 0.2, gates[-2] + 0.2, SAW_ROW)
    row(cell, columns[0] - 0.15, columns[-1] + 0.15, PAIR_ROWS["tail"])
    for net, xs in drains.items():
        row(cell, min(xs) - 0.15, max(xs) + 0.15, PAIR_ROWS[net])

    npc_low, npc_high = VL_ROW - 0.185, SAW_ROW + 0.185
    rect(cell, NPC, gates[0] - 0.185, npc_low, gates[-1] + 0.185, npc_high)
    left, right = columns[0] - 0.145, columns[-1] + 0.145
    rect(cell, LVTN, left - LVTN_MARGIN, PAIR_BOTTOM - LVTN_MARGIN, right + LVTN_MARGIN, top + LVTN_MARGIN)
    rect(cell, PSDM, left - IMPLANT, PAIR_BOTTOM - IMPLANT, right + IMPLANT, top + IMPLANT)
    return right


def pmos_row(cell):
    """Tail XM1 and gain-stage load XM7 on PB (L = 2), and the output PMOS XM9."""
    vdd = []
    tail_columns, tail_gates, tail_licons = strip(cell, 0.0, PMOS_BOTTOM, 5.0, [2.0] * 4)
    load_columns, load_gates, load_licons = strip(cell, 10.0, PMOS_BOTTOM, 4.0, [2.0] * 4)
    for columns, licons, drain in ((tail_columns, tail_licons, "tail"), (load_columns, load_licons, "second")):
        for k, x in enumerate(columns):
            if k % 2:
                column_wire(cell, x, licons, PMOS_ROW)
            else:
                column_wire(cell, x, licons, VDD_RAIL)
                vdd.append(x)
    for gate in tail_gates:
        gate_wire(cell, gate, 2.0, PMOS_BOTTOM, PMOS_BOTTOM + 5.0, PB_ROW)
    for gate in load_gates:
        gate_wire(cell, gate, 2.0, PMOS_BOTTOM, PMOS_BOTTOM + 4.0, PB_ROW)

    output_columns, output_gates, output_licons = strip(cell, 21.0, PMOS_BOTTOM, 2.0, [0.15])
    column_wire(cell, output_columns[0], output_licons, VDD_RAIL)
    vdd.append(output_columns[0])
    column_wire(cell, output_columns[1], output_licons, PMOS_ROW)
    gate_wire(cell, output_gates[0], 0.15, PMOS_BOTTOM, PMOS_BOTTOM + 2.0, PB_ROW)

    row(cell, tail_gates[0] - 0.2, load_gates[-1] + 0.2, PB_ROW)
    row(cell, DROPS["second"] - VIA_END, output_gates[0] + 0.175, PB_ROW)
    row(cell, tail_columns[0] - 0.1, tail_columns[-1] + 0.1, PMOS_ROW)
    row(cell, load_columns[1] - 0.15, DROPS["second"] + VIA_END, PMOS_ROW)
    row(cell, output_columns[1] - 0.15, DROPS["RST"] + VIA_END, PMOS_ROW)

    rect(cell, NPC, tail_gates[0] - 0.185, PB_ROW - 0.185, output_gates[0] + 0.185, PB_ROW + 0.185)
    left, right = tail_columns[0] - 0.145, load_columns[-1] + 0.145
    rect(cell, LVTN, left - LVTN_MARGIN, PMOS_BOTTOM - LVTN_MARGIN, right + LVTN_MARGIN,
         PMOS_BOTTOM + 5.0 + LVTN_MARGIN)
    rect(cell, PSDM, left - IMPLANT, PMOS_BOTTOM - IMPLANT, output_columns[-1] + 0.145 + IMPLANT,
         PMOS_BOTTOM + 5.0 + IMPLANT)
    return vdd


def nmos_row(cell):
    """Mirror XM4/XM5 as ABBA with mirror-tied dummies, gain stage XM6 and output NMOS XM8."""
    vss = []
    mirror_columns, mirror_gates, mirror_licons = strip(cell, 8.0, NMOS_BOTTOM, 1.0, [0.5] * 6)
    nets = ["mirror", "mirror", "VSS", "first", "VSS", "mirror", "mirror"]
    first_row, mirror_row = NMOS_ROWS[1], NMOS_ROWS[0]
    for x, net in zip(mirror_columns, nets):
        if net == "VSS":
            column_wire(cell, x, mirror_licons, VSS_RAIL)
            vss.append(x)
        else:
            column_wire(cell, x, mirror_licons, mirror_row if net == "mirror" else first_row)
    for gate in mirror_gates:
        gate_wire(cell, gate, 0.5, NMOS_BOTTOM, NMOS_BOTTOM + 1.0, MIRROR_GATES)

    # XM6's four fingers, then XM8 on the last VSS column
    gain_columns, gain_gates, gain_licons = strip(cell, 15.0, NMOS_BOTTOM, 1.0, [0.5] * 4 + [0.15])
    for x in gain_columns[0:5:2]:
        column_wire(cell, x, gain_licons, VSS_RAIL)
        vss.append(x)
    for x in gain_columns[1:5:2]:
        column_wire(cell, x, gain_licons, NMOS_ROWS[0])
    column_wire(cell, gain_columns[5], gain_licons, NMOS_ROWS[1])
    for gate in gain_gates[:4]:
        gate_wire(cell, gate, 0.5, NMOS_BOTTOM, NMOS_BOTTOM + 1.0, GAIN_GATES)
    gate_wire(cell, gain_gates[4], 0.15, NMOS_BOTTOM, NMOS_BOTTOM + 1.0, INVERTER_GATE)

    row(cell, mirror_columns[0] - 0.15, mirror_columns[-1] + 0.15, mirror_row)
    row(cell, mirror_columns[3] - 0.15, DROPS["first"] + VIA_END, first_row)
    row(cell, mirror_gates[0] - 0.2, mirror_gates[-1] + 0.2, MIRROR_GATES)
    row(cell, gain_columns[1] - 0.15, DROPS["second"] + VIA_END, NMOS_ROWS[0])
    row(cell, gain_columns[5] - 0.15, DROPS["RST"] + VIA_END, NMOS_ROWS[1])
    row(cell, DROPS["first"] - VIA_END, gain_gates[3] + 0.15, GAIN_GATES)
    row(cell, gain_gates[4] - 0.15, DROPS["second"] + VIA_END, INVERTER_GATE)

    rect(cell, NPC, mirror_gates[0] - 0.185, MIRROR_GATES - 0.185, mirror_gates[-1] + 0.185,
         MIRROR_GATES + 0.185)
    rect(cell, NPC, gain_gates[0] - 0.185, GAIN_GATES - 0.185, gain_gates[4] + 0.185, INVERTER_GATE + 0.185)
    rect(cell, NSDM, mirror_columns[0] - 0.145 - IMPLANT, NMOS_BOTTOM - IMPLANT,
         gain_columns[-1] + 0.145 + IMPLANT, NMOS_BOTTOM + 1.0 + IMPLANT)
    return vss


def comp_lo():
    cell = gdstk.Cell("comp_lo")
    right = pair(cell)
    vdd = pmos_row(cell)
    vss = nmos_row(cell)

    # rails and taps
    left, right = -0.3, right + 0.255
    tap_strip(cell, left, right, VDD_RAIL, vdd)
    tap_strip(cell, left, right, VSS_RAIL, vss)
    rect(cell, NSDM, left - IMPLANT, VDD_RAIL - 0.2 - IMPLANT, right + IMPLANT, VDD_RAIL + 0.2 + IMPLANT)
    rect(cell, PSDM, left - IMPLANT, VSS_RAIL - 0.2 - IMPLANT, right + IMPLANT, VSS_RAIL + 0.2 + IMPLANT)
    rect(cell, NWELL, left - 0.2, NWELL_BOTTOM, right + 0.2, VDD_RAIL + 0.4)
    rect(cell, MET1, left, VDD_RAIL - 0.3, right, VDD_RAIL + 0.3)
    rect(cell, MET1, left, VSS_RAIL - 0.3, right, VSS_RAIL + 0.3)

    # vertical nets
    drop(cell, "tail", [PAIR_ROWS["tail"], PMOS_ROW])
    drop(cell, "mirror", [NMOS_ROWS[0], MIRROR_GATES, PAIR_ROWS["mirror"]])
    drop(cell, "first", [NMOS_ROWS[1], GAIN_GATES, PAIR_ROWS["first"]])
    drop(cell, "second", [NMOS_ROWS[0], INVERTER_GATE, PB_ROW, PMOS_ROW])
    drop(cell, "RST", [NMOS_ROWS[1], PMOS_ROW])

    # ports
    kit.label(cell, MET1, "VDD", 12.0, VDD_RAIL)
    kit.label(cell, MET1, "VSS", 12.0, VSS_RAIL)
    kit.label(cell, MET1, "SAW", 12.0, SAW_ROW)
    kit.label(cell, MET1, "VL", 12.0, VL_ROW)
    kit.label(cell, MET1, "PB", 6.0, PB_ROW)
    kit.label(cell, MET1, "RST", 20.5, NMOS_ROWS[1])
    return cell


if __name__ == "__main__":
    kit.main(comp_lo)
