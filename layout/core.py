import os
import re
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# rf devices: the circuit sets these, and the drawing and the schematic's
# junction areas follow from them (layout/core.py --schematic circuits/mixer_core.spice)
RF_FINGER = 16.0
RF_LENGTH = 0.4
RF_FINGERS = 20
RF_NF = 5

# degeneration resistors, each drawn as two parallel halves mirrored about the axis
RES_WIDTH = 40.0
RES_LENGTH = 4.85

# switch geometry; 0.4 um columns give room for met1 that carries a column's current at 105 C
SWITCH = {"length": 0.15, "width": 8.0, "column": 0.4}
RF = {"length": RF_LENGTH, "width": RF_FINGER, "column": 0.3}

# gate pads, measured outward from the diffusion edge
PAD = (0.36, 0.69)
PAD_CUT = (0.44, 0.61)
PAD_LI = (0.34, 0.71)
PAD_MET1 = (0.38, 0.67)
PAD_NPC = (0.26, 0.79)
PAD_VIA = (0.365, 0.685)
RF_BUS = (0.95, 1.45)

STRAP = 0.29
DUMMY_SPACE = 0.1
TAP = 0.41
TAP_SPACE = 0.395

DEVICES = {
    "xi_p": ("x_p", "LOI_P", "VSS", 2), "xi_n": ("x_n", "LOI_N", "VSS", 2),
    "xq_pa": ("tail_a", "LOQ_P", "x_p", 1), "xq_nb": ("tail_b", "LOQ_N", "x_p", 1),
    "xq_pb": ("tail_b", "LOQ_P", "x_n", 1), "xq_na": ("tail_a", "LOQ_N", "x_n", 1),
    "xra_p": ("OUT_N", "GRF_P", "sa_p", RF_FINGERS // RF_NF),
    "xra_n": ("OUT_P", "GRF_N", "sa_n", RF_FINGERS // RF_NF),
    "xrb_p": ("OUT_P", "GRF_P", "sb_p", RF_FINGERS // RF_NF),
    "xrb_n": ("OUT_N", "GRF_N", "sb_n", RF_FINGERS // RF_NF),
}
RESISTORS = {"xrsa_p": ("sa_p", "tail_a"), "xrsa_n": ("sa_n", "tail_a"),
             "xrsb_p": ("sb_p", "tail_b"), "xrsb_n": ("sb_n", "tail_b")}

assert RF_FINGERS % 4 == 0 and RF_FINGERS % RF_NF == 0
assert 7.0 <= RF_FINGER and RF_FINGER * RF_NF <= 100.0


def snap(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.strips = []

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.Text(text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x0, y0, x1, y1):
        self.cuts("via1", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.15, 0.17)

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)

    def write(self, path):
        self.layout.write(path)


class Strip:
    """A row of fingers: regions are the column nets, gates the finger nets, and
    pads gives each finger the side and column of its gate contact."""

    def __init__(self, drawing, x0, y0, device, regions, gates, pads, down, wide=None, ties=None):
        self.drawing = drawing
        self.y0 = y0
        self.y1 = y0 + device["width"]
        self.finger = device["width"]
        self.length = device["length"]
        self.column_width = device["column"]
        self.regions = regions
        self.gates = gates
        self.widths = {i: (wide or {}).get(i, self.column_width) for i in range(len(regions))}
        self.lefts = {}
        x = x0 + self.column_width + self.length
        for index in range(len(regions)):
            self.lefts[index] = x
            x += self.widths[index] + self.length
        self.x0 = x0
        self.x1 = x + self.column_width
        self.metal = self.column_width + self.length - 0.14
        self.straps = []
        self.pad_straps = []
        self.ties = []
        drawing.strips.append(self)
        self.draw(pads, down, ties or {})

    def column(self, index):
        return self.lefts[index] + self.widths[index] / 2

    def gate(self, index):
        return self.lefts[index] + self.widths[index]

    def edge(self, side, offset):
        return self.y0 - offset if side == "down" else self.y1 + offset

    def draw(self, pads, down, ties):
        d = self.drawing
        left = self.lefts[0]
        right = self.gate(len(self.regions) - 1)
        d.box("diff", left, self.y0, right, self.y1)
        d.box("nsdm", left - 0.125, self.y0 - 0.125, right + 0.125, self.y1 + 0.125)

        # regions, each with its strap
        for index, net in enumerate(self.regions):
            x = self.column(index)
            self.contacts(index)
            half = max(self.widths[index], self.metal) / 2
            d.box("met1", x - half, self.y0, x + half, self.y1)
            side = "down" if net in down else "up"
            self.straps.append((net, x, side, self.edge(side, 0)))

        # fingers
        pad_gates = {}
        for finger, (side, column) in pads.items():
            pad_gates.setdefault((side, column), []).append(finger)
        extent = {}
        for (side, column), fingers in pad_gates.items():
            for finger in fingers:
                assert finger in (column - 1, column)
                extent[finger] = side
        for finger in range(len(self.gates)):
            x = self.gate(finger)
            low = self.edge("down", PAD[1]) if extent.get(finger) == "down" else self.y0 - 0.13
            high = self.edge("up", PAD[1]) if extent.get(finger) == "up" else self.y1 + 0.13
            d.box("poly", x, low, x + self.length, high)

        for (side, column), fingers in pad_gates.items():
            net = self.gates[fingers[0]]
            assert all(self.gates[f] == net for f in fingers)
            x = self.column(column)
            assert len(fingers) == 2 or self.widths[column] == self.column_width
            low = min([self.gate(f) for f in fingers] + [x - 0.135])
            high = max([self.gate(f) + self.length for f in fingers] + [x + 0.135])
            self.pad(side, x, low, high)
            d.box("met1", x - STRAP / 2, self.edge(side, PAD_MET1[0]), x + STRAP / 2, self.edge(side, PAD_MET1[1]))
            self.pad_straps.append((net, x, side, self.edge(side, PAD_MET1[0])))

        # dummies, kept off the diffusion because Magic gives a dummy shorted on
        # diffusion its whole net's junction area, and tied to VSS by a pad
        sides = {side for side, _ in pad_gates}
        for end, x in (("left", left - DUMMY_SPACE - self.length), ("right", right + DUMMY_SPACE)):
            side = ties.get(end)
            low = self.edge("down", PAD[1]) if side == "down" else self.y0 - 0.13
            high = self.edge("up", PAD[1]) if side == "up" else self.y1 + 0.13
            d.box("poly", x, low, x + self.length, high)
            if side:
                centre = x + self.length / 2
                self.dummy_pad(side, centre)
                self.ties.append((end, centre, side))
                sides.add(side)

        for side in sides:
            d.box("npc", self.x0, self.edge(side, PAD_NPC[0]), self.x1, self.edge(side, PAD_NPC[1]))

    def contacts(self, index):
        d = self.drawing
        x = self.column(index)
        half = max(0.085, self.widths[index] / 2 - 0.065)
        d.cuts("licon", x - half, self.y0 + 0.06, x + half, self.y1 - 0.06, 0.17, 0.17)
        d.box("li", x - half, self.y0 - 0.02, x + half, self.y1 + 0.02)
        d.cuts("mcon", x - half, self.y0 + 0.06, x + half, self.y1 - 0.06, 0.17, 0.19)

    def pad(self, side, x, left, right):
        d = self.drawing
        d.box("poly", left, self.edge(side, PAD[0]), right, self.edge(side, PAD[1]))

        # as many licon cuts as the pad holds, since Magic charges 152 ohm a cut
        count = max(1, int((right - left - 0.33) / 0.34 + 1e-6) + 1)
        first = x - (count - 1) * 0.17
        for index in range(count):
            centre = first + index * 0.34
            d.box("licon", centre - 0.085, self.edge(side, PAD_CUT[0]), centre + 0.085, self.edge(side, PAD_CUT[1]))
        d.box("mcon", x - 0.085, self.edge(side, PAD_CUT[0]), x + 0.085, self.edge(side, PAD_CUT[1]))
        d.box("li", first - 0.085, self.edge(side, PAD_LI[0]), first + (count - 1) * 0.34 + 0.085,
              self.edge(side, PAD_LI[1]))

    def dummy_pad(self, side, x):
        d = self.drawing
        half = max(self.length / 2, 0.165)
        d.box("poly", x - half, self.edge(side, PAD[0]), x + half, self.edge(side, PAD[1]))
        d.box("licon", x - 0.085, self.edge(side, PAD_CUT[0]), x + 0.085, self.edge(side, PAD_CUT[1]))
        d.box("li", x - 0.085, self.edge(side, PAD_LI[0]), x + 0.085, self.edge(side, PAD_LI[1]))

    def tie(self, end, tap_x):
        """joins the dummy at one end to the tap strip centred at tap_x on li"""
        for which, x, side in self.ties:
            if which == end:
                d = self.drawing
                d.box("li", tap_x, self.edge(side, PAD_LI[0]), x, self.edge(side, PAD_LI[1]))
                d.box("li", tap_x - TAP / 2 + 0.04, self.edge(side, -0.2), tap_x + TAP / 2 - 0.04,
                      self.edge(side, PAD_LI[1]))

    def junctions(self):
        """area and perimeter of each finger's drain and source, shared columns split in two"""
        shares = []
        for finger, gate in enumerate(self.gates):
            sides = []
            for column in (finger, finger + 1):
                owners = 2 if 0 < column < len(self.regions) - 1 else 1
                width = self.widths[column]
                sides.append((self.regions[column], width * self.finger / owners,
                              2 * (width + self.finger) / owners))
            shares.append((gate, sides))
        return shares


class RFStrip(Strip):
    """An rf strip: drains and the sources of two devices on met2 bands across the
    fingers, gates contacted at both ends, pair A's gate on a met1 bus and pair B's
    on a met2 bus over the pads."""

    def __init__(self, drawing, x0, y0, regions, gates, bands, outer):
        self.bands = bands
        self.outer = outer
        pads = {}
        super().__init__(drawing, x0, y0, RF, regions, gates, pads, set(), ties={"left": "down", "right": "down"})

    def draw(self, pads, down, ties):
        d = self.drawing
        left = self.lefts[0]
        right = self.gate(len(self.regions) - 1)
        d.box("diff", left, self.y0, right, self.y1)
        d.box("nsdm", left - 0.125, self.y0 - 0.125, right + 0.125, self.y1 + 0.125)
        self.span = (left, right)

        # columns on met1, each with vias to its own band
        for index, net in enumerate(self.regions):
            x = self.column(index)
            self.contacts(index)
            d.box("met1", x - 0.15, self.y0, x + 0.15, self.y1)
            low, high = self.bands[net]
            d.cuts("via1", x - 0.075, self.y0 + low + 0.085, x + 0.075, self.y0 + high - 0.085, 0.15, 0.17)
        for net, (low, high) in self.bands.items():
            d.box("met2", left, self.y0 + low, right, self.y0 + high)

        # fingers, with a pad at each end over every source column
        for finger in range(len(self.gates)):
            x = self.gate(finger)
            d.box("poly", x, self.y0 - PAD[1], x + self.length, self.y1 + PAD[1])
        self.gate_pads = []
        for column in range(1, len(self.regions), 2):
            net = self.gates[column]
            assert self.gates[column - 1] == net
            x = self.column(column)
            pair_a = self.regions[column].startswith("sa")
            for side in ("down", "up"):
                self.pad(side, x, self.gate(column - 1), self.gate(column) + self.length)
                if pair_a:
                    d.box("met1", x - STRAP / 2, self.edge(side, PAD_MET1[0]), x + STRAP / 2,
                          self.edge(side, RF_BUS[0]))
                else:
                    d.box("met1", x - 0.16, self.edge(side, PAD_VIA[0]), x + 0.16, self.edge(side, PAD_VIA[1]))
                    d.via1(x - 0.16, self.edge(side, PAD_VIA[0]), x + 0.16, self.edge(side, PAD_VIA[1]))
            self.gate_pads.append((net, pair_a))
        for side in ("down", "up"):
            d.box("met1", left, self.edge(side, RF_BUS[0]), right, self.edge(side, RF_BUS[1]))
            d.box("met2", left, self.edge(side, PAD_VIA[0]), right, self.edge(side, PAD_VIA[1]))
            d.box("npc", self.x0, self.edge(side, PAD_NPC[0]), self.x1, self.edge(side, PAD_NPC[1]))
        self.bus_nets = {"a": None, "b": None}
        for net, pair_a in self.gate_pads:
            self.bus_nets["a" if pair_a else "b"] = net

        # dummies, tied at the bottom
        for end, x in (("left", left - DUMMY_SPACE - self.length), ("right", right + DUMMY_SPACE)):
            d.box("poly", x, self.y0 - PAD[1], x + self.length, self.y1 + 0.13)
            centre = x + self.length / 2
            self.dummy_pad("down", centre)
            self.ties.append((end, centre, "down"))

    def slot(self, offset, width):
        """x extent of a riser at offset from the strip's centre, measured toward the outer end"""
        centre = (self.span[0] + self.span[1]) / 2
        x = centre - offset if self.outer == "left" else centre + offset
        return x - width / 2, x + width / 2

    def gate_riser(self, x0, x1, pair, top):
        """met3 from the lower bus of one pair to top, with vias at both ends of the strip"""
        d = self.drawing
        d.box("met3", x0, self.edge("down", RF_BUS[1]), x1, top)
        for side in ("down", "up"):
            if pair == "a":
                low, high = self.edge(side, RF_BUS[0]), self.edge(side, RF_BUS[1])
                d.box("met2", x0, low, x1, high)
                d.via1(x0, low, x1, high)
            else:
                low, high = self.edge(side, PAD_VIA[0]), self.edge(side, PAD_VIA[1])
            d.via2(x0, min(low, high), x1, max(low, high))


def mirror_nets(nets, swap):
    return [swap.get(net, net) for net in reversed(nets)]


def mirror_pads(pads, fingers, regions):
    return {fingers - 1 - finger: (side, regions - 1 - column) for finger, (side, column) in pads.items()}


def tap(drawing, x0, y0, x1, y1):
    x0, x1 = min(x0, x1), max(x0, x1)
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    drawing.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    drawing.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)


def via_column(drawing, x, y0, y1):
    drawing.cuts("via1", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085, 0.15, 0.17)


class Channel:
    """met2 tracks crossed by met1 straps and met3 risers, with vias where the nets agree."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []

    def track(self, net, x0, x1, y0, y1):
        self.tracks.append((net, min(x0, x1), max(x0, x1), y0, y1))
        self.drawing.box("met2", x0, y0, x1, y1)

    def strap(self, net, x, y0, y1, width=STRAP):
        d = self.drawing
        d.box("met1", x - width / 2, y0, x + width / 2, y1)
        low, high = min(y0, y1), max(y0, y1)
        for name, tx0, tx1, ty0, ty1 in self.tracks:
            if name == net and tx0 <= x - 0.16 + 1e-6 and x + 0.16 <= tx1 + 1e-6 and low <= ty0 and ty1 <= high:
                via_column(d, x, ty0, ty1)

    def riser(self, net, x0, x1, y0, y1):
        d = self.drawing
        d.box("met3", x0, y0, x1, y1)
        low, high = min(y0, y1), max(y0, y1)
        for name, tx0, tx1, ty0, ty1 in self.tracks:
            if name == net and tx0 <= x0 + 1e-6 and x1 <= tx1 + 1e-6 and low <= ty0 and ty1 <= high:
                d.via2(x0, ty0, x1, ty1)


def twist(channel, lower, upper, first, second, x0, x1, jog=0.15, land=(0.45, 0.82)):
    """first goes from the lower track to the upper one on a met2 jog at the axis,
    and second crosses over it on met3."""
    d = channel.drawing
    channel.track(first, x0, jog, *lower)
    d.box("met2", -jog, lower[0], jog, upper[1])
    channel.track(first, -jog, x1, *upper)
    channel.track(second, x0, -land[0], *upper)
    channel.track(second, land[0], x1, *lower)
    d.box("met3", -land[1], upper[0], land[1], upper[1])
    d.box("met3", land[0], lower[0], land[1], upper[1])
    d.via2(-land[1], upper[0], -land[0], upper[1])
    d.via2(land[0], lower[0], land[1], lower[1])


def resistor(drawing, x0, y0, left, right, width, length, head=2.2):
    """A res_high_po along x; returns the met3 extent over each head."""
    d = drawing
    x1 = x0 + 2 * head + length
    d.box("poly", x0, y0, x1, y0 + width)
    d.box("polyres", x0 + head, y0, x0 + head + length, y0 + width)
    heads = {}
    for net, hx in ((left, x0), (right, x0 + head + length)):
        slots = int((width - 0.16 - 0.19) / 0.71) + 1
        bottom = y0 + (width - (slots - 1) * 0.71 - 0.19) / 2
        for i in range(slots):
            y = bottom + i * 0.71
            d.box("licon", hx + 0.1, y, hx + head - 0.1, y + 0.19)
        top = bottom + (slots - 1) * 0.71 + 0.19
        d.box("li", hx + 0.02, bottom - 0.08, hx + head - 0.02, top + 0.08)
        d.cuts("mcon", hx + 0.1, bottom, hx + head - 0.1, top, 0.17, 0.19)
        for layer in ("met1", "met2", "met3"):
            d.box(layer, hx + 0.04, bottom - 0.08, hx + head - 0.04, top + 0.08)
        d.cuts("via1", hx + 0.125, bottom + 0.005, hx + head - 0.125, top - 0.005, 0.15, 0.17)
        d.cuts("via2", hx + 0.125, bottom + 0.005, hx + head - 0.125, top - 0.005, 0.2, 0.2)
        heads[net] = (hx + 0.04, hx + head - 0.04, bottom - 0.08, top + 0.08)
    return heads


def rf_pattern(first, second):
    """columns and fingers of one strip: drains at both ends, the two devices'
    sources alternating, and each source column feeding two fingers"""
    regions = ["OUT"]
    gates = []
    for index in range(RF_FINGERS // 2):
        source = first if index % 2 == 0 else second
        regions += [source, "OUT"]
        gates += [source, source]
    return regions, gates


def main(path):
    d = Drawing("mixer_core")
    lo_swap = {"x_p": "x_n", "x_n": "x_p", "LOI_P": "LOI_N", "LOI_N": "LOI_P",
               "LOQ_P": "LOQ_N", "LOQ_N": "LOQ_P"}
    gate_of = {"sa_p": "GRF_P", "sb_n": "GRF_N", "sa_n": "GRF_N", "sb_p": "GRF_P"}
    drain_of = {"sa_p": "OUT_N", "sb_n": "OUT_N", "sa_n": "OUT_P", "sb_p": "OUT_P"}

    # rows and tracks, bottom to top
    ring = 1.5
    bar = (1.85, 3.5)
    a1, a2 = (3.8, 4.4), (4.9, 5.5)
    i_y = 6.7
    b1, b2, b3 = (15.8, 17.2), (17.7, 19.1), (19.7, 20.3)
    q_y = 21.5
    c0, c1, c2, c3 = (29.9, 30.5), (31.0, 31.6), (32.2, 33.6), (34.1, 35.5)
    c4, c5 = (36.0, 37.4), (37.9, 39.3)
    r_y = 40.3
    res_half = RES_WIDTH / 2
    d_shields = [(r_y + res_half + 0.4, r_y + res_half + 1.2)]
    d_tracks = [(d_shields[0][1] + 0.5 + 1.6 * i, d_shields[0][1] + 1.6 * i + 1.6) for i in range(4)]
    d_shields.append((d_tracks[-1][1] + 0.5, d_tracks[-1][1] + 1.3))
    rf_y = d_shields[-1][1] + 0.3 + RF_BUS[1]
    rf_top = rf_y + RF_FINGER + RF_BUS[1]
    e_shield = (rf_top + 0.3, rf_top + 0.3 + ring)
    e1 = (e_shield[1] + 0.8, e_shield[1] + 2.4)
    ga = (e1[1] + 0.5, e1[1] + 1.5)
    gb = (ga[1] + 0.5, ga[1] + 1.5)
    gc = (gb[1] + 0.5, gb[1] + 1.6)
    gd = (gc[1] + 0.5, gc[1] + 1.5)
    # OUT_P's risers climb past the gate rows, so its track is wider than OUT_N's to give both
    # outputs the same wiring resistance; a difference there reads directly as IF offset
    e4 = (gd[1] + 0.5, gd[1] + 2.75)
    top = e4[1] + 0.8 + ring

    # i pair: units of two fingers around a drain, p n n p left of the axis and n p p n right of it
    left_units = ["x_p", "x_n", "x_n", "x_p"]
    units = left_units + [lo_swap[net] for net in reversed(left_units)]
    regions = ["VSS"]
    gates = []
    for net in units:
        regions += [net, "VSS"]
        gate = "LOI_P" if net == "x_p" else "LOI_N"
        gates += [gate, gate]
    pads = {}
    for column in range(1, len(regions), 2):
        pads[column - 1] = ("down", column)
        pads[column] = ("down", column)
    # the centre source is 1.5 um wide to make room for the LOI and x crossings at the axis
    centre = len(regions) // 2
    wide = {centre: 1.5}
    column = SWITCH["column"]
    width = (len(regions) + 2) * column + 1.5 - column + (len(gates) + 2) * SWITCH["length"]
    i_row = Strip(d, -width / 2, i_y, SWITCH, regions, gates, pads, {"VSS"}, wide,
                  ties={"left": "up", "right": "up"})
    assert abs(i_row.column(centre)) < 1e-6

    # q pairs: one strip a side, the right strip the mirror of the left with P and N exchanged
    q_regions = ["x_p", "tail_a", "x_n", "tail_b", "x_p", "tail_b", "x_n", "tail_a", "x_p"]
    q_gates = ["LOQ_P", "LOQ_N", "LOQ_P", "LOQ_N", "LOQ_N", "LOQ_P", "LOQ_N", "LOQ_P"]
    q_pads = {0: ("down", 1), 2: ("down", 3), 5: ("down", 5), 7: ("down", 7),
              1: ("up", 2), 3: ("up", 4), 4: ("up", 4), 6: ("up", 6)}
    q_width = (len(q_regions) + 2) * column + (len(q_gates) + 2) * SWITCH["length"]
    # 2.0 um off the axis leaves room for the LOQ crossing and puts every x strap of
    # the q strips between two drain straps of the i pair
    q_inner = 2.0
    q_rows = [
        Strip(d, -q_inner - q_width, q_y, SWITCH, q_regions, q_gates, q_pads, {"x_p", "x_n"},
              ties={"left": "up", "right": "down"}),
        Strip(d, q_inner, q_y, SWITCH, mirror_nets(q_regions, lo_swap), mirror_nets(q_gates, lo_swap),
              mirror_pads(q_pads, len(q_gates), len(q_regions)), {"x_p", "x_n"},
              ties={"left": "down", "right": "up"}),
    ]

    # rf quad: OUT_N strips outermost and OUT_P strips inner, each strip holding
    # fingers of two devices, and the right half the mirror image with the same nets
    rf_width = (RF_FINGERS + 3) * RF["column"] + (RF_FINGERS + 2) * RF_LENGTH
    usable = RF_FINGER - 0.8
    out_band = round(usable * 0.48, 2)
    source_band = (usable - out_band) / 2
    sb_band = (0.1, 0.1 + source_band)
    sa_band = (sb_band[1] + 0.3, sb_band[1] + 0.3 + source_band)
    drain_band = (sa_band[1] + 0.3, RF_FINGER - 0.1)

    # resistor row extent: two halves of each resistor a side
    head = 2.2
    r_length = 2 * head + RES_LENGTH
    r_gap = 1.2
    # a met1 shield at the axis as wide as the ring and as far from the inner heads as the
    # ring is from the outer ones, so tail_a's heads at the axis see what tail_b's see at the ring
    ring_gap = 1.2
    r_axis = ring / 2 + ring_gap
    r_outer = r_axis + 4 * r_length + 3 * r_gap

    # each rf strip stands centred over the facing source heads of its own two resistors,
    # so the four strips reach their resistors by the same route and each pair's sources match
    rf_rows = []
    rf_taps = []
    for index, (first, second) in enumerate((("sa_n", "sb_p"), ("sa_p", "sb_n"))):
        regions, gates = rf_pattern(first, second)
        drain = drain_of[first]
        regions = [drain if net == "OUT" else net for net in regions]
        gates = [gate_of[net] for net in gates]
        bands = {drain: drain_band, first: sa_band, second: sb_band}
        x = r_axis + (2 * index + 1) * (r_length + r_gap) - r_gap / 2 - rf_width / 2
        # the pattern starts at the outer end, so the right strip is the mirror image
        rf_rows.append(RFStrip(d, -x - rf_width, rf_y, regions, gates, bands, "left"))
        rf_rows.append(RFStrip(d, x, rf_y, list(reversed(regions)), list(reversed(gates)), bands, "right"))
        for edge in (x - TAP_SPACE - TAP / 2, x + rf_width + TAP_SPACE + TAP / 2):
            rf_taps += [-edge, edge]
    rf_edge = x + rf_width + TAP_SPACE + TAP

    # degeneration resistors: two parallel halves each, mirrored with the same nets,
    # OUT_N resistors outer and OUT_P resistors inner, source heads facing each other
    order = [("tail_b", "sb_n"), ("sa_p", "tail_a"), ("tail_b", "sb_p"), ("sa_n", "tail_a")]
    heads = []
    x = -r_outer
    for left_net, right_net in order:
        for side in (-1, 1):
            x0 = x if side < 0 else -x - r_length
            nets = (left_net, right_net) if side < 0 else (right_net, left_net)
            for name, extent in resistor(d, x0, r_y, nets[0], nets[1], res_half, RES_LENGTH, head).items():
                heads.append((name, extent))
        x += r_length + r_gap
    rpm = (-r_outer - 0.2, r_y - 0.2, r_outer + 0.2, r_y + res_half + 0.2)
    d.box("rpm", *rpm)
    d.box("psdm", rpm[0] + 0.09, rpm[1] + 0.09, rpm[2] - 0.09, rpm[3] - 0.09)
    d.box("npc", rpm[0] + 0.1, rpm[1] + 0.1, rpm[2] - 0.1, rpm[3] - 0.1)

    track_span = max(r_outer, rf_edge)
    half_width = max(r_outer + ring_gap, rf_edge + TAP + 1.0) + ring

    # ring of substrate taps: the tie of every tap, which meets the stack's return
    # only at the VSS pin on the axis
    ring_tap = (ring - 0.6) / 2
    tap(d, -half_width + ring_tap, ring_tap, half_width - ring_tap, ring - ring_tap)
    tap(d, -half_width + ring_tap, top - ring + ring_tap, half_width - ring_tap, top - ring_tap)
    for side in (-1, 1):
        x0 = side * (half_width - ring_tap)
        x1 = side * (half_width - ring + ring_tap)
        tap(d, x0, ring - ring_tap, x1, top - ring + ring_tap)
        d.box("li", x0 - side * 0.04, ring_tap + 0.04, x1 + side * 0.04, top - ring_tap - 0.04)
        d.box("met1", side * half_width, 0, side * (half_width - ring), top)
    d.box("met1", -half_width, 0, half_width, ring)
    d.box("met1", -half_width, top - ring, half_width, top)

    for xc in rf_taps:
        tap(d, xc - TAP / 2, rf_y, xc + TAP / 2, rf_y + RF_FINGER)
        d.box("met1", xc - STRAP / 2, d_shields[1][0], xc + STRAP / 2, top - ring / 2)
    for row in rf_rows:
        row.tie("left", row.x0 - TAP_SPACE - TAP / 2)
        row.tie("right", row.x1 + TAP_SPACE + TAP / 2)
    for row, y_low in ((i_row, i_y), (q_rows[0], q_y)):
        xc = row.x0 - TAP_SPACE - TAP / 2
        for x in (xc, -xc):
            tap(d, x - TAP / 2, y_low, x + TAP / 2, y_low + SWITCH["width"])
            d.box("met1", x - STRAP / 2, ring / 2, x + STRAP / 2, y_low + SWITCH["width"])
    i_row.tie("left", i_row.x0 - TAP_SPACE - TAP / 2)
    i_row.tie("right", i_row.x1 + TAP_SPACE + TAP / 2)
    q_rows[0].tie("left", q_rows[0].x0 - TAP_SPACE - TAP / 2)
    q_rows[1].tie("right", q_rows[1].x1 + TAP_SPACE + TAP / 2)

    # the inner q dummies tie to the i pair's centre source on li and a met1 strap at the axis
    inner = [x for end, x, _ in q_rows[0].ties if end == "right"]
    inner += [x for end, x, _ in q_rows[1].ties if end == "left"]
    d.box("li", min(inner) - 0.085, q_y - PAD_LI[1], max(inner) + 0.085, q_y - PAD_LI[0])
    d.box("mcon", -0.085, q_y - PAD_CUT[1], 0.085, q_y - PAD_CUT[0])
    d.box("met1", -STRAP / 2, i_row.y1, STRAP / 2, r_y)

    # shields of the source and output channels: below the sources and at the axis on the
    # stack's return, above the sources and below the outputs on the tap tie
    d.box("met1", -ring / 2, r_y, ring / 2, d_shields[0][1])
    for low, high in d_shields:
        d.box("met1", -track_span, low, track_span, high)
    d.box("met1", -rf_edge, e_shield[0], rf_edge, e_shield[1])

    # stack return: the i pair's sources on met1 to a bar that meets the ring at the pin
    pin = 1.6
    bar_span = i_row.column(len(i_row.regions) - 1) + 0.4
    d.box("met1", -bar_span, bar[0], bar_span, bar[1])
    d.box("met1", -pin, ring, pin, bar[0])
    for layer in ("met2", "met3"):
        d.box(layer, -pin, 0, pin, ring)
    d.via1(-pin, 0, pin, ring)
    d.via2(-pin, 0, pin, ring)
    d.label("met3", "VSS", 0, ring / 2)

    # channel A: LOI pair, twisted at the axis, and the i pair sources to the bar
    channel = Channel(d)
    span = i_row.column(len(i_row.regions) - 2) + 0.4
    twist(channel, a1, a2, "LOI_P", "LOI_N", -span, span)
    for net, x, side, y in i_row.straps:
        if side == "down":
            channel.strap(net, x, y, (bar[0] + bar[1]) / 2, width=i_row.metal)
    for net, x, side, y in i_row.pad_straps:
        channel.strap(net, x, y, a1[0])

    # channel B: x pair, twisted at the axis, and the LOQ track (P left, N right)
    channel = Channel(d)
    span = q_rows[1].column(len(q_regions) - 1) + 0.35
    twist(channel, b1, b2, "x_p", "x_n", -span, span)
    loq_port = q_rows[1].x1 + 0.2
    channel.track("LOQ_P", -loq_port - 0.7, -0.6, *b3)
    channel.track("LOQ_N", 0.6, loq_port + 0.7, *b3)
    for net, x, side, y in i_row.straps:
        if side == "up":
            channel.strap(net, x, y, b2[1], width=i_row.metal)
    for row in q_rows:
        for net, x, side, y in row.straps:
            if side == "down":
                channel.strap(net, x, y, b1[0], width=row.metal)
        for net, x, side, y in row.pad_straps:
            if side == "down":
                channel.strap(net, x, y, b3[0])

    # channel C: LOQ track (N left, P right) and the tails
    channel = Channel(d)
    loq_span = -q_rows[0].column(2) + 0.3
    channel.track("LOQ_N", -loq_span, -1.3, *c1)
    channel.track("LOQ_P", 1.3, loq_span, *c1)
    # each tail's two resistors a side meet on a collector track whose midpoint alone is fed
    # from the q switches, so both resistors of a pair see the same tail wiring
    ends = {}
    for name, (hx0, hx1, hy0, hy1) in heads:
        if name.startswith("tail") and hx1 < 0:
            ends.setdefault(name, []).append((hx0, hx1))
    # both feeders run as far as the farther midpoint, so the tails carry the same track
    feeders = {"tail_a": (c2, c4), "tail_b": (c3, c5)}
    reach = max(-(min(ends[name])[0] + max(ends[name])[1]) / 2 for name in feeders) + 1.2
    for name, (feeder, collector) in feeders.items():
        (outer, _), (_, inner) = sorted(ends[name])
        middle = (outer + inner) / 2
        # the feeders are met3, and tail_a's risers pass under tail_b's feeder on met2. Between
        # the innermost straps the feeders stay met2, because met3 there couples to LOQ_N's
        # crossing more than to LOQ_P, which raised the 1.22 GHz response
        bridge = min(x for net, x, side, y in q_rows[1].straps if net == name) - 0.45
        d.box("met2", -bridge - 0.9, feeder[0], bridge + 0.9, feeder[1])
        for side in (-1, 1):
            d.box("met3", side * bridge, feeder[0], side * reach, feeder[1])
        for side in (-1, 1):
            channel.track(name, -side * outer, -side * inner, *collector)
            x0, x1 = -side * middle - 1.2, -side * middle + 1.2
            if name == "tail_a":
                d.box("met2", x0, feeder[0], x1, collector[1])
                d.via2(x0, feeder[0], x1, feeder[1])
            else:
                channel.riser(name, x0, x1, feeder[0], collector[1])
    for row in q_rows:
        for net, x, side, y in row.straps:
            if side == "up":
                # each strap widens where it lands on its own feeder, for more cuts
                feeder = feeders[net][0]
                d.box("met1", x - row.metal / 2, y, x + row.metal / 2, feeder[1])
                for layer in ("met1", "met2"):
                    d.box(layer, x - 0.45, feeder[0], x + 0.45, feeder[1])
                d.via1(x - 0.45, feeder[0], x + 0.45, feeder[1])
                d.via2(x - 0.45, feeder[0], x + 0.45, feeder[1])
        for net, x, side, y in row.pad_straps:
            if side == "up":
                channel.strap(net, x, y, c1[1])
    for name, (hx0, hx1, hy0, hy1) in heads:
        if name.startswith("tail"):
            channel.riser(name, hx0, hx1, feeders[name][1][0], hy0 + 0.5)

    # LOQ crossing in the gap between the q strips: both rise on met2, N crosses over P on met3
    d.box("met2", -1.2, b3[0], -0.6, c0[1])
    d.box("met2", -1.2, c0[0], 1.9, c0[1])
    d.box("met2", 1.3, c0[0], 1.9, c1[1])
    d.box("met2", 0.6, b3[0], 1.2, c0[0] - 0.5)
    d.box("met3", 0.6, c0[0] - 1.1, 1.2, c1[1])
    d.box("met3", -1.9, c1[0], 1.2, c1[1])
    d.via2(0.6, c0[0] - 1.1, 1.2, c0[0] - 0.5)
    d.via2(-1.9, c1[0], -1.3, c1[1])

    # channel D: the four source tracks across the axis, met3 from the resistors'
    # source heads and from the rf strips' source bands
    channel = Channel(d)
    for net, track in zip(("sb_n", "sa_n", "sa_p", "sb_p"), d_tracks):
        channel.track(net, -track_span, track_span, *track)
    source_heads = {}
    for name, (hx0, hx1, hy0, hy1) in heads:
        if name.startswith("s"):
            channel.riser(name, hx0 + 0.6, hx1 - 0.6, hy1 - 0.5, d_tracks[-1][1])
            source_heads.setdefault(name, []).append((hx0 + 0.6, hx1 - 0.6))
    # an rf source riser stands over the nearest head of its net and joins that head's
    # riser, which lands on the track; the gate risers then take free slots near their own
    blocked = {id(row): [] for row in rf_rows}
    for row in rf_rows:
        for net in row.bands:
            if not net.startswith("s"):
                continue
            centre = (row.span[0] + row.span[1]) / 2
            hx0, hx1 = min(source_heads[net], key=lambda h: abs((h[0] + h[1]) / 2 - centre))
            x0, x1 = max(hx0, row.span[0] + 0.1), min(hx1, row.span[1] - 0.1)
            if x1 - x0 < 0.8:
                # the head lies beyond the strip's end: stand at that end, clear of the other risers
                # by the 0.4 um that a met3 wider than 3 um needs
                others = [h for name, pieces in source_heads.items() if name != net for h in pieces]
                if hx1 < centre:
                    x0 = row.span[0] - 0.3
                    x1 = min([x0 + 0.8] + [h0 - 0.45 for h0, h1 in others if h0 > x0])
                else:
                    x1 = row.span[1] + 0.3
                    x0 = max([x1 - 0.8] + [h1 + 0.45 for h0, h1 in others if h1 < x1])
                assert min(x1, row.span[1]) - max(x0, row.span[0]) >= 0.4, net
            low, high = row.y0 + row.bands[net][0], row.y0 + row.bands[net][1]
            d.box("met3", min(x0, hx0), d_tracks[0][0], max(x1, hx1), d_tracks[-1][1])
            d.box("met3", x0, d_tracks[0][0], x1, high)
            d.via2(max(x0, row.span[0]), low, min(x1, row.span[1]), high)
            blocked[id(row)].append((x0, x1))

    # channel E: the outputs outside the gate nets. Every strip has the same two gate risers
    # by its centre, so each gate net meets its inner and outer strip on a side on a collector
    # whose midpoint alone is fed, GRF_N's feeder below its collector and GRF_P's above, and
    # the longer collector is wider in proportion, so both devices of a pair see the same
    # gate wiring
    channel = Channel(d)
    span = rf_edge
    channel.track("OUT_N", -span, span, *e1)
    channel.track("OUT_P", -span, span, *e4)
    risers = {}
    for row in rf_rows:
        drain = drain_of[[net for net in row.bands if net.startswith("s")][0]]
        taken = list(blocked[id(row)])
        for shift in (-4.6, 4.6):
            x0, x1 = row.slot(shift, 1.0)
            channel.riser(drain, x0, x1, row.y0 + row.bands[drain][0] + 0.5, e4[1])
            d.via2(x0, row.y0 + row.bands[drain][0] + 0.5, x1, row.y0 + row.bands[drain][1])
            taken.append((x0, x1))
        for pair, shift in (("a", 0.45), ("b", -0.45)):
            x0, x1 = row.slot(shift, 0.6)
            assert all(x1 + 0.3 <= t0 or t1 + 0.3 <= x0 for t0, t1 in taken), "gate riser on another riser"
            row.gate_riser(x0, x1, pair, gc[1])
            risers.setdefault(row.bus_nets[pair], []).append((x0, x1))
    trees = {"GRF_N": (gb, ga), "GRF_P": (gc, gd)}
    branches = {}
    for net in trees:
        inner, outer = sorted((r for r in risers[net] if r[1] < 0), reverse=True)
        branches[net] = ((inner[0] + inner[1]) / 2 - (outer[0] + outer[1]) / 2) / 2
    shortest = min(branches.values())
    feeds = {}
    for net, (collector, feeder) in trees.items():
        inner, outer = sorted((r for r in risers[net] if r[1] < 0), reverse=True)
        middle = -((inner[0] + inner[1]) / 2 + (outer[0] + outer[1]) / 2) / 2
        width = 0.9 * branches[net] / shortest
        band = (collector[0], collector[0] + width)
        for side in (-1, 1):
            channel.track(net, side * outer[0], side * inner[1], *band)
        for x0, x1 in risers[net]:
            channel.riser(net, x0, x1, rf_top, gc[1])
        channel.track(net, -middle - 0.4, middle + 0.4, *feeder)
        for side in (-1, 1):
            channel.riser(net, side * middle - 0.4, side * middle + 0.4, min(band[0], feeder[0]),
                          max(band[1], feeder[1]))
        feeds[net] = feeder

    # ports on met3: outputs at the top beyond the outer strips' drain risers, rf gates by the axis
    ports = []
    for name, row in (("OUT_N", rf_rows[2]), ("OUT_P", rf_rows[3])):
        x0, x1 = row.slot(6.4, 2.0)
        ports.append((name, x0, x1, e1 if name == "OUT_N" else e4, top))
    for name, x in (("GRF_P", -1.2), ("GRF_N", 1.2)):
        ports.append((name, x - 0.7, x + 0.7, feeds[name], top))
    for name, x in (("LOI_P", -3.2), ("LOI_N", 3.2)):
        ports.append((name, x - 0.7, x + 0.7, a1, 0.0))
    for name, x in (("LOQ_P", -loq_port), ("LOQ_N", loq_port)):
        ports.append((name, x - 0.7, x + 0.7, b3, 0.0))
    for name, x0, x1, track, end in ports:
        d.box("met3", x0, min(track[0], end), x1, max(track[1], end))
        d.via2(x0, track[0], x1, track[1])
        d.label("met3", name, (x0 + x1) / 2, end + (0.3 if end == 0 else -0.3))

    d.write(path)
    return d


def junction_table(drawing):
    """ad, as, pd and ps of each schematic instance, from the drawn strips"""
    totals = {}
    for strip in drawing.strips:
        for gate, sides in strip.junctions():
            nets = {net for net, _, _ in sides}
            for name, (drain, device_gate, source, _) in DEVICES.items():
                if device_gate == gate and nets == {drain, source}:
                    break
            else:
                raise ValueError(f"no device with gate {gate} between {sorted(nets)}")
            entry = totals.setdefault(name, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "fingers": 0})
            entry["fingers"] += 1
            for net, area, perimeter in sides:
                key = "d" if net == drain else "s"
                entry["a" + key] += area
                entry["p" + key] += perimeter
    table = {}
    for name, entry in totals.items():
        instances = DEVICES[name][3]
        table[name] = {key: value / instances for key, value in entry.items()}
    return table


def instance_lines(table):
    lines = {}
    for name, (drain, gate, source, instances) in DEVICES.items():
        entry = table[name]
        fingers = round(entry["fingers"])
        if name.startswith("xr"):
            width, length = RF_FINGER * fingers, RF_LENGTH
        else:
            width, length = SWITCH["width"] * fingers, SWITCH["length"]
        sizes = (f"w={width:g} l={length:g} nf={fingers} ad={entry['ad']:.4g} as={entry['as']:.4g} "
                 f"pd={entry['pd']:.4g} ps={entry['ps']:.4g}")
        names = [name + str(i + 1) for i in range(instances)] if instances > 1 else [name]
        lines[name] = [f"{n} {drain} {gate} {source} VSS sky130_fd_pr__nfet_01v8 {sizes}" for n in names]
    for name, (first, second) in RESISTORS.items():
        lines[name] = [f"{name} {first} {second} VSS sky130_fd_pr__res_high_po w={RES_WIDTH:g} l={RES_LENGTH:g}"]
    return lines


def rewrite_schematic(path, drawing):
    """puts the drawn sizes and junction areas into the schematic's device lines"""
    lines = instance_lines(junction_table(drawing))
    written = set()
    out = []
    for line in open(path).read().splitlines():
        match = re.match(r"(x\w+?)(\d*)\s", line)
        group = None
        if match:
            for name in lines:
                if match.group(1) == name or (match.group(1) + match.group(2)) == name:
                    group = name
        if group is None:
            out.append(line)
        elif group not in written:
            out += lines[group]
            written.add(group)
    assert written == set(lines), sorted(set(lines) - written)
    open(path, "w").write("\n".join(out) + "\n")


def read_network(path):
    """resistors and devices of an extracted netlist with wiring resistance"""
    resistors, devices = [], []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "RX":
            continue
        if words[0][0] == "R":
            if len(words) < 4:
                raise ValueError(f"unparsed resistor: {line.strip()}")
            resistors.append((words[1], words[2], float(words[3])))
        else:
            models = [word for word in words if word.startswith("sky130")]
            if not models:
                raise ValueError(f"unparsed device: {line.strip()}")
            devices.append((models[0], words[1:words.index(models[0])]))
    return resistors, devices


def net_of(node):
    return node.split("__")[0]


def spread(resistors, net, feeds, sinks):
    """resistance of a net from feeds, each driving an equal share of the current, to
    sinks held at one potential: the mean rise at the feeds for a unit current, which for
    equal paths is their parallel resistance"""
    import numpy

    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if net_of(node) == net} | set(feeds) | set(sinks))
    if not feeds or not sinks:
        raise ValueError(f"{net}: no feed or no sink")
    index = {node: i for i, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if net_of(a) == net and net_of(b) == net:
            i, j = index[a], index[b]
            g = 1.0 / max(value, 1e-9)
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g
    current = numpy.zeros(len(nodes))
    for node in feeds:
        current[index[node]] += 1.0 / len(feeds)
    free = [index[node] for node in nodes if node not in sinks]
    potential = numpy.linalg.solve(conductance[numpy.ix_(free, free)], current[free])
    rise = dict(zip([nodes[i] for i in free], potential))
    return sum(rise.get(node, 0.0) for node in feeds) / len(feeds)


def series_table(path):
    """series resistance in the stack of an RC-extracted core, in ohms"""
    resistors, devices = read_network(path)

    def terminals(kind, net, gates=""):
        found = set()
        for model, nodes in devices:
            if kind == "nfet" and kind in model and net_of(nodes[1]).startswith(gates):
                found.update(node for node in (nodes[0], nodes[2]) if net_of(node) == net)
            elif kind == "res" and "res_high_po" in model:
                found.update(node for node in nodes[:2] if net_of(node) == net)
        return sorted(found)

    table = {}
    for source in ("sa_p", "sa_n", "sb_p", "sb_n"):
        table[f"{source} source side"] = spread(resistors, source, terminals("nfet", source, "GRF"),
                                                terminals("res", source))
    for tail in ("tail_a", "tail_b"):
        table[f"{tail} tail side"] = spread(resistors, tail, terminals("res", tail), terminals("nfet", tail, "LOQ"))
    table["VSS ground return"] = spread(resistors, "VSS", terminals("nfet", "VSS", "LOI"), ["VSS"])
    for net in ("x_p", "x_n"):
        table[f"{net} q sources to i drains"] = spread(resistors, net, terminals("nfet", net, "LOQ"),
                                                       terminals("nfet", net, "LOI"))
    for net in ("OUT_P", "OUT_N"):
        table[f"{net} rf drains to the port"] = spread(resistors, net, terminals("nfet", net, "GRF"), [net])
    # gate wiring of each rf device, from its port to its own fingers' gate terminals
    for name, (drain, gate, source, _) in DEVICES.items():
        if gate.startswith("GRF"):
            fingers = sorted({nodes[1] for model, nodes in devices if "nfet" in model and net_of(nodes[1]) == gate
                              and source in (net_of(nodes[0]), net_of(nodes[2]))})
            table[f"{name} gate wiring"] = spread(resistors, gate, fingers, [gate])
    return table


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--series":
        for name, value in series_table(sys.argv[2]).items():
            print(f"{name} = {value:.3f} ohm")
        sys.exit(0)
    if len(sys.argv) > 2 and sys.argv[1] == "--schematic":
        with tempfile.TemporaryDirectory() as folder:
            rewrite_schematic(sys.argv[2], main(os.path.join(folder, "mixer_core.gds")))
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_core.gds")
