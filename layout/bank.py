"""DIGHOP capacitor bank: MIM array in common centroid above a row of switch and driver slices."""

import gdstk

import kit
from kit import (CAPM, DIFF, LI1, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL,
                 POLY, PSDM, TAP, VIA, VIA2, VIA3, label, rect)

UNITS = 7
BASE_SIDE = 19.14
UNIT_SIDE = [5.89, 6.2, 6.53, 6.89, 7.28, 7.72, 8.2]
DUMMY_SIDE = 7.0

# array, x from the met3 plate's left edge and y from its bottom edge
PLATE_MARGIN = 0.6
RING_WIDTH = 2.0
CHANNEL = 3.8
CELL = 8.2
GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# slices, y from the VSS rail's bottom edge
SLICE_PITCH = 9.4
SWITCH_X = 4.65
N_BOTTOM = 0.8
P_BOTTOM = 4.5
VLH_Y, DIS_Y, T_Y, ON_Y, OFF_Y = 2.1, 2.6, 3.1, 3.6, 4.1
UNIT_LINE_Y = 5.0
SAW_Y = 6.0
VSS_LI = (0.08, 0.42)
VDD_LI = (6.835, 7.175)

# Unit 0's track lies next to SAW's and a track clear of unit 1's, which keeps its coupling to
# units that are off small (see its place in the array)
UNIT_TRACK_Y = [6.7] + [8.1 + 0.7 * k for k in range(UNITS - 1)]

# the plate sits this high above the slices, so that every met3 track is 1.35 um from a capm
ARRAY_Y = 13.2


# contacts and vias

def via1(cell, x, y):
    rect(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(cell, x, y):
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def centred(low, high, size, pitch, margin):
    """Centres of as many cuts as fit between low and high, kept margin from each end."""
    count = int((high - low - 2 * margin - size) // pitch) + 1
    if count < 1:
        raise ValueError(f"no cut fits in {high - low:.3f} um")
    span = size + (count - 1) * pitch
    start = (low + high) / 2 - span / 2 + size / 2
    return [start + i * pitch for i in range(count)]


def contacts(cell, x, y0, y1, metal=True):
    """Contact column on diffusion from y0 to y1, with li and met1; returns li's and met1's extent."""
    cuts = centred(y0, y1, 0.17, 0.34, 0.06)
    for y in cuts:
        rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    li_low, li_high = cuts[0] - 0.17, cuts[-1] + 0.17
    rect(cell, LI1, x - 0.085, li_low, x + 0.085, li_high)
    if not metal:
        return li_low, li_high, None, None
    mcons = centred(li_low, li_high, 0.17, 0.36, 0.0)
    for y in mcons:
        rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    met1_low, met1_high = mcons[0] - 0.145, mcons[-1] + 0.145
    rect(cell, MET1, x - 0.13, met1_low, x + 0.13, met1_high)
    return li_low, li_high, met1_low, met1_high


def gate_contact(cell, x, y):
    """Poly contact up to a via1 on a met2 track at y."""
    rect(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, LI1, x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    via1(cell, x, y)


def track(cell, x0, x1, y):
    """Horizontal met2 track for via1 landings."""
    rect(cell, MET2, x0, y - 0.13, x1, y + 0.13)


# one unit's drivers and switches

def logic(cell, x0, unit):
    gates = [x0 + 0.975, x0 + 2.025, x0 + 3.075]
    columns = [x0 + 0.45, x0 + 1.5, x0 + 2.55, x0 + 3.6]

    # diffusion, NMOS W = 0.42 and PMOS W = 1 with the inverter's 0.84
    rect(cell, DIFF, x0, N_BOTTOM, x0 + 4.05, N_BOTTOM + 0.42)
    rect(cell, DIFF, x0, P_BOTTOM, x0 + 1.65, P_BOTTOM + 0.84)
    rect(cell, DIFF, x0 + 1.65, P_BOTTOM, x0 + 4.05, P_BOTTOM + 1.0)
    for x in gates:
        rect(cell, POLY, x - 0.075, N_BOTTOM - 0.13, x + 0.075, P_BOTTOM + 1.13)

    # source and drain columns
    n_on = contacts(cell, columns[0], N_BOTTOM, N_BOTTOM + 0.42)
    p_on = contacts(cell, columns[0], P_BOTTOM, P_BOTTOM + 0.84)
    rect(cell, MET1, columns[0] - 0.13, n_on[2], columns[0] + 0.13, p_on[3])
    via1(cell, columns[0], ON_Y)

    n_ground = contacts(cell, columns[1], N_BOTTOM, N_BOTTOM + 0.42, metal=False)
    rect(cell, LI1, columns[1] - 0.085, VSS_LI[0], columns[1] + 0.085, n_ground[1])
    p_supply = contacts(cell, columns[1], P_BOTTOM, P_BOTTOM + 0.84, metal=False)
    rect(cell, LI1, columns[1] - 0.085, p_supply[0], columns[1] + 0.085, VDD_LI[1])

    n_off = contacts(cell, columns[2], N_BOTTOM, N_BOTTOM + 0.42)
    rect(cell, MET1, columns[2] - 0.13, n_off[2], columns[2] + 0.13, OFF_Y + 0.16)
    via1(cell, columns[2], OFF_Y)

    n_ground = contacts(cell, columns[3], N_BOTTOM, N_BOTTOM + 0.42, metal=False)
    rect(cell, LI1, columns[3] - 0.085, VSS_LI[0], columns[3] + 0.085, n_ground[1])
    p_off = contacts(cell, columns[3], P_BOTTOM, P_BOTTOM + 1.0)
    rect(cell, MET1, columns[3] - 0.13, OFF_Y - 0.16, columns[3] + 0.13, p_off[3])
    via1(cell, columns[3], OFF_Y)

    # gates: inverter on off, NOR2 on T and DIS
    gate_contact(cell, gates[0], OFF_Y)
    gate_contact(cell, gates[1], T_Y)
    gate_contact(cell, gates[2], DIS_Y)
    track(cell, gates[1] - 0.6, gates[1] + 0.6, T_Y)
    label(cell, MET2, f"T{unit}", gates[1] - 0.4, T_Y)

    track(cell, columns[0] - 0.16, x0 + SWITCH_X + 0.775 + 0.16, ON_Y)
    track(cell, gates[0] - 0.16, x0 + SWITCH_X + 3.625 + 0.16, OFF_Y)


def switch(cell, x0, unit):
    columns = [x0 + 0.3, x0 + 1.25, x0 + 2.2, x0 + 3.15, x0 + 4.1]
    p_gates = [x0 + 0.775, x0 + 1.725, x0 + 2.675, x0 + 3.625]

    # PMOS of the transmission gate, four fingers of W = 2 and L = 0.35
    rect(cell, DIFF, x0, P_BOTTOM, x0 + 4.4, P_BOTTOM + 2.0)
    for x in p_gates:
        rect(cell, POLY, x - 0.175, 4.15, x + 0.175, P_BOTTOM + 2.13)
    rect(cell, POLY, p_gates[0] - 0.175, 4.15, p_gates[-1] + 0.175, 4.37)
    # low-Vt mark 0.18 past the gates above and below (lvtn.4b) and 0.25 short of the next
    # slice's PMOS diffusion (lvtn.3b)
    rect(cell, LVTN, x0 - 0.13, P_BOTTOM - 0.18, x0 + 4.5, P_BOTTOM + 2.18)
    strips = [contacts(cell, x, P_BOTTOM, P_BOTTOM + 2.0) for x in columns]

    # NMOS of the transmission gate (low Vt) and the hold switch
    rect(cell, DIFF, x0, N_BOTTOM, x0 + 1.55, N_BOTTOM + 1.0)
    rect(cell, POLY, x0 + 0.7, N_BOTTOM - 0.13, x0 + 0.85, ON_Y)
    # low-Vt mark 0.18 past the gate above and below (lvtn.4b)
    rect(cell, LVTN, x0 - 0.13, N_BOTTOM - 0.18, x0 + 1.68, N_BOTTOM + 1.18)
    rect(cell, DIFF, x0 + 2.85, N_BOTTOM, x0 + 4.4, N_BOTTOM + 1.0)
    rect(cell, POLY, x0 + 3.55, N_BOTTOM - 0.13, x0 + 3.7, 3.9)
    rect(cell, POLY, x0 + 3.45, 3.9, x0 + 3.8, 4.15)

    # unit and SAW columns run from the NMOS up into the PMOS
    for index in (0, 1, 4):
        low = contacts(cell, columns[index], N_BOTTOM, N_BOTTOM + 1.0)
        rect(cell, MET1, columns[index] - 0.13, low[2], columns[index] + 0.13, strips[index][3])
    hold = contacts(cell, columns[3], N_BOTTOM, N_BOTTOM + 1.0)
    rect(cell, MET1, columns[3] - 0.13, hold[2], columns[3] + 0.13, VLH_Y + 0.16)
    via1(cell, columns[3], VLH_Y)

    gate_contact(cell, x0 + 0.775, ON_Y)
    gate_contact(cell, p_gates[-1], OFF_Y)

    # unit and SAW lines over the PMOS
    for index in (0, 2, 4):
        via1(cell, columns[index], UNIT_LINE_Y)
    track(cell, columns[0] - 0.16, columns[4] + 0.16, UNIT_LINE_Y)
    for index in (1, 3):
        via1(cell, columns[index], SAW_Y)
    rect(cell, MET2, columns[1] - 0.16, SAW_Y - 0.15, columns[3] + 0.16, SAW_Y + 0.15)
    via2(cell, columns[2], SAW_Y)

    # up to the unit's met3 track
    top = UNIT_TRACK_Y[unit]
    rect(cell, MET2, columns[4] - 0.15, UNIT_LINE_Y - 0.13, columns[4] + 0.15, top + 0.185)
    via2(cell, columns[4], top)
    return columns[2], columns[4]


def rails(cell, x0, x1):
    """Substrate and well taps with the VSS and VDD rails, from x0 to x1."""
    rect(cell, TAP, x0, 0.045, x1, 0.455)
    rect(cell, PSDM, x0 - 0.2, -0.08, x1 + 0.2, 0.675)
    rect(cell, LI1, x0, VSS_LI[0], x1, VSS_LI[1])
    rect(cell, TAP, x0, 6.8, x1, 7.21)
    rect(cell, NSDM, x0 - 0.2, 6.65, x1 + 0.2, 7.335)
    rect(cell, LI1, x0, VDD_LI[0], x1, VDD_LI[1])
    for x in centred(x0, x1, 0.17, 0.5, 0.12):
        for y in (0.25, 7.005):
            rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, MET1, x0, 6.75, x1, 7.25)

    rect(cell, NSDM, x0 - 0.2, 0.675, x1 + 0.2, N_BOTTOM + 1.125)
    rect(cell, PSDM, x0 - 0.2, P_BOTTOM - 0.125, x1 + 0.2, 6.65)
    rect(cell, NWELL, x0 - 0.3, 4.2, x1 + 0.3, 7.45)


# capacitors

def mim(cell, x0, y0, side_x, side_y):
    """MIM on the shared met3 plate; the top plate is met4 through a full via3 array."""
    x1, y1 = x0 + side_x, y0 + side_y
    rect(cell, CAPM, x0, y0, x1, y1)
    for x in centred(x0, x1, 0.2, 0.4, 0.16):
        for y in centred(y0, y1, 0.2, 0.4, 0.16):
            via3(cell, x, y)
    rect(cell, MET4, x0 + 0.075, y0 + 0.075, x1 - 0.075, y1 - 0.075)
    return x0 + 0.075, y0 + 0.075, x1 - 0.075, y1 - 0.075


def dummy(cell, x0, y0, side_x, side_y, side):
    """Dummy MIM whose top plate is tied to the plate beside it, so LVS drops it."""
    plate = mim(cell, x0, y0, side_x, side_y)
    x1, y1 = x0 + side_x, y0 + side_y
    if side in ("left", "right"):
        x = x0 - 0.4 if side == "left" else x1 + 0.4
        for y in centred(y0, y1, 0.2, 10.0, 0.5):
            via3(cell, x, y)
            rect(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
            rect(cell, MET4, min(x, plate[0]), y - 0.165, max(x, plate[2]), y + 0.165)
    else:
        y = y0 - 0.4 if side == "bottom" else y1 + 0.4
        for x in centred(x0, x1, 0.2, 10.0, 0.5):
            via3(cell, x, y)
            rect(cell, MET4, x - 0.165, min(y, plate[1]) - 0.165, x + 0.165, max(y, plate[3]) + 0.165)


def array(cell, y_offset):
    """MIM array on one met3 plate; returns each unit's channel tracks as (unit, x, top y),
    the array's middle, width and height."""
    ring = PLATE_MARGIN
    outer = ring + RING_WIDTH + CHANNEL
    inner = outer + CELL + CHANNEL
    base = inner + CELL + GAP
    width = 2 * (base + BASE_SIDE) + GAP
    core_bottom = PLATE_MARGIN + RING_WIDTH + GAP
    core_top = core_bottom + 2 * BASE_SIDE + GAP
    height = core_top + GAP + RING_WIDTH + PLATE_MARGIN
    middle = width / 2
    y = y_offset

    # base quarters, joined at the centre
    for x0 in (base, width - base - BASE_SIDE):
        for y0 in (core_bottom, core_top - BASE_SIDE):
            mim(cell, x0, y + y0, BASE_SIDE, BASE_SIDE)
    # met4 joins between plates are kept over 3 um wide, because narrower ones leave halo
    # slivers that Magic flags (met4.5a)
    rect(cell, MET4, middle - 2.2, y + core_bottom + BASE_SIDE - 1.7, middle + 2.2,
         y + core_top - BASE_SIDE + 1.7)

    # units in halves: each left slot mirrors through the centre to its right slot
    rows = [core_bottom + (core_top - core_bottom) * (2 * r + 1) / 8 for r in range(4)]
    rows = [round(value, 2) for value in rows]
    columns = {"outer": outer + CELL / 2, "inner": inner + CELL / 2}
    # Unit 0 takes the outer top row and its mirror, so that its two channel tracks have an
    # empty track beside them. Coupling from unit 0 to units that are off adds to the step
    # between codes 6 and 7, the smallest one.
    slots = {("inner", 0): 6, ("inner", 1): 5, ("inner", 2): 4, ("inner", 3): 3,
             ("outer", 0): 2, ("outer", 1): 1, ("outer", 2): None, ("outer", 3): 0}
    drops = []
    for (column, row), unit in slots.items():
        for mirrored in (False, True):
            centre_x = columns[column]
            centre_y = rows[row] if not mirrored else rows[3 - row]
            channel_edge = (outer if column == "outer" else inner) - 0.4 - TRACK_WIDTH / 2
            if mirrored:
                centre_x = width - centre_x
            side = DUMMY_SIDE if unit is None else UNIT_SIDE[unit]
            x0 = round(centre_x - side / 2, 3)
            y0 = round(centre_y - side / 2, 3)
            if unit is None:
                dummy(cell, x0, y + y0, side, side, "top")
                continue
            plate = mim(cell, x0, y + y0, side, side)

            # the top row's track lies farthest out, so no stub crosses a track
            position = row if not mirrored else 3 - row
            track_x = channel_edge + 0.075 - position * TRACK_PITCH
            if mirrored:
                track_x = width - track_x
            stub_y = y + centre_y
            if not mirrored:
                rect(cell, MET4, track_x - TRACK_WIDTH / 2, stub_y - 0.5, plate[0], stub_y + 0.5)
            else:
                rect(cell, MET4, plate[2], stub_y - 0.5, track_x + TRACK_WIDTH / 2, stub_y + 0.5)
            drops.append((unit, track_x, stub_y + 0.5))

    # dummy ring, with gaps for the channels and SAW
    dummy(cell, ring, y + height - PLATE_MARGIN - RING_WIDTH, width - 2 * ring, RING_WIDTH, "top")
    side_height = core_top - ring
    dummy(cell, ring, y + ring, RING_WIDTH, side_height, "left")
    dummy(cell, width - ring - RING_WIDTH, y + ring, RING_WIDTH, side_height, "right")
    saw_gap = 2.5
    pieces = [(outer, outer + CELL), (inner, middle - saw_gap)]
    for x0, x1 in pieces:
        dummy(cell, x0, y + ring, x1 - x0, RING_WIDTH, "bottom")
        dummy(cell, width - x1, y + ring, x1 - x0, RING_WIDTH, "bottom")
    # The plate is slotted under the channels. Over met3 a channel track picked up about
    # 0.1 fF/um more, which lands on the smaller units' steps.
    openings = [(outer - 3.3, outer - 0.3), (inner - 3.5, inner - 0.3)]
    openings += [(width - x1, width - x0) for x0, x1 in openings]
    openings.sort()
    edges = [0.0] + [value for pair in openings for value in pair] + [width]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        rect(cell, MET3, x0, y, x1, y + height)
    for x0, x1 in openings:
        top = max(top for _, x, top in drops if x0 < x < x1) - 1.3
        rect(cell, MET3, x0, top, x1, y + height)
    return drops, middle, width, height


def bank():
    cell = gdstk.Cell("bank")
    drops, middle, width, height = array(cell, ARRAY_Y)

    # slices, centred under the array
    row_width = (UNITS - 1) * SLICE_PITCH + SWITCH_X + 4.4
    origin = round((width - row_width) / 2, 2)
    saw_vias, unit_vias = [], {}
    for unit in range(UNITS):
        x0 = origin + unit * SLICE_PITCH
        logic(cell, x0, unit)
        saw_x, unit_x = switch(cell, x0 + SWITCH_X, unit)
        saw_vias.append(saw_x)
        unit_vias[unit] = unit_x
    rails(cell, origin, origin + row_width)

    # global tracks
    track(cell, origin, origin + row_width, DIS_Y)
    track(cell, origin, origin + row_width, VLH_Y)
    label(cell, MET2, "DIS", origin + 0.3, DIS_Y)
    label(cell, MET2, "VLH", origin + 0.3, VLH_Y)

    # unit tracks: each unit's two halves come down their channels and meet its slice
    for unit in range(UNITS):
        y = UNIT_TRACK_Y[unit]
        ends = [x for owner, x, _ in drops if owner == unit] + [unit_vias[unit]]
        rect(cell, MET3, min(ends) - 0.2, y - 0.17, max(ends) + 0.2, y + 0.17)
        for owner, x, top in drops:
            if owner == unit:
                via3(cell, x, y)
                rect(cell, MET4, x - TRACK_WIDTH / 2, y - 0.165, x + TRACK_WIDTH / 2, top)

    # SAW: one met4 strap from the base down to a met3 track over the slices
    strap_top = ARRAY_Y + PLATE_MARGIN + RING_WIDTH + GAP + 1.0
    rect(cell, MET4, middle - 1.6, ARRAY_Y - 0.5, middle + 1.6, strap_top)
    rect(cell, MET4, middle - 0.5, SAW_Y - 0.3, middle + 0.5, ARRAY_Y)
    for dx in (-0.2, 0.2):
        via3(cell, middle + dx, SAW_Y)
    rect(cell, MET3, min(saw_vias) - 0.2, SAW_Y - 0.17, max(saw_vias) + 0.2, SAW_Y + 0.17)
    label(cell, MET3, "SAW", middle, SAW_Y)

    # plate to VSS at both ends
    rect(cell, MET1, 0, 0, width, 0.5)
    for x0 in (0.0, width - 1.2):
        rect(cell, MET3, x0, 0, x0 + 1.2, ARRAY_Y + 1.0)
        rect(cell, MET2, x0 + 0.1, 0.0, x0 + 1.1, 0.5)
        for x in (x0 + 0.4, x0 + 0.8):
            via2(cell, x, 0.25)
            via1(cell, x, 0.25)
    label(cell, MET1, "VSS", origin + 0.5, 0.25)
    label(cell, MET1, "VDD", origin + 0.5, 7.0)
    return cell


if __name__ == "__main__":
    kit.main(bank)
