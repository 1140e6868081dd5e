"""Layout rule script tests"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def draw(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x1, y1, x2, y2):
    """Draw a contacted pSD tie over the given Activ box."""
    draw(layout, cell, rules.ACTIV, x1, y1, x2, y2)
    draw(layout, cell, rules.PSD, x1, y1, x2, y2)
    middle_x = (x1 + x2) / 2
    middle_y = (y1 + y2) / 2
    draw(layout, cell, rules.CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
    draw(layout, cell, rules.METAL1, x1, y1, x2, y2)


def n_plus(layout, cell, x1, y1, x2, y2):
    draw(layout, cell, rules.ACTIV, x1, y1, x2, y2)


# LU.b

@pytest.mark.parametrize("offset, passes", [(15.9, True), (16.1, False)])
def test_lu_b_farthest_corner(offset, passes):
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    n_plus(layout, cell, 2, 0, 1 + offset, 13)
    distance, violations = rules.lu_b(layout, cell)
    expected = math.hypot(offset, 12)
    assert distance == pytest.approx(expected, abs=0.003)
    assert (not violations) == passes
    print(f"corner at {offset}: {distance:.4f} um, {len(violations)} violations")


@pytest.mark.parametrize("reach, passes", [(19.9, True), (20.1, False)])
@pytest.mark.parametrize("angle", [45, 22.5])
def test_lu_b_slanted(angle, reach, passes):
    # Region.sized grows a tie into a square (mode 2) or an octagon around the circle (mode 1),
    # and either would pass 20.1 um at one of these angles
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 0.3, 0.3)
    dx = round(reach * math.cos(math.radians(angle)), 3)
    dy = round(reach * math.sin(math.radians(angle)), 3)
    n_plus(layout, cell, 2, 2, 0.3 + dx, 0.3 + dy)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(math.hypot(dx, dy), abs=0.003)
    assert (not violations) == passes


@pytest.mark.parametrize("half, passes", [(19.9, True), (20.1, False)])
def test_lu_b_farthest_inside_edge(half, passes):
    # Every vertex of the strip touches a tie, so its farthest point lies midway
    layout, cell = new_layout()
    tie(layout, cell, -0.5, 0, 0, 1)
    tie(layout, cell, 2 * half, 0, 2 * half + 0.5, 1)
    n_plus(layout, cell, 0, 0, 2 * half, 1)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(half, abs=0.003)
    assert (not violations) == passes


def test_lu_b_farthest_inside_area():
    # Ring of ties around a square: the farthest point is the centre
    layout, cell = new_layout()
    tie(layout, cell, -20, -20, 20, -19)
    tie(layout, cell, -20, 19, 20, 20)
    tie(layout, cell, -20, -19, -19, 19)
    tie(layout, cell, 19, -19, 20, 19)
    n_plus(layout, cell, -18, -18, 18, 18)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(19, abs=0.003)
    assert not violations


def test_lu_b_reads_placed_cells():
    layout, cell = new_layout()
    device = layout.create_cell("DEVICE")
    n_plus(layout, device, 0, 0, 2, 1)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(30, 0))))
    tie(layout, cell, 0, 0, 1, 1)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(math.hypot(29, 1), abs=0.003)
    assert len(violations) == 1


def test_lu_b_ignores_n_plus_in_nwell():
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    n_plus(layout, cell, 2, 0, 5, 1)
    n_plus(layout, cell, 60, 0, 70, 1)
    draw(layout, cell, rules.NWELL, 59, -1, 71, 2)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(4, abs=0.003)
    assert not violations


def test_lu_b_tie_needs_contact_and_metal():
    # The near pSD Activ has no contact, so the far tie sets the distance
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    draw(layout, cell, rules.ACTIV, 30, 0, 31, 1)
    draw(layout, cell, rules.PSD, 29.9, -0.1, 31.1, 1.1)
    n_plus(layout, cell, 25, 0, 29, 1)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(28, abs=0.003)
    assert len(violations) == 1


@pytest.mark.parametrize("order", [(5, 15), (15, 5)])
def test_lu_b_takes_the_worst_area(order):
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    for reach in order:
        n_plus(layout, cell, 2, 10 * reach, 1 + reach, 10 * reach + 1)
    distance, violations = rules.lu_b(layout, cell)
    assert distance == pytest.approx(math.hypot(15, 150), abs=0.005)
    assert len(violations) == 2
    assert violations[0][1] > violations[1][1]
    assert violations[0][1] == pytest.approx(math.hypot(15, 150), abs=0.005)
    assert violations[1][1] == pytest.approx(math.hypot(5, 50), abs=0.005)


@pytest.mark.parametrize("radius", [1, 700, 20000])
def test_grown_ties_match_minkowski_sum(radius):
    ties = db.Region(db.Box(0, 0, 3000, 500)) + db.Region(db.Box(0, 0, 500, 4000))
    ties.merge()
    circle = db.Polygon([db.Point(x, y) for x, y in rules.disk(radius)])
    grown = rules.grow(ties, radius)
    assert (grown ^ ties.minkowski_sum(circle)).area() == 0
    assert grown.bbox() == db.Box(-radius, -radius, 3000 + radius, 4000 + radius)


@pytest.mark.parametrize("radius", [1, 700, 20000])
def test_convex_sum_is_hull_of_corner_sums(radius):
    slanted = [(5000, 0), (9000, 0), (7000, 2000), (5000, 2000)]
    circle = rules.disk(radius)
    assert all(x * x + y * y <= radius * radius for x, y in circle)
    every = [(a[0] + b[0], a[1] + b[1]) for a in slanted for b in circle]
    assert sorted(rules.convex_sum(rules.hull(slanted), circle)) == sorted(rules.hull(every))


def test_lu_b_without_tie_fails():
    layout, cell = new_layout()
    n_plus(layout, cell, 0, 0, 1, 1)
    draw(layout, cell, rules.ACTIV, 3, 0, 4, 1)
    draw(layout, cell, rules.PSD, 2.9, -0.1, 4.1, 1.1)
    with pytest.raises(rules.RulesError):
        rules.lu_b(layout, cell)


def test_lu_b_without_n_plus_fails():
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    with pytest.raises(rules.RulesError):
        rules.lu_b(layout, cell)


# Wide-metal spacing

def metal(layer, boxes):
    layout, cell = new_layout()
    for box in boxes:
        draw(layout, cell, layer, *box)
    return layout, rules.shapes(layout, cell, layer)


@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(space, count):
    layout, region = metal(rules.METAL1, [(0, 0, 5, 0.4), (1, 0.4 + space, 2.1, 0.56 + space)])
    found = rules.wide_space(layout, region, 0.3, 1.0, 0.22)
    assert len(found) == count
    if count:
        assert found[0][1] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("run", [0.9, 1.0])
def test_metal1_short_run_passes(run):
    layout, region = metal(rules.METAL1, [(0, 0, 5, 0.4), (1, 0.59, 1 + run, 0.75)])
    assert rules.wide_space(layout, region, 0.3, 1.0, 0.22) == []


def test_metal1_narrow_lines_pass():
    layout, region = metal(rules.METAL1, [(0, 0, 5, 0.3), (0, 0.49, 5, 0.65), (0, 3, 5, 4)])
    assert rules.wide_space(layout, region, 0.3, 1.0, 0.22) == []


@pytest.mark.parametrize("length, count", [(0.9, 0), (1.1, 1)])
def test_metal1_wide_part_of_a_line(length, count):
    # The lower line is 0.16 um wide except for a 0.4 um wide part below its straight top edge
    layout, region = metal(rules.METAL1, [(0, 0.24, 5, 0.4), (2, 0, 2 + length, 0.4), (0, 0.6, 5, 0.76)])
    assert len(rules.wide_space(layout, region, 0.3, 1.0, 0.22)) == count


def test_metal1_notch_counts():
    layout, region = metal(rules.METAL1, [(0, 0, 5, 0.4), (0, 0.6, 5, 1.0), (0, 0.4, 0.5, 0.6)])
    found = rules.wide_space(layout, region, 0.3, 1.0, 0.22)
    assert [space for box, space in found] == [pytest.approx(0.2)]


@pytest.mark.parametrize("width, count", [(0.39, 0), (0.40, 1)])
def test_metal2_wide_line(width, count):
    layout, region = metal(rules.METAL2, [(0, 0, 5, width), (0, width + 0.23, 5, width + 0.43)])
    assert len(rules.wide_space(layout, region, 0.39, 1.0, 0.24)) == count


@pytest.mark.parametrize("run, space, count", [
    (10.1, 0.59, 1), (10.1, 0.61, 0), (9.9, 0.59, 0)])
def test_metal3_very_wide_line(run, space, count):
    layout, region = metal(rules.METAL3, [(0, 0, 20, 10.2), (0, 10.2 + space, run, 10.7 + space)])
    assert len(rules.wide_space(layout, region, 10.0, 10.0, 0.6)) == count


@pytest.mark.parametrize("width, space, count", [(5.1, 4.9, 1), (5.1, 5.1, 0), (4.9, 4.9, 0)])
def test_topmetal2_wide_line(width, space, count):
    layout, region = metal(rules.TOPMETAL2, [(0, 0, 60, width), (0, width + space, 51, width + space + 2)])
    assert len(rules.wide_space(layout, region, 5.0, 50.0, 5.0)) == count


@pytest.mark.parametrize("order", [(0.21, 0.19), (0.19, 0.21)])
def test_wide_space_smallest_first(order):
    boxes = [(0, 0, 5, 0.4)]
    boxes.append((0, 0.4 + order[0], 5, 0.56 + order[0]))
    boxes.append((0, -order[1] - 0.16, 5, -order[1]))
    layout, region = metal(rules.METAL1, boxes)
    found = rules.wide_space(layout, region, 0.3, 1.0, 0.22)
    assert [space for box, space in found] == [pytest.approx(0.19), pytest.approx(0.21)]


# Command line

def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def figures(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


def write_core(path, reach, space):
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    n_plus(layout, cell, 2, 0, 1 + reach, 1)
    draw(layout, cell, rules.METAL2, 0, 5, 5, 5.4)
    draw(layout, cell, rules.METAL2, 0, 5.4 + space, 5, 5.6 + space)
    layout.write(str(path))


def test_script_passes(tmp_path):
    write_core(tmp_path / "core.gds", 19.9, 0.25)
    result = run_script(tmp_path / "core.gds", "TOP")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["lu_b_max_distance_um"] == pytest.approx(19.9, abs=0.003)
    assert values["wide_metal_violations"] == 0
    assert values["m2_e_violations"] == 0


def test_script_lu_b_violation(tmp_path):
    write_core(tmp_path / "core.gds", 20.1, 0.25)
    result = run_script(tmp_path / "core.gds")
    assert result.returncode == 1
    assert figures(result.stdout)["lu_b_violations"] == 1
    assert "LU.b Activ" in result.stdout


def test_script_metal_violation(tmp_path):
    write_core(tmp_path / "core.gds", 10, 0.23)
    result = run_script(tmp_path / "core.gds")
    assert result.returncode == 1
    values = figures(result.stdout)
    assert values["m2_e_violations"] == 1
    assert values["wide_metal_violations"] == 1
    assert "M2.e Metal2 (0.000, 5.400; 5.000, 5.630) um: space 0.23 um" in result.stdout


def test_script_without_tie(tmp_path):
    layout, cell = new_layout()
    n_plus(layout, cell, 0, 0, 1, 1)
    layout.write(str(tmp_path / "core.gds"))
    result = run_script(tmp_path / "core.gds")
    assert result.returncode == 2
    assert "lu_b_max_distance_um" not in result.stdout


def test_script_missing_file(tmp_path):
    assert run_script(tmp_path / "none.gds").returncode == 2


@pytest.mark.parametrize("content", [b"", b"orcite_core\n", b"\x00\x06\x00\x02\x02\x58garbage" * 7])
def test_script_garbled_file(tmp_path, content):
    (tmp_path / "garbled.gds").write_bytes(content)
    assert run_script(tmp_path / "garbled.gds").returncode == 2


def test_script_truncated_file(tmp_path):
    write_core(tmp_path / "core.gds", 10, 0.25)
    data = (tmp_path / "core.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(data[:len(data) // 2])
    assert run_script(tmp_path / "truncated.gds").returncode == 2


def test_script_missing_cell(tmp_path):
    write_core(tmp_path / "core.gds", 10, 0.25)
    assert run_script(tmp_path / "core.gds", "orcite_core").returncode == 2
