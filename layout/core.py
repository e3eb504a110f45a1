import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# switch and rf device geometry
SWITCH = {"length": 0.15, "width": 8.0}
RF = {"length": 0.2, "width": 12.5}
DIFFUSION = 0.3

# gate pads, measured outward from the diffusion edge
PAD = (0.36, 0.69)
PAD_CUT = (0.44, 0.61)
PAD_LI = (0.34, 0.71)
PAD_MET1 = (0.38, 0.67)
PAD_NPC = (0.26, 0.79)

STRAP = 0.29
DUMMY_SPACE = 0.1
TAP = 0.41
TAP_SPACE = 0.395


def snap(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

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

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)

    def write(self, path):
        self.layout.write(path)


class Strip:
    """A row of fingers: regions are the column nets, gates the finger nets, and
    pads gives each finger the side and column of its gate contact."""

    def __init__(self, drawing, x0, y0, device, regions, gates, pads, down, wide=None):
        self.drawing = drawing
        self.y0 = y0
        self.y1 = y0 + device["width"]
        self.length = device["length"]
        self.regions = regions
        self.gates = gates
        self.widths = {i: (wide or {}).get(i, DIFFUSION) for i in range(len(regions))}
        self.lefts = {}
        x = x0 + DIFFUSION + self.length
        for index in range(len(regions)):
            self.lefts[index] = x
            x += self.widths[index] + self.length
        self.x0 = x0
        self.x1 = x + DIFFUSION
        self.straps = []
        self.pad_straps = []
        self.draw(pads, down)

    def column(self, index):
        return self.lefts[index] + self.widths[index] / 2

    def gate(self, index):
        return self.lefts[index] + self.widths[index]

    def edge(self, side, offset):
        return self.y0 - offset if side == "down" else self.y1 + offset

    def draw(self, pads, down):
        d = self.drawing
        left = self.lefts[0]
        right = self.gate(len(self.regions) - 1)
        d.box("diff", left, self.y0, right, self.y1)
        d.box("nsdm", left - 0.125, self.y0 - 0.125, right + 0.125, self.y1 + 0.125)

        # regions, each with its strap
        for index, net in enumerate(self.regions):
            x = self.column(index)
            self.contacts(index)
            half = self.widths[index] / 2 - 0.035
            d.box("met1", x - half, self.y0, x + half, self.y1)
            side = "down" if net in down else "up"
            self.straps.append((net, x, side, self.edge(side, 0)))

        # fingers; the dummies stay off the diffusion because Magic gives a shorted
        # diffusion dummy its whole net's junction area in the extracted netlist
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
        for x in (left - DUMMY_SPACE - self.length, right + DUMMY_SPACE):
            d.box("poly", x, self.y0 - 0.13, x + self.length, self.y1 + 0.13)

        for (side, column), fingers in pad_gates.items():
            net = self.gates[fingers[0]]
            assert all(self.gates[f] == net for f in fingers)
            x = self.column(column)
            assert len(fingers) == 2 or self.widths[column] == DIFFUSION
            low = min([self.gate(f) for f in fingers] + [x - 0.135])
            high = max([self.gate(f) + self.length for f in fingers] + [x + 0.135])
            self.pad(side, x, low, high)
            d.box("met1", x - STRAP / 2, self.edge(side, PAD_MET1[0]), x + STRAP / 2, self.edge(side, PAD_MET1[1]))
            self.pad_straps.append((net, x, side, self.edge(side, PAD_MET1[0])))

        for side in {side for side, _ in pad_gates}:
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
        for layer in ("licon", "mcon"):
            d.box(layer, x - 0.085, self.edge(side, PAD_CUT[0]), x + 0.085, self.edge(side, PAD_CUT[1]))
        d.box("li", x - 0.085, self.edge(side, PAD_LI[0]), x + 0.085, self.edge(side, PAD_LI[1]))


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
    """met2 tracks crossed by met1 straps, with vias where the nets agree."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []

    def track(self, net, x0, x1, y0, y1):
        self.tracks.append((net, x0, x1, y0, y1))
        self.drawing.box("met2", x0, y0, x1, y1)

    def strap(self, net, x, y0, y1, width=STRAP):
        d = self.drawing
        d.box("met1", x - width / 2, y0, x + width / 2, y1)
        low, high = min(y0, y1), max(y0, y1)
        for name, tx0, tx1, ty0, ty1 in self.tracks:
            if name == net and tx0 <= x - 0.16 and x + 0.16 <= tx1 and low <= ty0 and ty1 <= high:
                via_column(d, x, ty0, ty1)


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


def resistor(drawing, x0, y0, left, right, width=20.0, length=1.8, head=2.2):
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


def main(path):
    d = Drawing("mixer_core")
    lo_swap = {"x_p": "x_n", "x_n": "x_p", "LOI_P": "LOI_N", "LOI_N": "LOI_P",
               "LOQ_P": "LOQ_N", "LOQ_N": "LOQ_P"}
    rf_swap = {"GRF_P": "GRF_N", "GRF_N": "GRF_P", "OUT_P": "OUT_N", "OUT_N": "OUT_P",
               "sa_p": "sa_n", "sa_n": "sa_p", "sb_p": "sb_n", "sb_n": "sb_p"}

    # rows and tracks, bottom to top
    ring = 1.5
    a1, a2 = (2.3, 2.9), (3.4, 4.0)
    i_y = 5.2
    b1, b2, b3 = (14.3, 15.3), (15.8, 16.8), (17.4, 18.0)
    q_y = 19.2
    c0, c1, c2, c3 = (27.6, 28.2), (28.7, 29.3), (29.9, 31.1), (31.7, 32.9)
    r_y = 33.9
    d1, d2 = (54.8, 55.6), (56.2, 57.0)
    rf_y = 58.2
    e1, e2, e3 = (71.7, 72.7), (73.3, 73.9), (74.5, 75.1)
    top = 77.3
    half_width = 23.5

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
    width = (len(regions) + 2) * DIFFUSION + 1.2 + (len(gates) + 2) * SWITCH["length"]
    i_row = Strip(d, -width / 2, i_y, SWITCH, regions, gates, pads, {"VSS"}, wide)
    assert abs(i_row.column(centre)) < 1e-6

    # q pairs: one strip a side, the right strip the mirror of the left with P and N exchanged
    q_regions = ["x_p", "tail_a", "x_n", "tail_b", "x_p", "tail_b", "x_n", "tail_a", "x_p"]
    q_gates = ["LOQ_P", "LOQ_N", "LOQ_P", "LOQ_N", "LOQ_N", "LOQ_P", "LOQ_N", "LOQ_P"]
    q_pads = {0: ("down", 1), 2: ("down", 3), 5: ("down", 5), 7: ("down", 7),
              1: ("up", 2), 3: ("up", 4), 4: ("up", 4), 6: ("up", 6)}
    q_width = (len(q_regions) + 2) * DIFFUSION + (len(q_gates) + 2) * SWITCH["length"]
    # 1.8 um off the axis leaves room for the LOQ crossing and puts every q strap
    # between two drain straps of the i pair
    q_inner = 1.8
    q_rows = [
        Strip(d, -q_inner - q_width, q_y, SWITCH, q_regions, q_gates, q_pads, {"x_p", "x_n"}),
        Strip(d, q_inner, q_y, SWITCH, mirror_nets(q_regions, lo_swap), mirror_nets(q_gates, lo_swap),
              mirror_pads(q_pads, len(q_gates), len(q_regions)), {"x_p", "x_n"}),
    ]

    # rf pairs: pair A (sa) and pair B (sb) interleaved, two strips a side, gates
    # contacted above the strip only
    def rf_strip(first):
        second = {"sa_p": "sb_n", "sb_n": "sa_p"}[first]
        gate = {"sa_p": "GRF_P", "sb_n": "GRF_N"}
        regions = []
        for _ in range(4):
            regions += [first, "OUT_N", second, "OUT_N"]
        regions.append(first)
        gates = []
        for _ in range(4):
            gates += [gate[first], gate[second], gate[second], gate[first]]
        pads = {0: ("up", 0), len(gates) - 1: ("up", len(regions) - 1)}
        for column in range(2, len(regions) - 1, 2):
            pads[column - 1] = ("up", column)
            pads[column] = ("up", column)
        return regions, gates, pads

    rf_width = (17 + 2) * DIFFUSION + (16 + 2) * RF["length"]
    rf_taps = [0.0]
    rf_rows = []
    x = -TAP / 2 - TAP_SPACE
    for first in ("sa_p", "sb_n"):
        regions, gates, pads = rf_strip(first)
        sources = {"sa_p", "sa_n", "sb_p", "sb_n"}
        rf_rows.append(Strip(d, x - rf_width, rf_y, RF, regions, gates, pads, sources))
        rf_rows.append(Strip(d, -x, rf_y, RF, mirror_nets(regions, rf_swap), mirror_nets(gates, rf_swap),
                             mirror_pads(pads, len(gates), len(regions)), sources))
        x -= rf_width + 2 * TAP_SPACE + TAP
        rf_taps += [x + TAP_SPACE + TAP / 2, -(x + TAP_SPACE + TAP / 2)]

    # substrate ties
    for xc in rf_taps:
        tap(d, xc - TAP / 2, rf_y, xc + TAP / 2, rf_y + RF["width"])
        d.box("met1", xc - STRAP / 2, rf_y, xc + STRAP / 2, top - ring / 2)
    for row, y_low in ((i_row, i_y), (q_rows[0], q_y)):
        xc = row.x0 - TAP_SPACE - TAP / 2
        for x in (xc, -xc):
            tap(d, x - TAP / 2, y_low, x + TAP / 2, y_low + SWITCH["width"])
            d.box("met1", x - STRAP / 2, ring / 2, x + STRAP / 2, y_low + SWITCH["width"])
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
    d.label("met1", "VSS", -half_width + ring / 2, ring / 2)

    # channel A: LOI pair, twisted at the axis, and the i pair sources to the ring
    channel = Channel(d)
    span = i_row.column(len(regions) - 2) + 0.4
    twist(channel, a1, a2, "LOI_P", "LOI_N", -span, span)
    for net, x, side, y in i_row.straps:
        if side == "down":
            channel.strap(net, x, y, ring / 2, width=i_row.widths[0] - 0.01 if net == "VSS" else STRAP)
    for net, x, side, y in i_row.pad_straps:
        channel.strap(net, x, y, a1[0])

    # channel B: x pair, twisted at the axis, and the LOQ track (P left, N right)
    channel = Channel(d)
    span = q_rows[1].column(len(q_regions) - 1) + 0.3
    twist(channel, b1, b2, "x_p", "x_n", -span, span)
    loq_port = 7.7
    channel.track("LOQ_P", -loq_port - 0.3, -0.6, *b3)
    channel.track("LOQ_N", 0.6, loq_port + 0.3, *b3)
    for net, x, side, y in i_row.straps:
        if side == "up":
            channel.strap(net, x, y, b2[1])
    for row in q_rows:
        for net, x, side, y in row.straps:
            if side == "down":
                channel.strap(net, x, y, b1[0])
        for net, x, side, y in row.pad_straps:
            if side == "down":
                channel.strap(net, x, y, b3[0])

    # channel C: LOQ track (N left, P right) and the tails
    channel = Channel(d)
    r_gap = 2.0
    r_tails = 3.0
    r_outer = r_gap / 2 + 2 * 6.2 + r_tails
    tail_span = r_outer - 6.2 + 2.2 + 0.2
    loq_span = -q_rows[0].column(2) + 0.3
    channel.track("LOQ_N", -loq_span, -1.3, *c1)
    channel.track("LOQ_P", 1.3, loq_span, *c1)
    channel.track("tail_a", -tail_span, tail_span, *c2)
    channel.track("tail_b", -tail_span, tail_span, *c3)
    for row in q_rows:
        for net, x, side, y in row.straps:
            if side == "up":
                channel.strap(net, x, y, c3[1])
        for net, x, side, y in row.pad_straps:
            if side == "up":
                channel.strap(net, x, y, c1[1])

    # LOQ crossing in the gap between the q strips: both rise on met2, N crosses over P on met3
    d.box("met2", -1.2, b3[0], -0.6, c0[1])
    d.box("met2", -1.2, c0[0], 1.9, c0[1])
    d.box("met2", 1.3, c0[0], 1.9, c1[1])
    d.box("met2", 0.6, b3[0], 1.2, c0[0] - 0.5)
    d.box("met3", 0.6, c0[0] - 1.1, 1.2, c1[1])
    d.box("met3", -1.9, c1[0], 1.2, c1[1])
    d.via2(0.6, c0[0] - 1.1, 1.2, c0[0] - 0.5)
    d.via2(-1.9, c1[0], -1.3, c1[1])

    # degeneration resistors: tail heads face each other, so each tail sees the same neighbours
    source_heads = []
    for left_net, right_net, x0 in (("sb_n", "tail_b", -r_outer), ("tail_a", "sa_p", -r_gap / 2 - 6.2)):
        left = resistor(d, x0, r_y, left_net, right_net)
        right = resistor(d, -x0 - 6.2, r_y, rf_swap.get(right_net, right_net), rf_swap.get(left_net, left_net))
        for heads in (left, right):
            for name, (hx0, hx1, hy0, hy1) in heads.items():
                if name.startswith("tail"):
                    d.box("met3", hx0, c2[0], hx1, hy0)
                    track = c2 if name == "tail_a" else c3
                    d.via2(hx0, track[0], hx1, track[1])
                else:
                    d.box("met3", hx0, hy1, hx1, d2[1])
                    source_heads.append((name, hx0, hx1))
    rpm = (-r_outer - 0.2, r_y - 0.2, r_outer + 0.2, r_y + 20.2)
    d.box("rpm", *rpm)
    d.box("psdm", rpm[0] + 0.09, rpm[1] + 0.09, rpm[2] - 0.09, rpm[3] - 0.09)
    d.box("npc", rpm[0] + 0.1, rpm[1] + 0.1, rpm[2] - 0.1, rpm[3] - 0.1)

    # channel D: source tracks, each on its own side of the axis
    channel = Channel(d)
    span = -rf_rows[-2].x0 + 0.3
    channel.track("sa_p", -span, -0.3, *d1)
    channel.track("sa_n", 0.3, span, *d1)
    channel.track("sb_n", -span, -0.3, *d2)
    channel.track("sb_p", 0.3, span, *d2)
    for name, hx0, hx1 in source_heads:
        track = d1 if name.startswith("sa") else d2
        d.via2(hx0, track[0], hx1, track[1])
    for row in rf_rows:
        for net, x, side, y in row.straps:
            if side == "down":
                channel.strap(net, x, y, d1[0])

    # channel E: outputs, each on its own side, and the GRF pair twisted at the axis
    channel = Channel(d)
    channel.track("OUT_N", -span, -0.5, *e1)
    channel.track("OUT_P", 0.5, span, *e1)
    twist(channel, e2, e3, "GRF_P", "GRF_N", -span, span)
    for row in rf_rows:
        for net, x, side, y in row.straps:
            if side == "up":
                channel.strap(net, x, y, e1[1])
        for net, x, side, y in row.pad_straps:
            channel.strap(net, x, y, e3[1])

    # ports on met3, mirrored pairs
    ports = [("LOI_P", -2.5, a1, 0.0), ("LOI_N", 2.5, a1, 0.0),
             ("LOQ_P", -loq_port, b3, 0.0), ("LOQ_N", loq_port, b3, 0.0),
             ("GRF_P", -5.0, e2, top), ("GRF_N", 5.0, e2, top),
             ("OUT_N", -15.0, e1, top), ("OUT_P", 15.0, e1, top)]
    for name, x, track, end in ports:
        d.box("met3", x - 0.3, min(track[0], end), x + 0.3, max(track[1], end))
        d.via2(x - 0.3, track[0], x + 0.3, track[1])
        d.label("met3", name, x, end + (0.3 if end == 0 else -0.3))

    d.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_core.gds")
