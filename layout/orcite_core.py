"""Orcite core layout"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Substrate": (40, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Source array
UNIT_W, UNIT_L = "0.4u", "8u"
ROW = 610          # Act.b space between rows of 0.4 um units
BITS = 8


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.text = {key: self.layout.layer(*value) for key, value in TEXT.items()}
        self.cells = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, name, x, y):
        self.top.shapes(self.text[layer]).insert(pya.Text(name, x, y))

    def pcell(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer, trans):
        boxes = []
        for item in cell.begin_shapes_rec(self.index[layer]).each():
            if not item.shape().is_text():
                boxes.append(item.shape().bbox().transformed(item.trans()).transformed(trans))
        return boxes

    # Vias with their landing pads
    def via(self, lower, x, y):
        """A via from metal lower to the metal above, centred at (x, y), with square pads of minimum area."""
        upper = METALS[METALS.index(lower) + 1]
        cut = VIAS[METALS.index(lower)]
        self.rect(cut, x - 95, y - 95, x + 95, y + 95)
        for metal in (lower, upper):
            half = 155 if metal == "Metal1" else 190
            self.rect(metal, x - half, y - half, x + half, y + half)

    def stack(self, lower, upper, x, y):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y)


class Mirror:
    """Draws through to a Drawing, mirrored about the vertical line x = axis."""

    def __init__(self, drawing, axis):
        self.drawing, self.axis = drawing, axis

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(layer, 2 * self.axis - x1, y1, 2 * self.axis - x2, y2)

    def label(self, layer, name, x, y):
        self.drawing.label(layer, name, 2 * self.axis - x, y)

    def pcell(self, kind, **parameters):
        return self.drawing.pcell(kind, **parameters)

    def place(self, cell, trans):
        self.drawing.place(cell, pya.Trans(2 * self.axis, 0) * pya.Trans.M90 * trans)

    def shapes_of(self, cell, layer, trans):
        return self.drawing.shapes_of(cell, layer, trans)

    def via(self, lower, x, y):
        self.drawing.via(lower, 2 * self.axis - x, y)

    def stack(self, lower, upper, x, y):
        self.drawing.stack(lower, upper, 2 * self.axis - x, y)


class Turn(Mirror):
    """Draws through to a Drawing, turned by 180 degrees about (axis, level)."""

    def __init__(self, drawing, axis, level):
        super().__init__(drawing, axis)
        self.level = level

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(layer, 2 * self.axis - x1, 2 * self.level - y1, 2 * self.axis - x2, 2 * self.level - y2)

    def label(self, layer, name, x, y):
        self.drawing.label(layer, name, 2 * self.axis - x, 2 * self.level - y)

    def place(self, cell, trans):
        self.drawing.place(cell, pya.Trans(2 * self.axis, 2 * self.level) * pya.Trans.R180 * trans)

    def via(self, lower, x, y):
        self.drawing.via(lower, 2 * self.axis - x, 2 * self.level - y)

    def stack(self, lower, upper, x, y):
        self.drawing.stack(lower, upper, 2 * self.axis - x, 2 * self.level - y)


class Mos:
    """One PCell transistor with a contacted poly bar that joins its gates."""

    def __init__(self, drawing, kind, w, l, ng, x, y, gate="top", mirror=False, lift=200):
        cell = drawing.pcell(kind, w=w, l=l, ng=ng)
        trans = pya.Trans.M0 if gate == "bottom" else pya.Trans.R0
        if mirror:
            width = cell.bbox_per_layer(drawing.index["Activ"]).right
            trans = pya.Trans(width, 0) * pya.Trans.M90 * trans
        trans = pya.Trans(x, y) * trans
        drawing.place(cell, trans)
        self.drawing, self.kind = drawing, kind
        active = drawing.shapes_of(cell, "Activ", trans)
        self.active = active[0]
        for box in active[1:]:
            self.active += box
        metal = {(box.left, box.bottom, box.right, box.top) for box in drawing.shapes_of(cell, "Metal1", trans)}
        self.contacts = sorted((pya.Box(*item) for item in metal), key=lambda box: box.left)
        self.gates = sorted(drawing.shapes_of(cell, "GatPoly", trans), key=lambda box: box.left)
        self.gates = [box for i, box in enumerate(self.gates) if i == 0 or box != self.gates[i - 1]]
        self.gate_side = gate
        self.lift = lift
        self.bar = self._gate_bar()

    def _gate_bar(self):
        """Join the fingers with a poly bar beyond the active and contact it; returns its Metal1 box."""
        d = self.drawing
        left, right = self.gates[0].left, self.gates[-1].right
        middle = (left + right) // 2
        left, right = min(left, middle - 150), max(right, middle + 150)
        metal_edge = max(box.top for box in self.contacts) if self.gate_side == "top" else min(box.bottom for box in self.contacts)
        if self.gate_side == "top":
            cut = max(self.active.top + 140, metal_edge + 190) + self.lift
            d.rect("GatPoly", left, self.active.top + 70, right, cut + 230)
            for gate in self.gates:
                d.rect("GatPoly", gate.left, gate.bottom, gate.right, cut)
            low, high = cut, cut + 160
        else:
            cut = min(self.active.bottom - 140, metal_edge - 190) - self.lift
            d.rect("GatPoly", left, cut - 230, right, self.active.bottom - 70)
            for gate in self.gates:
                d.rect("GatPoly", gate.left, cut, gate.right, gate.top)
            low, high = cut - 160, cut
        centres = [(gate.left + gate.right) // 2 for gate in self.gates]
        if right - left < 160 + 140:
            centres = [(left + right) // 2]
        placed = []
        for x in centres:
            x = min(max(x, left + 150), right - 150)
            if not placed or x - placed[-1] >= 340:
                placed.append(x)
        for x in placed:
            d.rect("Cont", x - 80, low, x + 80, high)
        bar = pya.Box(min(left, placed[0] - 150), low - 10, max(right, placed[-1] + 150), high + 10)
        d.rect("Metal1", bar.left, bar.bottom, bar.right, bar.top)
        return bar

    @staticmethod
    def centre(box):
        return (box.left + box.right) // 2, (box.bottom + box.top) // 2

    @property
    def sources(self):
        return self.contacts[0::2]

    @property
    def drains(self):
        return self.contacts[1::2]


# Rows from the centre outward: bit 0 nearest the band, a dummy row after each of bits 0 and 1 and at the
# outer end, so that no two bits' jogs run in neighbouring rows
GROUP_ROWS = [(0, 1), (2, 3), (4, 6), (6, 10), (10, 18), (18, 34), (34, 66), (66, 130)]
DUMMY_ROW = 130
TRUNK_PITCH = 1000   # wide pitch keeps the coupling between source nodes low
CHANNEL = 3000       # between the banks' trunks, for the core nodes' risers
TIE = 600


def quadrant_nets(bank, has_bit0):
    nets = {row: None for row in range(DUMMY_ROW + 1)}
    for bit, (first, last) in enumerate(GROUP_ROWS):
        for row in range(first, last):
            nets[row] = f"s{bank}{bit}" if bit or has_bit0 else None
    nets[DUMMY_ROW] = None
    return nets


class Array:
    """Both banks' unit sources in four quadrants about the band, with the trunk spine between the columns."""

    def __init__(self, d, x0, y_upper, y_lower, trunks):
        self.d = d
        self.unit = d.pcell("nmos", w=UNIT_W, l=UNIT_L, ng=1)
        self.tie_left = x0
        self.left = x0 + TIE + 500
        self.spine = self.left + 9800
        half = len(trunks) // 2
        self.trunk_x = {net: self.spine + TRUNK_PITCH * index + (CHANNEL if index >= half else 0)
                        for index, net in enumerate(trunks)}
        self.centre = self.spine + TRUNK_PITCH * (half - 1) + (TRUNK_PITCH + CHANNEL) // 2
        self.right = 2 * self.centre - self.left - 8680
        self.tie_right = self.right + 8680 + 500
        self.width = self.tie_right + TIE - x0
        self.y_upper, self.y_lower = y_upper, y_lower
        self.jogs = {}   # net -> list of (x, y) where a jog meets its trunk
        quadrants = [("left", 1, quadrant_nets("a", True)), ("right", 1, quadrant_nets("b", True)),
                     ("left", -1, quadrant_nets("b", False)), ("right", -1, quadrant_nets("a", False))]
        for side, direction, nets in quadrants:
            self.quadrant(side, direction, nets)

    def row_y(self, direction, row):
        """Bottom of a row's active."""
        return self.y_upper + ROW * row if direction > 0 else self.y_lower - ROW * row - 400

    def quadrant(self, side, direction, nets):
        d = self.d
        rows = range(DUMMY_ROW + 1)
        x = self.left if side == "left" else self.right
        trans = pya.Trans.R0 if side == "left" else pya.Trans.M90
        shift = 0 if side == "left" else 8680
        for row in rows:
            d.place(self.unit, pya.Trans(x + shift, self.row_y(direction, row)) * trans)
        low = min(self.row_y(direction, row) for row in rows)
        high = max(self.row_y(direction, row) for row in rows) + 400

        # Source rail and substrate tie
        tie = self.tie_left if side == "left" else self.tie_right
        d.rect("Activ", tie, low, tie + TIE, high)
        d.rect("pSD", tie - 30, low - 30, tie + TIE + 30, high + 30)
        d.rect("Substrate", tie, low, tie + TIE, high)
        for y in range(low + 200, high - 200, 500):
            d.rect("Cont", tie + 220, y, tie + 380, y + 160)
        source = (x + 70, x + 230) if side == "left" else (x + 8450, x + 8610)
        d.rect("Metal1", min(tie + 50, source[0]), low, max(tie + TIE - 50, source[1]), high)

        # Drain straps, one for each group of rows, and a jog to the group's trunk
        drain = (x + 8450, x + 8610) if side == "left" else (x + 70, x + 230)
        row = 0
        while row <= DUMMY_ROW:
            net = nets[row]
            end = row
            while end + 1 <= DUMMY_ROW and nets[end + 1] == net and net is not None:
                end += 1
            ys = [self.row_y(direction, r) for r in (row, end)]
            d.rect("Metal1", drain[0], min(ys), drain[1], max(ys) + 400)
            jog_y = self.row_y(direction, (row + end) // 2) + 200
            if net is None:
                self.tie_drain(side, drain, jog_y, x)
            else:
                self.jog(side, direction, drain, jog_y, net)
            row = end + 1

        # Gate sheet contacted beyond the outer dummy row
        outer = self.row_y(direction, DUMMY_ROW)
        if direction > 0:
            cut = outer + 590
            d.rect("GatPoly", x + 340 if side == "left" else x + 340, outer + 400, x + 8340, cut + 230)
            bar = (cut - 10, cut + 170)
        else:
            cut = outer - 190 - 160
            d.rect("GatPoly", x + 340, cut - 70, x + 8340, outer)
            bar = (cut - 10, cut + 170)
        for cx in range(x + 700, x + 8000, 500):
            d.rect("Cont", cx, bar[0] + 10, cx + 160, bar[0] + 170)
        d.rect("Metal1", x + 500, bar[0], x + 8180, bar[1])
        self.gate_bars = getattr(self, "gate_bars", []) + [(side, direction, pya.Box(x + 500, bar[0], x + 8180, bar[1]))]

    def jog(self, side, direction, drain, y, net):
        """Metal2 from a drain strap to its trunk."""
        d = self.d
        trunk = self.trunk_x[net]
        if side == "left":
            start = drain[1] + 100
            d.rect("Metal1", drain[0], y - 200, start + 155, y + 200)
            d.via("Metal1", start, y)
            d.rect("Metal2", start, y - 100, trunk + 250, y + 100)
        elif direction > 0:
            start = drain[0] - 100
            d.rect("Metal1", start - 155, y - 200, drain[1], y + 200)
            d.via("Metal1", start, y)
            d.rect("Metal2", trunk - 250, y - 100, start, y + 100)
        else:
            # Below the band the right side's jogs cross the left side's, so they go on Metal4
            start = drain[0] - 100
            d.rect("Metal1", start - 155, y - 200, drain[1], y + 200)
            d.stack("Metal1", "Metal4", start, y)
            d.rect("Metal4", trunk - 190, y - 100, start, y + 100)
            d.via("Metal3", trunk, y)
        if side == "left" or direction > 0:
            d.rect("Via2", trunk - 95, y - 95, trunk + 95, y + 95)
        self.jogs.setdefault(net, []).append(y)

    def tie_drain(self, side, drain, y, x):
        """A dummy's drain goes over its own gate to the source rail."""
        d = self.d
        if side == "left":
            d.rect("Metal1", drain[0], y - 200, drain[1], y + 200)
            d.via("Metal1", (drain[0] + drain[1]) // 2, y)
            d.rect("Metal2", x + 150, y - 100, (drain[0] + drain[1]) // 2, y + 100)
            d.via("Metal1", x + 150, y)
        else:
            d.via("Metal1", (drain[0] + drain[1]) // 2, y)
            d.rect("Metal2", (drain[0] + drain[1]) // 2, y - 100, x + 8530, y + 100)
            d.via("Metal1", x + 8530, y)

    def draw_trunks(self, taps, bridge):
        """Metal3 trunks between each net's farthest jogs and cascode taps, on Metal5 across the core's rows."""
        d = self.d
        for net, x in self.trunk_x.items():
            ys = self.jogs.get(net, []) + taps[net]
            low, high = min(ys) - 200, max(ys) + 200
            if high <= bridge[0] or low >= bridge[1]:
                d.rect("Metal3", x - 100, low, x + 100, high)
                continue
            d.rect("Metal3", x - 100, low, x + 100, bridge[0] + 200)
            d.rect("Metal3", x - 100, bridge[1] - 200, x + 100, high)
            d.stack("Metal3", "Metal5", x, bridge[0])
            d.stack("Metal3", "Metal5", x, bridge[1])
            d.rect("Metal5", x - 100, bridge[0] - 145, x + 100, bridge[1] + 145)


# Band between the halves of the array
CASCODE_FINGERS = [1, 1, 1, 1, 2, 4, 8, 16]
BAND_ROW = 1800


def cascode_row(p, array, bank, bit, y):
    """One bank's cascode of a bit, drawn for bank a and mirrored for bank b."""
    fingers = CASCODE_FINGERS[bit]
    riser = array.centre - 750
    width = 300 + 940 * fingers

    # Keep the core node's rail short: the device ends just short of the riser
    mos = Mos(p, "nmos", f"{0.15 * fingers:.2f}u", "0.5u", fingers, riser - 600 - width, y)

    # Drains to the core node's riser
    drain_y = y + 150
    for box in mos.drains:
        p.via("Metal1", Mos.centre(box)[0], drain_y)
    p.rect("Metal2", Mos.centre(mos.drains[0])[0] - 145, drain_y - 100, riser + 150, drain_y + 100)
    p.rect("Via2", riser - 95, drain_y - 95, riser + 95, drain_y + 95)

    # Sources to the bit's trunk
    rail = (y - 605, y - 295)
    trunk = array.trunk_x[f"sa{bit}"]
    for box in mos.sources:
        p.rect("Metal1", box.left, rail[0], box.right, box.bottom)
    p.rect("Metal1", min(mos.sources[0].left, trunk - 145), rail[0], max(mos.sources[-1].right, trunk + 145), rail[1])
    p.stack("Metal1", "Metal3", trunk, (rail[0] + rail[1]) // 2)

    # Gate to the bit's driver line
    gate_x = array.left + 1400 + 850 * bit
    bar = mos.bar
    p.rect("Metal1", min(bar.left, gate_x - 145), bar.bottom, max(bar.right, gate_x + 145), bar.top)
    gate_y = (bar.bottom + bar.top) // 2
    p.stack("Metal1", "Metal4", gate_x, gate_y)
    return gate_x, gate_y


def pair_half(p, array, y, own, other):
    """The left half of the pair block, drawn for out_a; the right half is its mirror image for out_b.

    Each half holds one A device in the upper NMOS row and one B device in the lower, so the rows read
    A B over B A about the centre, and every wire of out_a is the mirror image of one of out_b.
    Returns the heights that the shared rails and lines need.
    """
    c = array.centre
    n2 = y                 # lower NMOS row, gates below
    n1 = y + 810           # upper NMOS row, gates above; the tail rail lies between them
    p1 = n1 + 4800         # lower PMOS row, gates below
    p2 = p1 + 1900         # upper PMOS row, gates above; the VDD rail and its tap lie between them
    tail = (n2 + 250, n2 + 560)
    vdd = (p1 + 600, p1 + 1300)
    own_x, other_x = c - 1500, c - 500     # vertical Metal2 lines of this side's node and the other's
    left = c - 3240

    def to_own(x, level):
        p.via("Metal1", x, level)
        p.rect("Metal2", x - 190, level - 190, own_x + 100, level + 190)

    def to_other(x, level):
        p.stack("Metal1", "Metal3", x, level)
        p.rect("Metal3", x - 190, level - 100, other_x + 190, level + 100)
        p.via("Metal2", other_x, level)

    def gate_point(mos):
        x = Mos.centre(mos.contacts[0])[0] + 80
        bar = mos.bar
        p.rect("Metal1", min(bar.left, x - 155), bar.bottom, max(bar.right, x + 155), bar.top)
        return x, (bar.bottom + bar.top) // 2

    def dummy(mos, rail, up):
        source, drain = mos.contacts
        for box in (source, drain):
            p.rect("Metal1", box.left, min(box.top, rail[0]) if up else rail[1], box.right,
                   rail[0] if up else box.bottom)
        bar = mos.bar
        p.rect("Metal1", min(bar.left, source.left), bar.bottom, max(bar.right, source.right), bar.top)
        p.rect("Metal1", source.left, min(source.bottom, bar.top), source.right, max(source.top, bar.bottom))

    # NMOS rows: A over B, dummies outside
    a = Mos(p, "nmos", "0.5u", "0.3u", 1, left + 60, n1)
    b = Mos(p, "nmos", "0.5u", "0.3u", 1, left + 60, n2, gate="bottom")
    for mos, up in ((a, False), (b, True)):
        source = mos.contacts[0]
        if up:
            p.rect("Metal1", source.left, source.top, source.right, tail[0])
        else:
            p.rect("Metal1", source.left, tail[1], source.right, source.bottom)
    to_own(Mos.centre(a.contacts[1])[0], Mos.centre(a.contacts[1])[1])
    to_other(*gate_point(a))
    to_other(Mos.centre(b.contacts[1])[0], Mos.centre(b.contacts[1])[1])
    to_own(*gate_point(b))
    dummy(Mos(p, "nmos", "0.5u", "0.3u", 1, c - 4500, n1), tail, False)
    dummy(Mos(p, "nmos", "0.5u", "0.3u", 1, c - 4500, n2, gate="bottom"), tail, True)

    # Half of the footer, sources out to the substrate tie
    foot = Mos(p, "nmos", "1u", "0.13u", 1, c - 5900, n2, gate="bottom")
    source, drain = foot.contacts
    p.rect("Metal1", drain.left, drain.top, drain.right, tail[0])
    source_x, source_y = Mos.centre(source)
    p.via("Metal1", source_x, source_y)
    p.rect("Metal2", array.tie_left + TIE // 2 - 190, source_y - 190, source_x + 190, source_y + 190)
    p.via("Metal1", array.tie_left + TIE // 2, source_y)
    foot_x, foot_y = gate_point(foot)
    p.stack("Metal1", "Metal4", foot_x, foot_y)
    p.rect("Metal4", foot_x - 190, foot_y - 100, c, foot_y + 100)
    p.rect("Metal1", c - 5900 + 70, tail[0], c, tail[1])

    # PMOS rows: A over B as in the NMOS rows, precharge and dummies outside
    pa = Mos(p, "pmos", "0.25u", "0.3u", 1, left, p1, gate="bottom")
    pb = Mos(p, "pmos", "0.25u", "0.3u", 1, left, p2)
    pre = Mos(p, "pmos", "0.3u", "0.13u", 1, c - 4500, p1, gate="bottom")
    for mos, up in ((pa, True), (pre, True), (pb, False)):
        source = mos.contacts[0]
        if up:
            p.rect("Metal1", source.left, source.top, source.right, vdd[0])
        else:
            p.rect("Metal1", source.left, vdd[1], source.right, source.bottom)
    drain_x, drain_y = Mos.centre(pa.contacts[1])
    to_own(drain_x, drain_y)
    pre_x = Mos.centre(pre.contacts[1])[0]
    p.via("Metal1", pre_x, drain_y)
    p.rect("Metal2", pre_x - 190, drain_y - 190, drain_x, drain_y + 190)
    to_other(*gate_point(pa))
    to_other(*Mos.centre(pb.contacts[1]))
    to_own(*gate_point(pb))
    pre_gate_x = Mos.centre(pre.contacts[0])[0] - 80
    bar = pre.bar
    p.rect("Metal1", min(bar.left, pre_gate_x - 155), bar.bottom, bar.right, bar.top)
    pre_y = (bar.bottom + bar.top) // 2
    p.stack("Metal1", "Metal4", pre_gate_x, pre_y)
    p.rect("Metal4", pre_gate_x - 190, pre_y - 100, c, pre_y + 100)
    dummy(Mos(p, "pmos", "0.25u", "0.3u", 1, c - 5900, p1, gate="bottom"), vdd, True)
    dummy(Mos(p, "pmos", "0.25u", "0.3u", 1, c - 4500, p2), vdd, False)

    # VDD rail with its well tap, wells and implant
    p.rect("Metal1", c - 5900, vdd[0], c, vdd[1])
    p.rect("Activ", c - 5800, vdd[0] + 50, c, vdd[1] - 50)
    for x in range(c - 5600, c - 200, 500):
        p.rect("Cont", x, vdd[0] + 270, x + 160, vdd[0] + 430)
    p.rect("NWell", c - 6300, p1 - 1000, c, p2 + 1300)
    p.rect("pSD", c - 6080, p1 - 600, c, p1 + 300)
    p.rect("pSD", c - 6080, p2 - 300, c, p2 + 600)

    # This side's node line and the other's
    low_own, high = n2 - 1300, p2 + 1000
    p.rect("Metal2", own_x - 100, low_own, own_x + 100, high)
    p.rect("Metal2", other_x - 100, n2 - 450, other_x + 100, p2 + 400)
    return {"n1": n1, "n2": n2, "p1": p1, "p2": p2, "vdd": (vdd[0] + vdd[1]) // 2, "vdd_x": c - 5600,
            "joint": n2 - 1000, "foot": (foot_x, foot_y), "pre": (pre_gate_x, pre_y), "top": high + 400}


def pair_block(d, array, y):
    """Cross-coupled pair, precharge and footer in two mirrored halves joined by crossed bridges."""
    c = array.centre
    rows = pair_half(d, array, y, "out_a", "out_b")
    pair_half(Mirror(d, c), array, y, "out_b", "out_a")

    # Bridges: each node crosses once on Metal3 and once on Metal4, so both see the same wiring
    base = rows["n1"] + 1650
    for level, (start, end), layer in ((base, (c - 1500, c + 500), "Metal3"),
                                       (base + 600, (c - 500, c + 1500), "Metal4"),
                                       (base + 1200, (c - 500, c + 1500), "Metal3"),
                                       (base + 1800, (c - 1500, c + 500), "Metal4")):
        for x in (start, end):
            d.stack("Metal2", layer, x, level)
        d.rect(layer, start - 190, level - 100, end + 190, level + 100)
    d.label("Metal2", "out_a", c - 1500, rows["n1"])
    d.label("Metal2", "out_b", c + 1500, rows["n1"])
    d.label("Metal4", "foot", c, rows["foot"][1])
    d.label("Metal4", "pre_n", c, rows["pre"][1])
    d.label("Metal1", "VDD", c, rows["vdd"])
    return {"top": rows["top"], "vdd": rows["vdd"], "vdd_x": rows["vdd_x"], "joint": rows["joint"],
            "bottom": rows["n2"] - 2000}


def risers(d, array, low, rails):
    """Core node risers from the cascode rows up the channel to each node's line."""
    c = array.centre
    for frame in (d, Mirror(d, c)):
        frame.rect("Metal3", c - 850, low - 200, c - 650, rails["joint"] + 100)
        frame.rect("Metal3", c - 1690, rails["joint"] - 190, c - 650, rails["joint"] + 190)
        frame.via("Metal2", c - 1500, rails["joint"])


# Trim bit inverters and cascode gate drivers of one bank
def logic_block(p, array, bank, y):
    """Drawn for bank a above the array; bank b is the same turned about the array's centre.

    Returns the Metal4 jog of each bit's driver line and the rails' heights.
    """
    vss = (y - 540, y - 360)
    driver_y = y + 1500          # the drivers' PMOS gates share the NMOS gate bars
    vcasc = (driver_y + 400, driver_y + 580)
    inverter_y = driver_y + 4200
    vdd = (inverter_y + 400, inverter_y + 580)
    x = array.left
    jogs = {}
    right = x
    for bit in range(BITS):
        fingers = CASCODE_FINGERS[bit]
        inv_n = Mos(p, "nmos", "0.15u", "0.13u", 1, x, y)
        inv_p = Mos(p, "pmos", "0.15u", "0.13u", 1, x, inverter_y, gate="bottom")
        drive = x + 1900
        width = f"{0.15 * fingers:.2f}u"
        drv_n = Mos(p, "nmos", width, "0.13u", fingers, drive, y)
        drv_p = Mos(p, "pmos", width, "0.13u", fingers, drive, driver_y, gate="bottom")

        # Sources to the rails
        for box in (inv_n.sources + drv_n.sources):
            p.rect("Metal1", box.left, vss[0], box.right, box.bottom)
        for box in drv_p.sources:
            p.rect("Metal1", box.left, box.top, box.right, vcasc[1])
        for box in inv_p.sources:
            p.rect("Metal1", box.left, box.top, box.right, vdd[1])

        # Input to both inverter gates
        source_x = Mos.centre(inv_n.sources[0])[0]
        gate_x = source_x - 100
        for mos in (inv_n, inv_p):
            bar = mos.bar
            p.rect("Metal1", min(bar.left, gate_x - 155), bar.bottom, max(bar.right, gate_x + 155), bar.top)
            p.via("Metal1", gate_x, (bar.bottom + bar.top) // 2)
        low, high = Mos.centre(inv_n.bar)[1], Mos.centre(inv_p.bar)[1]
        p.rect("Metal2", gate_x - 100, low, gate_x + 100, high)
        p.label("Metal2", f"trim_{bank}{bit}", gate_x, (low + high) // 2)

        # Inverter output to both driver gates
        drain_x = Mos.centre(inv_n.drains[0])[0]
        n_y, p_y = Mos.centre(inv_n.drains[0])[1], Mos.centre(inv_p.drains[0])[1]
        p.via("Metal1", drain_x, n_y)
        p.via("Metal1", drain_x, p_y)
        p.rect("Metal2", drain_x - 100, n_y, drain_x + 100, p_y)
        bar_n, bar_p = drv_n.bar, drv_p.bar
        p.rect("Metal1", min(bar_n.left, bar_p.left), bar_n.bottom, max(bar_n.right, bar_p.right), bar_p.top)
        join_y = (bar_n.top + bar_p.bottom) // 2
        join_x = min(bar_n.left, bar_p.left) + 155
        p.via("Metal1", join_x, join_y)
        p.rect("Metal2", drain_x - 100, join_y - 100, join_x, join_y + 100)

        # Driver outputs to the bit's line
        end = max(box.right for box in drv_n.contacts) + 500
        for mos in (drv_n, drv_p):
            level = Mos.centre(mos.drains[0])[1]
            for box in mos.drains:
                p.via("Metal1", Mos.centre(box)[0], level)
            p.rect("Metal2", Mos.centre(mos.drains[0])[0] - 190, level - 190, end + 190, level + 190)
            p.via("Metal2", end, level)
        jog_y = y - 1400 - 700 * bit
        top_y = Mos.centre(drv_p.drains[0])[1]
        p.rect("Metal3", end - 100, jog_y, end + 100, top_y)
        p.via("Metal3", end, jog_y)
        jogs[bit] = (end, jog_y)
        right = end + 600
        x = right

    # Rails, wells and taps
    p.rect("Metal1", array.left - 200, vss[0], right, vss[1])
    p.rect("Activ", array.left - 200, vss[0] - 900, right, vss[0] - 300)
    p.rect("pSD", array.left - 230, vss[0] - 930, right + 30, vss[0] - 270)
    p.rect("Substrate", array.left - 200, vss[0] - 900, right, vss[0] - 300)
    p.rect("Metal1", array.left - 200, vss[0] - 850, right, vss[1])
    for cx in range(array.left, right - 400, 500):
        p.rect("Cont", cx, vss[0] - 680, cx + 160, vss[0] - 520)
    for rail, base, name in ((vcasc, driver_y, "vcasc"), (vdd, inverter_y, "VDD")):
        p.rect("Metal1", array.left - 200, rail[0], right, rail[1] + 700)
        p.rect("Activ", array.left - 100, rail[1] + 150, right - 100, rail[1] + 650)
        for cx in range(array.left, right - 400, 500):
            p.rect("Cont", cx, rail[1] + 320, cx + 160, rail[1] + 480)
        p.rect("NWell", array.left - 500, base - 600, right + 300, rail[1] + 1000)
    p.rect("pSD", array.left - 100, driver_y - 600, right - 300, driver_y + 300)
    p.rect("pSD", array.left - 100, inverter_y - 600, right - 300, inverter_y + 300)
    return {"jogs": jogs, "vss": vss, "vcasc": vcasc, "vdd": vdd, "right": right, "top": vdd[1] + 1000}


def main():
    out = ROOT / "build" / "gds" / "orcite_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    d = Drawing("orcite_core")
    print("layout: source array, band, pair and logic of orcite_core")
    trunks = [f"sa{bit}" for bit in reversed(range(BITS))] + [f"sb{bit}" for bit in range(BITS)]

    # Band rows above the lower half, whose top row ends at y = 0
    rows = {bit: 1500 + (BITS - 1 - bit) * BAND_ROW for bit in range(BITS)}
    pair_y = rows[0] + 3700
    layout_top = pair_y + 10500
    array = Array(d, 0, layout_top + 1500, 0, trunks)
    mirror = Mirror(d, array.centre)
    gates = {"a": {}, "b": {}}
    for bit, y in rows.items():
        gates["a"][bit] = cascode_row(d, array, "a", bit, y)
        gates["b"][bit] = cascode_row(mirror, array, "b", bit, y)
    rails = pair_block(d, array, pair_y)
    risers(d, array, rows[BITS - 1] + 150, rails)
    taps = {f"s{bank}{bit}": [y - 450] for bit, y in rows.items() for bank in "ab"}
    array.draw_trunks(taps, (pair_y - 2200, rails["top"] + 500))

    # Logic of bank a above the array, of bank b turned below it
    level = (layout_top + 1500) // 2
    outer = array.row_y(1, DUMMY_ROW) + 400
    logic_y = outer + 10000
    turn = Turn(d, array.centre, level)
    blocks = {"a": logic_block(d, array, "a", logic_y), "b": logic_block(turn, array, "b", logic_y)}
    c = array.centre

    # Driver lines from the cascode gates to the logic
    for bank, frame in (("a", d), ("b", turn)):
        for bit, (end, jog_y) in blocks[bank]["jogs"].items():
            gate_x, gate_y = gates[bank][bit]
            gate_y = gate_y if bank == "a" else 2 * level - gate_y
            frame.rect("Metal4", gate_x - 100, gate_y, gate_x + 100, jog_y + 100)
            frame.rect("Metal4", gate_x - 100, jog_y - 100, end + 100, jog_y + 100)

    # Substrate ties through the band and on to the logic's ground rails
    high = array.row_y(1, 0)
    for tie in (array.tie_left, array.tie_right):
        d.rect("Activ", tie, 0, tie + TIE, high)
        d.rect("pSD", tie - 30, -30, tie + TIE + 30, high + 30)
        d.rect("Substrate", tie, 0, tie + TIE, high)
        for y in range(200, high - 200, 500):
            d.rect("Cont", tie + 220, y, tie + 380, y + 160)
        d.rect("Metal1", tie + 50, 0, tie + TIE - 50, high)
    top_rail = blocks["a"]["vss"]
    d.rect("Metal1", array.tie_left + 50, array.row_y(1, DUMMY_ROW) + 400, array.tie_left + TIE - 50, top_rail[1])
    d.rect("Metal1", array.tie_left + 50, top_rail[0], array.left, top_rail[1])
    turn.rect("Metal1", array.tie_left + 50, array.row_y(1, DUMMY_ROW) + 400, array.tie_left + TIE - 50, top_rail[1])
    turn.rect("Metal1", array.tie_left + 50, top_rail[0], array.left, top_rail[1])
    d.rect("Metal2", array.tie_left + 150, 250, array.tie_right + TIE - 150, 450)
    d.via("Metal1", array.tie_left + TIE // 2, 350)
    d.via("Metal1", array.tie_right + TIE // 2, 350)
    d.label("Metal1", "VSS", array.tie_left + TIE // 2, 1000)

    # Gate sheets to vbias
    riser = {"vbias": array.tie_left - 1800, "VDD": array.tie_left - 3000, "vcasc": array.tie_left - 4200}
    bars = {(side, direction): box for side, direction, box in array.gate_bars}
    ends = []
    for direction in (1, -1):
        left, right = bars[("left", direction)], bars[("right", direction)]
        y = left.top + 600 if direction > 0 else left.bottom - 600
        for x in (left.left + 300, right.right - 300):
            d.rect("Metal1", x - 155, min(y, left.top), x + 155, max(y, left.bottom))
            d.via("Metal1", x, y)
        d.rect("Metal2", riser["vbias"] - 190, y - 100, right.right - 300, y + 100)
        d.stack("Metal2", "Metal5", riser["vbias"], y)
        ends.append(y)
        if direction > 0:
            d.label("Metal2", "vbias", left.left + 300, y)
    d.rect("Metal5", riser["vbias"] - 200, min(ends), riser["vbias"] + 200, max(ends))

    # Supplies of the logic to risers beside the array, joined across the band
    band_lines = {"VDD": rails["top"] + 600, "vcasc": rails["top"] + 1300}
    for name, line_y in band_lines.items():
        d.rect("Metal2", riser[name] - 190, line_y - 100, 2 * c - riser[name] + 190, line_y + 100)
        d.stack("Metal2", "Metal5", riser[name], line_y)
        d.stack("Metal2", "Metal5", 2 * c - riser[name], line_y)
    d.via("Metal1", rails["vdd_x"], rails["vdd"])
    d.rect("Metal2", rails["vdd_x"] - 190, rails["vdd"], rails["vdd_x"] + 190, band_lines["VDD"])
    for bank, frame in (("a", d), ("b", turn)):
        block = blocks[bank]
        for name, rail, x in (("VDD", block["vdd"], riser["VDD"]), ("vcasc", block["vcasc"], 2 * c - riser["vcasc"])):
            frame.rect("Metal1", min(x, array.left) - 190, rail[0], max(x, block["right"]) + 190, rail[1])
            frame.stack("Metal1", "Metal5", x, (rail[0] + rail[1]) // 2)
            line = band_lines[name] if bank == "a" else 2 * level - band_lines[name]
            frame.rect("Metal5", x - 200, line, x + 200, (rail[0] + rail[1]) // 2)
    d.label("Metal1", "vcasc", 2 * c - riser["vcasc"], sum(blocks["a"]["vcasc"]) // 2)

    # Write the GDS and its picture
    d.layout.write(str(out))
    print(f"wrote {out}")
    picture(out, ROOT / "doc" / "orcite_core_layout.png")

    # Measure LU.b and the wide-metal spacing on the written GDS
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import rules

    return rules.main(["rules.py", str(out), "orcite_core"])


def picture(gds, png):
    """A small picture of the layout for the documents."""
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT.parent / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 480, 900)
    print(f"wrote {png}")


if __name__ == "__main__":
    sys.exit(main())
