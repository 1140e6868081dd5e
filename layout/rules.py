"""Latch-up and wide-metal rules"""

import math
import os
import sys

import klayout.db as db

# GDS layer and datatype of the IHP SG13G2 drawing layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0

# Corners of the polygon that stands in for the disk around a tie
DISK_CORNERS = 256

# Rule, layer name, layer, width that makes a line wide, run, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    """The layout cannot be measured"""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def box_um(layout, box):
    dbu = layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# Latch-up (LU.b)

def lu_b_layers(layout, cell):
    """Return (N+ Activ outside NWell, substrate ties) as merged regions."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)

    # Keep N+ in a PWell block too, so that more area is checked and never less
    n_plus = activ - psd - shapes(layout, cell, NSD_BLOCK) - nwell

    # Count a pSD tie only where Metal1 covers one of its contacts
    contacted = shapes(layout, cell, CONT) & shapes(layout, cell, METAL1)
    p_plus = (activ & psd) - nwell - shapes(layout, cell, PWELL_BLOCK)
    ties = p_plus.overlapping(contacted)
    return n_plus.merged(), ties.merged()


def hull(points):
    """Return the convex hull of points, counter-clockwise, without collinear corners."""
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) >= 2 and _cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]
    return half(points) + half(reversed(points))


def _cross(origin, a, b):
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def disk(radius):
    """Return the corners of a convex polygon inside a circle (dbu), counter-clockwise."""
    # Truncate toward the centre so that no corner lies outside the circle
    points = []
    for k in range(DISK_CORNERS):
        angle = 2 * math.pi * k / DISK_CORNERS
        points.append((int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return hull(points)


def convex_sum(first, second):
    """Return the Minkowski sum of two convex polygons given as counter-clockwise corners."""
    def from_lowest(points):
        start = min(range(len(points)), key=lambda i: (points[i][1], points[i][0]))
        rotated = points[start:] + points[:start]
        return rotated + rotated[:1]

    # Merge the edges of both in the order of their angle
    a = from_lowest(first)
    b = from_lowest(second)
    i = j = 0
    corners = []
    while i < len(a) - 1 or j < len(b) - 1:
        corners.append((a[i][0] + b[j][0], a[i][1] + b[j][1]))
        if i == len(a) - 1:
            j += 1
            continue
        if j == len(b) - 1:
            i += 1
            continue
        edge_a = (a[i + 1][0] - a[i][0], a[i + 1][1] - a[i][1])
        edge_b = (b[j + 1][0] - b[j][0], b[j + 1][1] - b[j][1])
        cross = edge_a[0] * edge_b[1] - edge_a[1] * edge_b[0]
        if cross >= 0:
            i += 1
        if cross <= 0:
            j += 1
    return corners


def grow(ties, radius):
    """Return the ties grown by a polygon inside the circle of the given radius (dbu).

    Each convex piece of a tie is summed with the polygon. Every corner of the
    result lies within radius of the piece, so the grown area never reaches a
    point farther than radius, and it misses at most a band of radius *
    (1 - cos(pi / DISK_CORNERS)) plus 2 dbu (3.5 nm at 20 um).
    """
    # Sum the pieces here, since Region.minkowski_sum took 4 to 100 times longer on the same ties
    circle = disk(radius)
    grown = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            corners = convex_sum(hull([(point.x, point.y) for point in piece.each_point()]), circle)
            grown.insert(db.Polygon([db.Point(x, y) for x, y in corners]))
    return grown


def grower(ties):
    """Return a function that grows the ties by a radius (dbu) and keeps each result."""
    results = {}

    def grown(radius):
        if radius not in results:
            results[radius] = ties if radius <= 0 else grow(ties, radius)
        return results[radius]
    return grown


def farthest(area, grown, low=0, high=None):
    """Return the largest distance (dbu) from a point of area to the nearest tie.

    A bisection, to one dbu, on the smallest radius of grown ties that covers the
    whole area, between low (not covering) and high (covering). The result never
    lies below the true distance.
    """
    if high is None:
        # Start from a radius that covers the bounding box even with the polygon
        bounds = area.bbox() + grown(0).bbox()
        diagonal = math.hypot(bounds.width(), bounds.height())
        high = int(math.ceil(diagonal / math.cos(math.pi / DISK_CORNERS))) + 2
    if low == 0 and (area - grown(0)).is_empty():
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, cell):
    """Measure LU.b and return (largest distance in um, violations).

    Each violation is (N+ polygon box, its farthest distance in um). Raises
    RulesError when the cell has no N+ area outside NWell, or N+ and no tie.
    """
    n_plus, ties = lu_b_layers(layout, cell)
    progress(f"LU.b: {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    if n_plus.is_empty():
        raise RulesError(f"no N+ Activ outside NWell in {cell.name}, nothing to measure")
    if ties.is_empty():
        raise RulesError(f"N+ Activ outside NWell in {cell.name} and no substrate tie at all")

    # Measure the farthest point of all
    grown = grower(ties)
    worst = farthest(n_plus, grown)

    # Measure each N+ polygon with a part beyond the limit
    limit = to_dbu(layout, LU_B_UM)
    beyond = n_plus - grown(limit)
    violations = []
    for polygon in n_plus.interacting(beyond).each():
        distance = farthest(db.Region(polygon), grown, limit, worst)
        violations.append((polygon.bbox(), distance * layout.dbu))
    violations.sort(key=lambda violation: -violation[1])
    return worst * layout.dbu, violations


# Wide-metal spacing

def wide_space(layout, metal, width_um, run_um, space_um):
    """Return the spaces below space_um beside a line wider than width_um.

    Each is (box, space in um), smallest space first. A space counts when its
    parallel run along the wide part exceeds run_um. Notches count as spaces.
    """
    half = to_dbu(layout, width_um) // 2
    run = to_dbu(layout, run_um)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Keep only the outline of the wide part, not the edges where it joins a narrow one
    wide_outline = wide.edges() & metal.edges()

    # Measure every space and notch below the limit over a run above run_um
    pairs = metal.space_check(to_dbu(layout, space_um), False, db.Metrics.Projection,
                              None, run + 1, None)

    # Keep pairs with one edge along the wide part for more than the run
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            pieces = (db.Edges([edge]) & wide_outline).merged()
            if any(piece.length() > run for piece in pieces.each()):
                found.append((pair.bbox(), pair.distance() * layout.dbu))
                break
    found.sort(key=lambda violation: violation[1])
    return found


def wide_metal(layout, cell):
    """Return {rule: (layer name, violations)} for every wide-metal rule."""
    results = {}
    regions = {}
    for rule, name, layer, width, run, space in WIDE_RULES:
        if layer not in regions:
            regions[layer] = shapes(layout, cell, layer)
            progress(f"{name}: {regions[layer].count()} merged polygons")
        results[rule] = (name, wide_space(layout, regions[layer], width, run, space))
    return results


# Command line

def load(path, cell_name=None):
    """Read a GDS file and return (layout, cell). Raises RulesError."""
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def name_of(rule):
    return rule.lower().replace(".", "_") + "_violations"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        progress(f"reading {argv[1]}")
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
        progress(f"checking {cell.name}")
        distance, lu_b_violations = lu_b(layout, cell)
        metal = wide_metal(layout, cell)
    except RulesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Print the figures
    print(f"lu_b_max_distance_um = {distance:.6g}")
    print(f"lu_b_violations = {len(lu_b_violations)}")
    total = 0
    for rule, (name, violations) in metal.items():
        print(f"{name_of(rule)} = {len(violations)}")
        total += len(violations)
    print(f"wide_metal_violations = {total}")

    # List the places
    for box, far in lu_b_violations:
        print(f"LU.b Activ {box_um(layout, box)} um: farthest point {far:.6g} um from a tie")
    for rule, (name, violations) in metal.items():
        for box, space in violations:
            print(f"{rule} {name} {box_um(layout, box)} um: space {space:.6g} um")

    failed = distance > LU_B_UM or lu_b_violations or total
    print("rules: " + ("violated" if failed else "met"), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
