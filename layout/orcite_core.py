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

# Source unit
UNIT_L = "8u"
ROW = 610          # Act.b space between rows of 0.4 um units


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


class Flip(Mirror):
    """Draws through to a Drawing, mirrored about the horizontal line y = level."""

    def __init__(self, drawing, level):
        super().__init__(drawing, 0)
        self.level = level

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(layer, x1, 2 * self.level - y1, x2, 2 * self.level - y2)

    def label(self, layer, name, x, y):
        self.drawing.label(layer, name, x, 2 * self.level - y)

    def place(self, cell, trans):
        self.drawing.place(cell, pya.Trans(0, 2 * self.level) * pya.Trans.M0 * trans)

    def via(self, lower, x, y):
        self.drawing.via(lower, x, 2 * self.level - y)

    def stack(self, lower, upper, x, y):
        self.drawing.stack(lower, upper, x, 2 * self.level - y)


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


# Bank array: one column of two-finger rows about the bank's centre line
TIE = 600
PITCH = 17060          # width of a two-finger row, its shared contact in the middle
CENTRE_BITS = [3] * 8 + [2] * 4 + [1] * 2 + [0]
HALF_BLOCKS = [(4, 4), (5, 8), (6, 16), (7, 32)]    # bit and rows in each half, from the centre out


def column_rows():
    """Bit of every row from the bottom, None for the dummy rows at both ends.

    Bits 4 to 7 have half of their rows below the centre rows and half above, so every bit shares the
    bank's centroid. Each centre row holds one unit of bits 0 to 3 in its inner finger and a dummy in its
    outer finger.
    """
    upper = [bit for bit, rows in HALF_BLOCKS for _ in range(rows)]
    return [None] + upper[::-1] + [("centre", bit) for bit in CENTRE_BITS] + upper + [None]


class Plan:
    """Positions shared by the bank, band, pair and logic, for bank a left of the axis."""

    def __init__(self):
        self.rows = column_rows()
        self.tie = 0
        self.left = TIE + 500
        self.right = self.left + PITCH
        self.drain_x = self.left + 8530
        self.inner_x = self.left + 16910
        # Trunks move further apart with the bit, since the long trunks of the high bits couple most
        self.trunk_x = {bit: self.drain_x + offset for bit, offset in ((4, 1000), (5, 2200), (6, 3600), (7, 5200))}
        self.jog_x = self.right + 300
        self.band_left = self.right + 700
        self.riser = self.band_left + 1090          # over every cascode's first drain
        self.centre = self.band_left + 7820 + 1350
        self.tie_left = self.centre - 7400        # tie beside the pair, where the footer sources land
        self.top = self.row_y(len(self.rows) - 1) + 400
        self.level = self.top // 2                # centre line of the array
        first = self.rows.index(("centre", 3))
        self.centre_rows = range(first, first + len(CENTRE_BITS))

        # Cascode rows of the band, bit 0's source rail level with bit 0's unit
        self.band_bits = [7, 7, 5, 4, 3, 2, 1, 0, 6]
        top_unit = self.row_y(self.centre_rows[-1])
        self.band_y = [top_unit + 650 + BAND_ROW * (row - 7) for row in range(len(self.band_bits))]

    @staticmethod
    def row_y(row):
        return ROW * row


def bank_column(p, plan):
    """Unit rows, drain straps, source trunks and the VSS straps of one bank."""
    unit = p.pcell("nmos", w="0.8u", l=UNIT_L, ng=2)
    rows = plan.rows
    x0 = plan.left
    for row in range(len(rows)):
        p.place(unit, pya.Trans(x0, plan.row_y(row)))

    # Outer VSS strap to the tie
    p.rect("Metal1", plan.tie + 50, 0, x0 + 230, plan.top)

    # Inner VSS straps above and below the centre rows
    low, high = plan.centre_rows[0], plan.centre_rows[-1]
    p.rect("Metal1", x0 + 16830, 0, x0 + 16990, plan.row_y(low - 1) + 400)
    p.rect("Metal1", x0 + 16830, plan.row_y(high + 1), x0 + 16990, plan.top)

    # Shared contacts of the centre rows to VSS
    p.rect("Metal1", x0 + 8450, plan.row_y(low), x0 + 8610, plan.row_y(high) + 400)
    middle = plan.row_y((low + high) // 2) + 200
    p.via("Metal1", plan.drain_x, middle)
    p.rect("Metal2", x0 + 150, middle - 100, plan.drain_x, middle + 100)
    p.via("Metal1", x0 + 150, middle)

    # Drain straps, each jogged from its inner row to the bit's trunk
    ends = {}
    row = 1
    while row < len(rows) - 1:
        bit = rows[row]
        end = row
        while rows[end + 1] == bit:
            end += 1
        if not isinstance(bit, tuple):
            p.rect("Metal1", x0 + 8450, plan.row_y(row), x0 + 8610, plan.row_y(end) + 400)
            inner = end if row < low else row
            y = plan.row_y(inner) + 200
            p.via("Metal1", plan.drain_x, y)
            p.rect("Metal2", plan.drain_x - 190, y - 100, plan.trunk_x[bit] + 100, y + 100)
            ends.setdefault(bit, []).append(y)
        else:
            p.rect("Metal1", x0 + 16830, plan.row_y(row), x0 + 16990, plan.row_y(end) + 400)
        row = end + 1
    for bit, (lower, upper) in ends.items():
        p.rect("Metal2", plan.trunk_x[bit] - 100, lower - 100, plan.trunk_x[bit] + 100, upper + 100)


def column_end(p, plan):
    """Gate bar, dummy row and vbias line at the top end of a column; the bottom end is drawn flipped."""
    x0 = plan.left
    active = plan.top
    dummy = plan.row_y(len(plan.rows) - 1) + 200

    # Poly bar across both gate sheets
    p.rect("GatPoly", x0 + 340, active + 80, x0 + 16720, active + 420)
    for x in range(x0 + 700, x0 + 16400, 500):
        p.rect("Cont", x, active + 190, x + 160, active + 350)
    p.rect("Metal1", x0 + 500, active + 180, x0 + 16560, active + 360)

    # Dummy row's shared contact to VSS
    p.via("Metal1", x0 + 150, dummy)
    p.via("Metal1", plan.drain_x, dummy)
    p.via("Metal1", plan.inner_x, dummy)
    p.rect("Metal2", x0 + 150, dummy - 100, plan.inner_x, dummy + 100)

    # vbias line to the axis
    line = active + 900
    for x in (x0 + 4000, x0 + 12500):
        p.rect("Metal1", x - 155, active + 180, x + 155, line)
        p.via("Metal1", x, line)
    p.rect("Metal2", x0 + 4000, line - 100, plan.centre, line + 100)
    return line


# Band of cascodes beside the centre rows, below the pair
CASCODE_FINGERS = [1, 1, 1, 1, 2, 4, 8, 16]
BAND_ROW = 1800


def strap_level(plan, bit, rail_y):
    """None when a source rail at rail_y can run straight onto the bit's inner contacts, else the
    middle of the bit's row nearest to it."""
    band = (rail_y - 155 - 180, rail_y + 155 + 180)
    touched = [row for row in range(len(plan.rows))
               if plan.row_y(row) < band[1] and plan.row_y(row) + 400 > band[0]]
    if touched and all(plan.rows[row] == ("centre", bit) for row in touched):
        return None
    rows = [row for row in plan.centre_rows if plan.rows[row] == ("centre", bit)]
    return min((plan.row_y(row) + 200 for row in rows), key=lambda level: abs(level - rail_y))


def cascode_row(p, plan, bit, y):
    """One cascode device of a bank; returns its gate contact for the driver line.

    Every cascode starts next to the column, so its source rail to the units' strap or the bit's trunk
    stays short and its first drain lies under the core node's riser. Bits 4 to 7 reach their trunks on
    Metal3.
    """
    fingers = min(CASCODE_FINGERS[bit], 8)        # bit 7 takes two rows
    mos = Mos(p, "nmos", f"{0.15 * fingers:.2f}u", "0.5u", fingers, plan.band_left, y)

    # Drains to the core node's riser
    drain_y = y + 150
    for box in mos.drains:
        p.via("Metal1", Mos.centre(box)[0], drain_y)
    p.rect("Metal2", plan.riser - 145, drain_y - 100, Mos.centre(mos.drains[-1])[0] + 145, drain_y + 100)
    p.rect("Via2", plan.riser - 95, drain_y - 95, plan.riser + 95, drain_y + 95)

    # Sources to the bit's strap or trunk
    rail = (y - 605, y - 295)
    for box in mos.sources:
        p.rect("Metal1", box.left, rail[0], box.right, box.bottom)
    rail_y = (rail[0] + rail[1]) // 2
    if bit < 4:
        level = strap_level(plan, bit, rail_y)
        if level is None:
            p.rect("Metal1", plan.left + 16830, rail[0], mos.sources[-1].right, rail[1])
        else:
            # Step outside the column to the nearest of the bit's rows
            p.rect("Metal1", plan.jog_x - 80, rail[0], mos.sources[-1].right, rail[1])
            p.rect("Metal1", plan.jog_x - 80, min(level, rail_y) - 80, plan.jog_x + 80, max(level, rail_y) + 80)
            p.rect("Metal1", plan.left + 16830, level - 80, plan.jog_x + 80, level + 80)
    else:
        source_x = Mos.centre(mos.sources[0])[0]
        p.rect("Metal1", mos.sources[0].left, rail[0], mos.sources[-1].right, rail[1])
        p.stack("Metal1", "Metal3", source_x, rail_y)
        trunk = plan.trunk_x[bit]
        p.rect("Metal3", trunk - 190, rail_y - 100, source_x + 190, rail_y + 100)
        p.via("Metal2", trunk, rail_y)

    # Gate contact at the bar's left end
    bar = mos.bar
    gate_x, gate_y = bar.left + 155, (bar.bottom + bar.top) // 2
    p.stack("Metal1", "Metal4", gate_x, gate_y)
    return gate_x, gate_y


def pair_half(p, array, y):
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
    rows = pair_half(d, array, y)
    pair_half(Mirror(d, c), array, y)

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
            "foot": rows["foot"], "bottom": rows["n2"] - 2000}


def risers(d, plan, low, rails):
    """Core node risers from the cascodes' first drains up to each node's line.

    The riser turns below the footer's gate line and meets the node's line, extended down to it.
    """
    c = plan.centre
    turn = rails["foot"][1] - 600
    for frame in (d, Mirror(d, c)):
        frame.rect("Metal3", plan.riser - 100, low - 200, plan.riser + 100, turn + 100)
        frame.rect("Metal3", plan.riser - 100, turn - 100, c - 1500, turn + 100)
        frame.via("Metal2", c - 1500, turn)
        frame.rect("Metal2", c - 1600, turn, c - 1400, rails["joint"])


# Trim bit inverters and cascode gate drivers of one bank
def logic_block(p, plan, bank, bits, y):
    """Bit inverters and cascode drivers of the given bits in one row, drawn for bank a above the array.

    The rails run on to the axis, where they meet bank b's. Returns the Metal4 jog of each bit's driver
    line and the rails' heights.
    """
    vss = (y - 540, y - 360)
    driver_y = y + 1500          # the drivers' PMOS gates share the NMOS gate bars
    vcasc = (driver_y + 400, driver_y + 580)
    inverter_y = driver_y + 4200
    vdd = (inverter_y + 400, inverter_y + 580)
    x = plan.left
    end_x = plan.centre
    jogs = {}
    right = x
    for index, bit in enumerate(bits):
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
        jog_y = y - 1400 - 700 * index
        top_y = Mos.centre(drv_p.drains[0])[1]
        p.rect("Metal3", end - 100, jog_y, end + 100, top_y)
        p.via("Metal3", end, jog_y)
        jogs[bit] = (end, jog_y)
        right = end + 600
        x = right

    # Rails, wells and taps
    p.rect("Activ", plan.left - 200, vss[0] - 900, end_x, vss[0] - 300)
    p.rect("pSD", plan.left - 230, vss[0] - 930, end_x, vss[0] - 270)
    p.rect("Substrate", plan.left - 200, vss[0] - 900, end_x, vss[0] - 300)
    p.rect("Metal1", plan.left - 200, vss[0] - 850, end_x, vss[1])
    for cx in range(plan.left, end_x - 400, 500):
        p.rect("Cont", cx, vss[0] - 680, cx + 160, vss[0] - 520)
    for rail, base, name in ((vcasc, driver_y, "vcasc"), (vdd, inverter_y, "VDD")):
        p.rect("Metal1", plan.left - 200, rail[0], end_x, rail[1] + 700)
        p.rect("Activ", plan.left - 100, rail[1] + 150, end_x, rail[1] + 650)
        for cx in range(plan.left, end_x - 400, 500):
            p.rect("Cont", cx, rail[1] + 320, cx + 160, rail[1] + 480)
        p.rect("NWell", plan.left - 500, base - 600, end_x, rail[1] + 1000)
    p.rect("pSD", plan.left - 100, driver_y - 600, end_x, driver_y + 300)
    p.rect("pSD", plan.left - 100, inverter_y - 600, end_x, inverter_y + 300)
    return {"jogs": jogs, "vss": vss, "vcasc": vcasc, "vdd": vdd, "right": right, "top": vdd[1] + 1000}


# Bits whose logic lies above and below the array. Each list is ordered so that no driver line crosses
# another on Metal4.
UPPER_BITS = [3, 2, 1, 0, 6]
LOWER_BITS = [4, 5, 7]


def driver_lines(p, plan, block, bits, gates, x):
    """Metal4 from each driver's jog across to its own column line and down to the bit's cascode gates."""
    for bit in bits:
        end, jog_y = block["jogs"][bit]
        p.rect("Metal4", min(x, end) - 100, jog_y - 100, max(x, end) + 100, jog_y + 100)
        levels = [gate_y for _, gate_y in gates[bit]]
        p.rect("Metal4", x - 100, min(levels) - 100, x + 100, jog_y + 100)
        for gate_x, gate_y in gates[bit]:
            p.rect("Metal4", x - 100, gate_y - 100, gate_x, gate_y + 100)
        x += 800


def main():
    out = ROOT / "build" / "gds" / "orcite_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    d = Drawing("orcite_core")
    plan = Plan()
    c = plan.centre
    print("layout: bank columns, cascode band, pair and logic of orcite_core")

    # Pair above the band, with the core node risers
    pair_y = plan.band_y[-1] + 4500
    rails = pair_block(d, plan, pair_y)
    risers(d, plan, plan.band_y[0] + 150, rails)

    logic_y = plan.top + 5500
    for bank, upper in (("a", d), ("b", Mirror(d, c))):
        lower = Flip(upper, plan.level)

        # Units, column ends and tie
        bank_column(upper, plan)
        vbias_line = column_end(upper, plan)
        column_end(lower, plan)
        upper.rect("Activ", plan.tie, 0, plan.tie + TIE, plan.top)
        upper.rect("pSD", plan.tie - 30, -30, plan.tie + TIE + 30, plan.top + 30)
        upper.rect("Substrate", plan.tie, 0, plan.tie + TIE, plan.top)
        for y in range(200, plan.top - 200, 500):
            upper.rect("Cont", plan.tie + 220, y, plan.tie + 380, y + 160)

        # Cascodes
        gates = {}
        for bit, y in zip(plan.band_bits, plan.band_y):
            gates.setdefault(bit, []).append(cascode_row(upper, plan, bit, y))

        # Logic above and below the array
        blocks = {}
        for frame, bits, name in ((upper, UPPER_BITS, "upper"), (lower, LOWER_BITS, "lower")):
            block = logic_block(frame, plan, bank, bits, logic_y)
            frame.rect("Metal1", plan.tie + 50, plan.top, plan.tie + TIE - 50, block["vss"][1])
            frame.rect("Metal1", plan.tie + 50, block["vss"][0] - 850, plan.left, block["vss"][1])
            blocks[name] = block
        driver_lines(upper, plan, blocks["upper"], UPPER_BITS, gates, plan.left + 1000)
        flipped = {bit: [(x, 2 * plan.level - y) for x, y in gates[bit]] for bit in LOWER_BITS}
        driver_lines(lower, plan, blocks["lower"], LOWER_BITS, flipped, plan.left + 5000)

        # Supply risers on Metal5 outside the ties, clear of the core nodes
        for name, x in (("vdd", plan.tie - 1500), ("vcasc", plan.tie - 2700)):
            rail = blocks["upper"][name]
            y = (rail[0] + rail[1]) // 2
            for frame in (upper, lower):
                frame.rect("Metal1", x - 190, rail[0], plan.left, rail[1])
                frame.stack("Metal1", "Metal5", x, y)
            upper.rect("Metal5", x - 200, 2 * plan.level - y, x + 200, y)
        upper.stack("Metal1", "Metal5", rails["vdd_x"], rails["vdd"])
        upper.rect("Metal5", plan.tie - 1700, rails["vdd"] - 200, rails["vdd_x"] + 200, rails["vdd"] + 200)
        if bank == "a":
            d.label("Metal2", "vbias", plan.left + 4000, vbias_line)
            d.label("Metal1", "VSS", plan.tie + TIE // 2, plan.top // 2)
            vcasc = blocks["upper"]["vcasc"]
            d.label("Metal1", "vcasc", c - 400, (vcasc[0] + vcasc[1]) // 2)

    # Substrate ties by the band and the pair
    y = plan.band_y[-1] + 1500
    for frame in (d, Mirror(d, c)):
        frame.rect("Activ", plan.right + 700, y, c, y + 600)
        frame.rect("Activ", plan.tie_left, y, plan.tie_left + TIE, rails["top"])
        frame.rect("pSD", plan.right + 670, y - 30, c, y + 630)
        frame.rect("pSD", plan.tie_left - 30, y - 30, plan.tie_left + TIE + 30, rails["top"] + 30)
        frame.rect("Substrate", plan.right + 700, y, c, y + 600)
        frame.rect("Substrate", plan.tie_left, y, plan.tie_left + TIE, rails["top"])
        for x in range(plan.right + 900, c - 300, 500):
            frame.rect("Cont", x, y + 220, x + 160, y + 380)
        for level in range(y + 700, rails["top"] - 300, 500):
            frame.rect("Cont", plan.tie_left + 220, level, plan.tie_left + 380, level + 160)
        frame.rect("Metal1", plan.left + 16830, y + 50, c, y + 550)
        frame.rect("Metal1", plan.tie_left + 50, y + 50, plan.tie_left + TIE - 50, rails["top"])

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
    view.save_image(str(png), 400, 750)
    print(f"wrote {png}")


if __name__ == "__main__":
    sys.exit(main())
