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

        # Cascode rows of the band, bit 0's source rail level with bit 0's unit. The short cascodes come
        # first, so that every gate lane rises beside them from the drivers below the band.
        self.band_bits = [5, 4, 3, 2, 1, 0, 6, 7, 7]
        top_unit = self.row_y(self.centre_rows[-1])
        first = self.band_bits.index(0)
        self.band_y = [top_unit + 650 + BAND_ROW * (row - first) for row in range(len(self.band_bits))]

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
    """One cascode device of a bank; returns the right end of its gate bar for the gate lane.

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

    # Gate contact at the bar's right end, away from the core node's riser
    bar = mos.bar
    gate_x, gate_y = bar.right - 155, (bar.bottom + bar.top) // 2
    p.via("Metal1", gate_x, gate_y)
    return gate_x, gate_y


# Width of each pair device's half, and of the dummies beside it; the two halves of the block make one device
PAIR_NMOS_HALF = "0.5u"
PAIR_PMOS_HALF = "0.7u"


def pair_half(p, array, y):
    """The left half of the pair block, drawn for out_a; the right half is its mirror image for out_b.

    Each half holds one A device in the upper NMOS row and one B device in the lower, so the rows read
    A B over B A about the centre, and every wire of out_a is the mirror image of one of out_b.
    Returns the heights that the shared rails and lines need.
    """
    c = array.centre
    # Devices wider than the first drawn ones (0.5 and 0.25 um a half) grow away from the tail and VDD
    # rails, so the rows and the bridges above the NMOS rows move by the growth
    grow_n = round(float(PAIR_NMOS_HALF[:-1]) * 1000) - 500
    grow_p = round(float(PAIR_PMOS_HALF[:-1]) * 1000) - 250
    n2 = y + grow_n        # lower NMOS row, gates below
    n1 = n2 + 810          # upper NMOS row, gates above; the tail rail lies between them
    p1 = n1 + 4800 + grow_n + grow_p   # lower PMOS row, gates below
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
    a = Mos(p, "nmos", PAIR_NMOS_HALF, "0.3u", 1, left + 60, n1)
    b = Mos(p, "nmos", PAIR_NMOS_HALF, "0.3u", 1, left + 60, n2, gate="bottom")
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
    dummy(Mos(p, "nmos", PAIR_NMOS_HALF, "0.3u", 1, c - 4500, n1), tail, False)
    dummy(Mos(p, "nmos", PAIR_NMOS_HALF, "0.3u", 1, c - 4500, n2, gate="bottom"), tail, True)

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
    pa = Mos(p, "pmos", PAIR_PMOS_HALF, "0.3u", 1, left, p1, gate="bottom")
    pb = Mos(p, "pmos", PAIR_PMOS_HALF, "0.3u", 1, left, p2)
    pre = Mos(p, "pmos", "0.3u", "0.13u", 1, c - 4500, p1, gate="bottom")
    for mos, up in ((pa, True), (pre, True), (pb, False)):
        source = mos.contacts[0]
        if up:
            p.rect("Metal1", source.left, source.top, source.right, vdd[0])
        else:
            p.rect("Metal1", source.left, vdd[1], source.right, source.bottom)
    drain_x, drain_y = Mos.centre(pa.contacts[1])
    to_own(drain_x, drain_y)
    # The precharge drain joins on Metal2 at its own contact's height, which a wider pair device leaves
    pre_x, pre_drain_y = Mos.centre(pre.contacts[1])
    p.via("Metal1", pre_x, pre_drain_y)
    p.rect("Metal2", pre_x - 190, min(pre_drain_y, drain_y) - 190, drain_x, max(pre_drain_y, drain_y) + 190)
    to_other(*gate_point(pa))
    to_other(*Mos.centre(pb.contacts[1]))
    to_own(*gate_point(pb))
    pre_gate_x = Mos.centre(pre.contacts[0])[0] - 80
    bar = pre.bar
    p.rect("Metal1", min(bar.left, pre_gate_x - 155), bar.bottom, bar.right, bar.top)
    pre_y = (bar.bottom + bar.top) // 2
    p.stack("Metal1", "Metal4", pre_gate_x, pre_y)
    p.rect("Metal4", pre_gate_x - 190, pre_y - 100, c, pre_y + 100)
    dummy(Mos(p, "pmos", PAIR_PMOS_HALF, "0.3u", 1, c - 5900, p1, gate="bottom"), vdd, True)
    dummy(Mos(p, "pmos", PAIR_PMOS_HALF, "0.3u", 1, c - 4500, p2), vdd, False)

    # VDD rail with its well tap, wells and implant
    p.rect("Metal1", c - 5900, vdd[0], c, vdd[1])
    p.rect("Activ", c - 5800, vdd[0] + 50, c, vdd[1] - 50)
    for x in range(c - 5600, c - 200, 500):
        p.rect("Cont", x, vdd[0] + 270, x + 160, vdd[0] + 430)
    p.rect("NWell", c - 6300, p1 - 1000 - grow_p, c, p2 + 1300 + grow_p)
    p.rect("pSD", c - 6080, p1 - 600 - grow_p, c, p1 + 300)
    p.rect("pSD", c - 6080, p2 - 300, c, p2 + 600 + grow_p)

    # This side's node line and the other's
    low_own, high = n2 - 1300, p2 + 1000 + grow_p
    p.rect("Metal2", own_x - 100, low_own, own_x + 100, high)
    p.rect("Metal2", other_x - 100, n2 - 450, other_x + 100, p2 + 400)
    return {"n1": n1, "n2": n2, "p1": p1, "p2": p2, "bridges": n1 + 1650 + grow_n, "vdd": (vdd[0] + vdd[1]) // 2, "vdd_x": c - 5600,
            "joint": n2 - 1000, "foot": (foot_x, foot_y), "pre": (pre_gate_x, pre_y), "top": high + 400}


def pair_block(d, array, y):
    """Cross-coupled pair, precharge and footer in two mirrored halves joined by crossed bridges."""
    c = array.centre
    rows = pair_half(d, array, y)
    pair_half(Mirror(d, c), array, y)

    # Bridges: each node crosses once on Metal3 and once on Metal4, so both see the same wiring
    base = rows["bridges"]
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


# Trim inverters and cascode gate drivers, in one slot a bit below the cascode band
PULL_WIDTH = 0.3
DRIVER_WIDTHS = [2.4, 2.4, 2.4, 2.4, 2.4, 2.4, 4.8, 4.8]      # PMOS from vcasc, by bit
SLOT_BITS = [5, 4, 3, 2, 1, 0, 6, 7]         # left to right, in the order of the gate lanes
SLOT_PITCH = 1150
TALLEST = 4800                               # active of the widest driver PMOS
LANE_X = {5: 23200, 4: 23900, 3: 24600, 2: 25300, 1: 26000, 0: 26600, 6: 27150, 7: 27700}
STRAP_PITCH = 500


def contact_top(width):
    """Top of a single-finger device's contacts above its active bottom, in nm."""
    return max(280, int(round(width * 1000)))


def driver_levels(base):
    """Heights of the rails, rows and shared gate bar of the driver slots, from the inverters' NMOS row at base."""
    inverter_p = base + 1500
    vdd = (inverter_p + 400, inverter_p + 580)
    vdd_well = vdd[1] + 1000
    tie = vdd_well + 400
    vss = (tie + 900, tie + 1080)
    bar = vss[1] + 360 + contact_top(PULL_WIDTH) + 380
    vcasc = (bar + 560 + TALLEST + 400, bar + 560 + TALLEST + 580)
    vcasc_well = vcasc[1] + 1000
    return {"inverter_n": base, "inverter_p": inverter_p, "vss_low": (base - 540, base - 360), "vdd": vdd,
            "vdd_well": vdd_well, "vss": vss, "bar": bar, "vcasc": vcasc, "vcasc_well": vcasc_well, "top": vcasc_well}


def driver_slot(p, bit, x, levels):
    """Inverter and cascode gate driver of one bit; returns its gate output and trim input points.

    Every device has one finger. The driver's left contacts are the gate line and its right ones its
    supplies, so the gate line runs up on Metal2 at the left and the inverted trim at the right.
    """
    bar = levels["bar"]

    # Inverter, its gates joined on one bar
    inv_n = Mos(p, "nmos", "0.15u", "0.13u", 1, x, levels["inverter_n"])
    inv_p = Mos(p, "pmos", "0.15u", "0.13u", 1, x, levels["inverter_p"], gate="bottom")
    p.rect("Metal1", inv_n.contacts[0].left, levels["vss_low"][1], inv_n.contacts[0].right, inv_n.contacts[0].bottom)
    p.rect("Metal1", inv_p.contacts[0].left, inv_p.contacts[0].top, inv_p.contacts[0].right, levels["vdd"][1])
    inverter_bar_y = (inv_n.bar.bottom + inv_n.bar.top) // 2
    p.rect("Metal1", x - 55, inv_n.bar.bottom, inv_n.bar.right, inv_p.bar.top)
    trim_x = x + 100
    p.stack("Metal1", "Metal4", trim_x, inverter_bar_y)

    # Pull-down and PMOS driver on a shared bar at one height for every slot
    width = DRIVER_WIDTHS[bit]
    pull_n = Mos(p, "nmos", f"{PULL_WIDTH:g}u", "0.13u", 1, x, bar - 380 - contact_top(PULL_WIDTH))
    drive_p = Mos(p, "pmos", f"{width:g}u", "0.13u", 1, x, bar + 560 + contact_top(width), gate="bottom")
    p.rect("Metal1", pull_n.contacts[1].left, levels["vss"][1], pull_n.contacts[1].right, pull_n.contacts[1].bottom)
    p.rect("Metal1", drive_p.contacts[1].left, drive_p.contacts[1].top, drive_p.contacts[1].right, levels["vcasc"][0])
    p.rect("Metal1", pull_n.bar.left, bar, x + 800, bar + 180)

    # Inverted trim from the inverter's drains to the driver bar
    inverter_x = Mos.centre(inv_n.contacts[1])[0]
    for mos in (inv_n, inv_p):
        p.via("Metal1", inverter_x, Mos.centre(mos.contacts[1])[1])
    p.via("Metal1", inverter_x, bar + 90)
    p.rect("Metal2", inverter_x - 100, Mos.centre(inv_n.contacts[1])[1], inverter_x + 100, bar + 90)

    # Gate line from both drains
    gate_x = x + 150
    p.via("Metal1", gate_x, Mos.centre(pull_n.contacts[0])[1])
    p.via("Metal1", gate_x, drive_p.contacts[0].bottom + 150)
    return {"gate": (gate_x, Mos.centre(pull_n.contacts[0])[1]), "trim": (trim_x, inverter_bar_y)}


def driver_block(p, plan, bank, base):
    """Driver slots of one bank between its column and the axis, with their rails, wells and ties.

    Returns each bit's slot points and the rails' heights.
    """
    levels = driver_levels(base)
    c = plan.centre
    first = plan.right + 800
    slots = {}
    for index, bit in enumerate(SLOT_BITS):
        slots[bit] = driver_slot(p, bit, first + index * SLOT_PITCH, levels)
    right = c

    # VSS rails over substrate ties, joined to the column's inner VSS strap
    for rail in (levels["vss_low"], levels["vss"]):
        tie = (rail[0] - 900, rail[0] - 300)
        p.rect("Activ", plan.right + 400, tie[0], right, tie[1])
        p.rect("pSD", plan.right + 370, tie[0] - 30, right, tie[1] + 30)
        p.rect("Substrate", plan.right + 400, tie[0], right, tie[1])
        for cx in range(plan.right + 600, right - 300, 500):
            p.rect("Cont", cx, tie[0] + 220, cx + 160, tie[0] + 380)
        p.rect("Metal1", plan.left + 16830, tie[0] + 50, right, rail[1])

    # VDD and vcasc rails with their well taps
    for rail, well_bottom, well_top in ((levels["vdd"], levels["inverter_p"] - 600, levels["vdd_well"]),
                                        (levels["vcasc"], levels["bar"] + 200, levels["vcasc_well"])):
        p.rect("Metal1", first - 300, rail[0], right, rail[1] + 700)
        p.rect("Activ", first - 200, rail[1] + 150, right, rail[1] + 650)
        for cx in range(first, right - 300, 500):
            p.rect("Cont", cx, rail[1] + 320, cx + 160, rail[1] + 480)
        p.rect("NWell", first - 450, well_bottom, right, well_top)
    p.rect("pSD", first - 200, levels["inverter_p"] - 600, right, levels["inverter_p"] + 300)
    p.rect("pSD", first - 200, levels["bar"] + 200, right, levels["vcasc"][0] - 100)
    if bank == "a":
        p.label("Metal1", "vcasc", c - 200, (levels["vcasc"][0] + levels["vcasc"][1]) // 2)
    return {"slots": slots, "levels": levels, "first": first}


def gate_lanes(p, block, gates):
    """Each slot's gate line up to its strap, across to its lane and up the lane to the bit's cascode bars.

    The straps step down from left to right, so no strap crosses a lane or another slot's gate line.
    """
    top = block["levels"]["top"]
    for index, bit in enumerate(SLOT_BITS):
        gate_x, low = block["slots"][bit]["gate"]
        lane = LANE_X[bit]
        strap = top + STRAP_PITCH * (len(SLOT_BITS) - index)
        p.rect("Metal2", gate_x - 100, low, gate_x + 100, strap + 100)
        p.via("Metal2", gate_x, strap)
        p.rect("Metal3", gate_x - 100, strap - 100, lane + 100, strap + 100)
        levels = [gate_y for _, gate_y in gates[bit]]
        p.rect("Metal3", lane - 100, strap - 100, lane + 100, max(levels) + 100)
        for gate_x_bar, gate_y in gates[bit]:
            p.via("Metal2", lane, gate_y)
            p.rect("Metal2", gate_x_bar - 100, gate_y - 100, lane + 100, gate_y + 100)


def trim_pins(p, plan, bank, block, bottom):
    """Trim inputs on Metal4 from the bottom edge up to each slot's inverter, labelled at the edge."""
    for bit in SLOT_BITS:
        x, y = block["slots"][bit]["trim"]
        p.rect("Metal4", x - 100, bottom, x + 100, y + 100)
        p.label("Metal4", f"trim_{bank}{bit}", x, bottom + 200)


def main():
    out = ROOT / "build" / "gds" / "orcite_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    d = Drawing("orcite_core")
    plan = Plan()
    c = plan.centre
    print("layout: bank columns, cascode band, pair and drivers of orcite_core")

    # Pair above the band, with the core node risers
    pair_y = plan.band_y[-1] + 4500
    rails = pair_block(d, plan, pair_y)
    risers(d, plan, plan.band_y[0] + 150, rails)

    driver_base = 19800
    bottom = -1500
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

        # Drivers below the band, their gate lanes and the trim inputs from the bottom edge
        block = driver_block(upper, plan, bank, driver_base)
        gate_lanes(upper, block, gates)
        trim_pins(upper, plan, bank, block, bottom)

        # VDD riser on Metal5 outside the tie, from the drivers' rail to the pair's
        riser_x = plan.tie - 1500
        vdd = block["levels"]["vdd"]
        vdd_y = (vdd[0] + vdd[1]) // 2
        landing = block["first"] - 410
        upper.rect("Metal1", landing - 155, vdd[0], block["first"] - 300, vdd[1])
        upper.stack("Metal1", "Metal5", landing, vdd_y)
        upper.rect("Metal5", riser_x - 200, vdd_y - 200, landing + 190, vdd_y + 200)
        upper.rect("Metal5", riser_x - 200, vdd_y - 200, riser_x + 200, rails["vdd"] + 200)
        upper.stack("Metal1", "Metal5", rails["vdd_x"], rails["vdd"])
        upper.rect("Metal5", riser_x - 200, rails["vdd"] - 200, rails["vdd_x"] + 200, rails["vdd"] + 200)
        if bank == "a":
            d.label("Metal2", "vbias", plan.left + 4000, vbias_line)
            d.label("Metal1", "VSS", plan.tie + TIE // 2, plan.top // 2)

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
    view.save_image(str(png), 400, 580)
    print(f"wrote {png}")


if __name__ == "__main__":
    sys.exit(main())
