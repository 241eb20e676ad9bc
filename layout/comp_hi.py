"""comp_hi layout: tail and sink row, interdigitated NMOS input pair, PMOS mirror and gain stage."""

import gdstk

import kit

CUT = 0.17
CUT_PITCH = 0.34
STRIPE = 0.36
BAR = 0.33
TRACK = 0.30
ENDCAP = 0.13
IMPLANT = 0.125

# rows and tracks, bottom to top
VSS_Y = 0.35
SINK_Y = 1.0
NB_BAR_Y = 6.2
SET_LOW_Y = 7.05
TAIL_Y = 7.65
VH_BAR_Y = 8.05
PAIR_Y = 8.75
SAW_BAR_Y = 10.1
FIRST_PAIR_Y = 10.9
MIRROR_PAIR_Y = 11.5
FIRST_Y = 12.15
MIRROR_Y = 12.75
SET_Y = 13.35
LOAD_BAR_Y = 13.8
LOAD_Y = 14.47
DUMMY_PAD_Y = 15.2
VDD_Y = 16.05
NWELL_Y = 13.7
TOP = 16.4

WIDTH = 18.2
LOAD_X = 1.2

# nets of each row's diffusion stripes, left to right, and of its gates
SINK_STRIPES = ["VSS", "tail", "VSS", "SET", "VSS"]
PAIR_STRIPES = ["tail", "tail", "mirror", "tail", "first", "tail", "first", "tail", "mirror", "tail", "tail"]
PAIR_GATES = ["dummy", "VH", "VH", "SAW", "SAW", "SAW", "SAW", "VH", "VH", "dummy"]
LOAD_STRIPES = (["VDD", "VDD", "mirror", "VDD", "first", "VDD", "first", "VDD", "mirror"]
                + ["VDD", "SET"] * 4 + ["VDD", "VDD"])


def span(length, gates):
    return gates * length + (gates + 1) * STRIPE


class Row:
    """Fingers of one length on one diffusion, every stripe the same width."""

    def __init__(self, x0, y0, width, length, gates):
        self.x0, self.y0, self.width, self.length, self.gates = x0, y0, width, length, gates
        self.y1 = y0 + width
        self.x1 = x0 + span(length, gates)

    def stripe(self, j):
        return self.x0 + j * (self.length + STRIPE) + STRIPE / 2

    def gate(self, k):
        left = self.x0 + STRIPE + k * (self.length + STRIPE)
        return left, left + self.length

    def centre(self, k):
        return sum(self.gate(k)) / 2


def cut(cell, layer, x, y):
    kit.rect(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def strip(cell, x, y0, y1):
    kit.rect(cell, kit.LI1, x - CUT / 2, y0, x + CUT / 2, y1)


def bus(cell, layer, x0, x1, y):
    kit.rect(cell, layer, x0, y - TRACK / 2, x1, y + TRACK / 2)


def via(cell, x, y):
    kit.rect(cell, kit.VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def drop(cell, x, y_from, y_to):
    """li1 from a diffusion stripe or poly contact to a met1 track, with its mcon."""
    strip(cell, x, min(y_from, y_to - CUT / 2), max(y_from, y_to + CUT / 2))
    cut(cell, kit.MCON, x, y_to)


def poly_contact(cell, x, y_bottom):
    """licon on a bar or gate pad of height BAR, with npc and an li1 pad."""
    y = y_bottom + BAR / 2
    cut(cell, kit.LICON, x, y)
    kit.rect(cell, kit.NPC, x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    strip(cell, x, y_bottom, y_bottom + BAR)
    return y


def port_pad(cell, x, y, name):
    cut(cell, kit.MCON, x, y)
    kit.rect(cell, kit.MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    kit.label(cell, kit.MET1, name, x, y)


def diffusion(cell, row, implant):
    kit.rect(cell, kit.DIFF, row.x0, row.y0, row.x1, row.y1)
    kit.rect(cell, implant, row.x0 - IMPLANT, row.y0 - IMPLANT, row.x1 + IMPLANT, row.y1 + IMPLANT)
    count = int((row.width - 0.08 - CUT) / CUT_PITCH + 1e-6) + 1
    first = row.y0 + (row.width - (count - 1) * CUT_PITCH) / 2
    for j in range(row.gates + 1):
        for n in range(count):
            cut(cell, kit.LICON, row.stripe(j), first + n * CUT_PITCH)


def stripe_up(cell, row, j, y):
    drop(cell, row.stripe(j), row.y0 - 0.05, y)


def stripe_down(cell, row, j, y):
    drop(cell, row.stripe(j), row.y1 + 0.05, y)


def gate(cell, row, k, y0, y1):
    left, right = row.gate(k)
    kit.rect(cell, kit.POLY, left, y0, right, y1)


def rail(cell, y, tap_implant, name):
    tap_bottom, tap_top = y - 0.15, y + 0.15
    kit.rect(cell, kit.TAP, 0.3, tap_bottom, WIDTH - 0.3, tap_top)
    kit.rect(cell, tap_implant, 0.3 - IMPLANT, tap_bottom - IMPLANT, WIDTH - 0.3 + IMPLANT, tap_top + IMPLANT)
    x = 0.5
    while x + CUT <= WIDTH - 0.5 + 1e-6:
        cut(cell, kit.LICON, x + CUT / 2, y)
        x += 0.5
    kit.rect(cell, kit.LI1, 0.3, y - 0.17, WIDTH - 0.3, y + 0.17)
    x = 0.6
    while x <= WIDTH - 0.6 + 1e-6:
        cut(cell, kit.MCON, x, y)
        x += 0.8
    kit.rect(cell, kit.MET1, 0, y - 0.21, WIDTH, y + 0.21)
    kit.label(cell, kit.MET1, name, 0.3, y)


def draw():
    cell = gdstk.Cell("comp_hi")
    load = Row(LOAD_X, LOAD_Y, 0.5, 0.5, 18)
    middle = (load.x0 + load.x1) / 2
    pair = Row(middle - span(1.0, 10) / 2, PAIR_Y, 1.0, 1.0, 10)
    sink = Row(middle - span(2.0, 4) / 2, SINK_Y, 5.0, 2.0, 4)
    set_x = load.x1 + 0.6

    # supplies and substrate
    rail(cell, VSS_Y, kit.PSDM, "VSS")
    rail(cell, VDD_Y, kit.NSDM, "VDD")
    kit.rect(cell, kit.NWELL, 0.12, NWELL_Y, WIDTH - 0.12, TOP)

    # tail XM1 and sink XM7, two fingers each
    diffusion(cell, sink, kit.NSDM)
    for k in range(4):
        gate(cell, sink, k, sink.y0 - ENDCAP, NB_BAR_Y + BAR)
    nb_x = sink.x0 - 0.5
    kit.rect(cell, kit.POLY, nb_x - 0.215, NB_BAR_Y, sink.gate(3)[1], NB_BAR_Y + BAR)
    port_pad(cell, nb_x, poly_contact(cell, nb_x, NB_BAR_Y), "NB")
    for j, net in enumerate(SINK_STRIPES):
        if net == "VSS":
            strip(cell, sink.stripe(j), VSS_Y, sink.y1 + 0.05)
        else:
            stripe_up(cell, sink, j, TAIL_Y if net == "tail" else SET_LOW_Y)
    bus(cell, kit.MET1, sink.stripe(3) - 0.2, set_x + 0.2, SET_LOW_Y)

    # input pair, AABBBBAA with a dummy at each end
    # This order puts tail on both outer stripes, where ABBA would put the drains, so each dummy
    # sits wholly on tail and adds nothing to the mirror or first nodes.
    diffusion(cell, pair, kit.NSDM)
    for k, net in enumerate(PAIR_GATES):
        reaches_down = net == "VH" or k == len(PAIR_GATES) - 1
        if reaches_down:
            gate(cell, pair, k, VH_BAR_Y, pair.y1 + ENDCAP)
        else:
            gate(cell, pair, k, pair.y0 - ENDCAP, SAW_BAR_Y + BAR)
    vh_x = pair.x0 - 0.84
    kit.rect(cell, kit.POLY, vh_x - 0.2, VH_BAR_Y, pair.gate(8)[1], VH_BAR_Y + BAR)
    port_pad(cell, vh_x, poly_contact(cell, vh_x, VH_BAR_Y), "VH")
    saw_x = pair.x1 + 0.5
    kit.rect(cell, kit.POLY, pair.gate(3)[0], SAW_BAR_Y, saw_x + 0.2, SAW_BAR_Y + BAR)
    port_pad(cell, saw_x, poly_contact(cell, saw_x, SAW_BAR_Y), "SAW")
    targets = {"mirror": MIRROR_PAIR_Y, "first": FIRST_PAIR_Y}
    for j, net in enumerate(PAIR_STRIPES):
        if net == "tail":
            stripe_down(cell, pair, j, TAIL_Y)
        else:
            stripe_up(cell, pair, j, targets[net])
    bus(cell, kit.MET1, pair.stripe(0) - 0.2, pair.stripe(10) + 0.2, TAIL_Y)
    bus(cell, kit.MET1, pair.stripe(2) - 0.2, pair.stripe(8) + 0.2, MIRROR_PAIR_Y)
    bus(cell, kit.MET1, pair.stripe(4) - 0.2, pair.stripe(6) + 0.2, FIRST_PAIR_Y)

    # dummies, pads beside the SAW bar (left) and the VH bar (right)
    left_pad = poly_contact(cell, pair.centre(0), SAW_BAR_Y)
    kit.rect(cell, kit.LI1, pair.stripe(0) - CUT / 2, SAW_BAR_Y, pair.centre(0) + CUT / 2, SAW_BAR_Y + BAR)
    strip(cell, pair.stripe(0), pair.y1, left_pad)
    right_pad = poly_contact(cell, pair.centre(9), VH_BAR_Y)
    drop(cell, pair.centre(9), right_pad, TAIL_Y)

    # mirror XM4/XM5 as AABBBBAA, gain stage XM6 beside it, VDD dummies at the ends
    diffusion(cell, load, kit.PSDM)
    kit.rect(cell, kit.LVTN, load.x0 - 0.2, load.y0 - 0.2, load.x1 + 0.2, load.y1 + 0.2)
    for k in range(18):
        if k in (0, 17):
            gate(cell, load, k, load.y0 - ENDCAP, DUMMY_PAD_Y + BAR)
            pad = poly_contact(cell, load.centre(k), DUMMY_PAD_Y)
            strip(cell, load.centre(k), pad, VDD_Y)
        else:
            gate(cell, load, k, LOAD_BAR_Y, load.y1 + ENDCAP)
    kit.rect(cell, kit.POLY, load.gate(1)[0], LOAD_BAR_Y, load.gate(8)[1], LOAD_BAR_Y + BAR)
    kit.rect(cell, kit.POLY, load.gate(9)[0], LOAD_BAR_Y, load.gate(16)[1], LOAD_BAR_Y + BAR)
    drop(cell, load.centre(4), poly_contact(cell, load.centre(4), LOAD_BAR_Y), MIRROR_Y)
    drop(cell, load.centre(12), poly_contact(cell, load.centre(12), LOAD_BAR_Y), FIRST_Y)
    targets = {"mirror": MIRROR_Y, "first": FIRST_Y, "SET": SET_Y}
    for j, net in enumerate(LOAD_STRIPES):
        if net == "VDD":
            strip(cell, load.stripe(j), load.y0 - 0.05, VDD_Y)
        else:
            stripe_down(cell, load, j, targets[net])
    bus(cell, kit.MET1, load.stripe(2) - 0.2, load.stripe(8) + 0.2, MIRROR_Y)
    bus(cell, kit.MET1, load.stripe(4) - 0.2, load.centre(12) + 0.2, FIRST_Y)
    bus(cell, kit.MET1, load.stripe(10) - 0.2, set_x + 0.2, SET_Y)
    kit.label(cell, kit.MET1, "SET", set_x - 0.3, SET_Y)

    # met2 between the pair's tracks and the load's
    mirror_x = pair.stripe(2) + 1.0
    first_x = pair.stripe(4) + 1.2
    for x, low, high in ((mirror_x, MIRROR_PAIR_Y, MIRROR_Y), (first_x, FIRST_PAIR_Y, FIRST_Y),
                         (set_x, SET_LOW_Y, SET_Y)):
        kit.rect(cell, kit.MET2, x - TRACK / 2, low - 0.2, x + TRACK / 2, high + 0.2)
        via(cell, x, low)
        via(cell, x, high)
    return cell


if __name__ == "__main__":
    kit.main(draw)
