"""Core bench tests"""

import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core  # noqa: E402
import orcite_bench  # noqa: E402
import trim  # noqa: E402
from orcite_bench import PERIOD  # noqa: E402
from test_trim import write_ascii_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BIAS_TEXT = (ROOT / "spice" / "orcite_bias.spice").read_text()
EDGES = {"pre_n_rise": (0.18e-9, 0.20e-9, 0.23e-9), "pre_n_fall": (0.29e-9, 0.32e-9, 0.35e-9),
         "foot_rise": (0.27e-9, 0.30e-9, 0.33e-9), "foot_fall": (0.18e-9, 0.21e-9, 0.23e-9)}
LEVELS = {**EDGES, "vbias": 0.217, "vcasc": 0.523, "vbias_source": 41.2e3, "vcasc_source": 68.6e3}


# Netlist text

def test_joined_lines_and_instances():
    lines = core.joined_lines("XA a b\n+ c sub w=1u\n* note\nXB d e cell")
    assert lines == ["XA a b c sub w=1u", "* note", "XB d e cell"]
    assert core.instance(lines[0]) == ("XA", ["a", "b", "c"], "sub")
    assert core.instance(lines[1]) is None
    assert core.instance("CW a VSS 2f") is None


def test_instance_without_model_fails():
    with pytest.raises(ValueError):
        core.instance("XA w=1u")


def test_missing_cells_in_order():
    netlist = ".subckt orcite_core a b\n.ends\n.SUBCKT orcite_latch a\n.ends\n.subckt orcite_bias2 a\n.ends\n"
    assert core.missing_cells(netlist, ["orcite_bias", "orcite_latch", "orcite_clkbuf"]) == ["orcite_bias", "orcite_clkbuf"]
    assert core.missing_cells(netlist, ["orcite_latch"]) == []


def test_decoupling_of_the_bias():
    vbias = core.decoupling(BIAS_TEXT, "vbias")
    assert [line.split()[0] for line in vbias] == [f"XCB{k}" for k in range(1, 9)]
    assert all(line.split()[1:4] == ["vbias", "VSS", "cap_cmim"] for line in vbias)
    assert [line.split()[0] for line in core.decoupling(BIAS_TEXT, "vcasc")] == ["XMCV"]


def test_decoupling_skips_diodes_and_signal_caps():
    text = (".subckt orcite_bias VDD VSS vbias\nXMS vbias vbias VSS VSS sg13_lv_nmos w=1u l=1u\n"
            "XC vbias other cap_cmim w=1u l=1u\nXM other vbias other other sg13_lv_nmos w=1u l=1u\n.ends orcite_bias\n")
    with pytest.raises(RuntimeError, match="no decoupling"):
        core.decoupling(text, "vbias")
    with pytest.raises(RuntimeError, match="no subcircuit"):
        core.decoupling("XC vbias VSS cap_cmim w=1u l=1u\n", "vbias")


# Edges of pre_n and foot

def ramp(time, start, end, rising, vdd=1.2):
    share = numpy.clip((time - start) / (end - start), 0, 1)
    return vdd * (share if rising else 1 - share)


def test_edge_crossings_known_answers():
    time = numpy.arange(0, 3e-9, 1e-12)
    rising = core.edge_crossings(time, ramp(time, 1.2e-9, 1.3e-9, True), 1e-9, 1.2, True)
    assert rising == pytest.approx((0.21e-9, 0.25e-9, 0.29e-9), abs=1e-15)
    falling = core.edge_crossings(time, ramp(time, 1.5e-9, 1.9e-9, False), 1e-9, 1.2, False)
    assert falling == pytest.approx((0.54e-9, 0.7e-9, 0.86e-9), abs=1e-15)


def test_edge_crossings_take_the_edge_after_start():
    time = numpy.arange(0, 3e-9, 1e-12)
    values = numpy.minimum(ramp(time, 0.2e-9, 0.3e-9, False) + ramp(time, 1.2e-9, 1.3e-9, True), 1.2)
    assert core.edge_crossings(time, values, 1e-9, 1.2, True)[1] == pytest.approx(0.25e-9, abs=1e-15)


def test_edge_crossings_missing_or_garbled_edge_fails():
    time = numpy.arange(0, 3e-9, 1e-12)
    values = ramp(time, 1.2e-9, 1.3e-9, True)
    with pytest.raises(RuntimeError, match="falling"):
        core.edge_crossings(time, values, 1e-9, 1.2, False)
    with pytest.raises(RuntimeError):
        core.edge_crossings(time, values, 1.5e-9, 1.2, True)
    values[1250] = numpy.nan
    with pytest.raises(ValueError):
        core.edge_crossings(time, values, 1e-9, 1.2, True)
    with pytest.raises(ValueError):
        core.edge_crossings(time[::-1], ramp(time, 1.2e-9, 1.3e-9, True), 1e-9, 1.2, True)


def test_edge_points_reach_both_rails():
    points = core.edge_points(10e-9, (0.2e-9, 0.3e-9, 0.5e-9), 1.2, True)
    assert numpy.array(points) == pytest.approx(numpy.array([(10.175e-9, 0), (10.2e-9, 0.12), (10.3e-9, 0.6),
                                                             (10.5e-9, 1.08), (10.55e-9, 1.2)]), abs=1e-15)
    points = core.edge_points(20e-9, (0.2e-9, 0.3e-9, 0.5e-9), 1.2, False)
    assert [value for _, value in points] == pytest.approx([1.2, 1.08, 0.6, 0.12, 0])
    with pytest.raises(ValueError):
        core.edge_points(10e-9, (0.3e-9, 0.2e-9, 0.5e-9), 1.2, True)


def clock_points(text):
    numbers = [float(word) for word in re.search(r"PWL\((.*?)\)", text.replace("\n+", " "))[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_phase_follows_the_search_clock():
    # The search decks start the clock high and let it fall at PERIOD / 2 and rise at PERIOD
    clock = clock_points(orcite_bench.clock_source(0.0, 3 * PERIOD, 1.2))
    assert clock[0][1] == 1.2
    assert (PERIOD / 2, 1.2) in clock and (PERIOD, 0.0) in clock
    points = core.phase_points(EDGES["foot_rise"], EDGES["foot_fall"], 1.2)
    assert points[0] == (0.0, 0.0) and points[1] == (PERIOD / 2, 0.0) and points[-1] == (1.5 * PERIOD, 0.0)
    times, values = zip(*points)
    assert numpy.interp(PERIOD / 2 + 0.30e-9, times, values) == pytest.approx(0.6)
    assert numpy.interp(PERIOD + 0.21e-9, times, values) == pytest.approx(0.6)
    assert numpy.interp(0.75 * PERIOD, times, values) == pytest.approx(1.2)


def test_phase_source_is_released_at_dc():
    text = core.phase_source("pre_n", EDGES["pre_n_rise"], EDGES["pre_n_fall"], 1.2)
    assert text.startswith("VPREN pre_n_source VSS dc 1.2 PWL(0 0 1e-08 0 ")
    assert re.search(r"\) r=1e-08\nRPREN pre_n_source pre_n 1k$", text)


def test_phase_points_with_an_edge_before_the_clock_fail():
    with pytest.raises(ValueError):
        core.phase_source("foot", (-0.2e-9, 0.0, 0.1e-9), EDGES["foot_fall"], 1.2)


# Probe subcircuits

def test_core_probe_replaces_the_neighbours():
    text = core.core_probe(LEVELS, 1.2, BIAS_TEXT)
    lines = core.joined_lines(text)
    models = [core.instance(line)[2] for line in lines[1:-1] if core.instance(line)]
    assert "orcite_clkbuf" not in models and "orcite_bias" not in models
    assert models.count("orcite_core") == 1 and models.count("orcite_latch") == 1 and models.count("cap_cmim") == 8
    assert lines[0] == core.joined_lines(orcite_bench.probe_subcircuit())[0]
    assert "VVBIAS vbias_source VSS dc 0.217" in lines and "RVBIAS vbias_source vbias 41200" in lines
    assert "VVCASC vcasc_source VSS dc 0.523" in lines and "RVCASC vcasc_source vcasc 68600" in lines
    assert any(line.startswith("XDMCV VSS vcasc VSS VSS sg13_lv_nmos") for line in lines)
    assert any(line.startswith("CWFOOT foot VSS") for line in lines)
    assert lines[-1] == ".ends orcite_analog_probe"


def test_neighbour_probe_reads_the_bias_load():
    lines = core.joined_lines(core.neighbour_probe())
    assert "XBIAS VDD VSS rst_n vbias_out vcasc_out orcite_bias" in lines
    assert "VLOADVBIAS vbias_out vbias 0" in lines and "VLOADVCASC vcasc_out vcasc 0" in lines
    assert "XCLK VDD VSS clk pre_n foot orcite_clkbuf" in lines


def test_probe_without_the_clock_buffer_fails(monkeypatch):
    text = orcite_bench.probe_subcircuit()
    monkeypatch.setattr(orcite_bench, "probe_subcircuit", lambda: text.replace(" orcite_clkbuf", " other_cell"))
    with pytest.raises(RuntimeError, match="orcite_clkbuf"):
        core.core_probe(LEVELS, 1.2, BIAS_TEXT)
    swapped = text.replace("vbias vcasc orcite_bias", "vcasc vbias orcite_bias")
    monkeypatch.setattr(orcite_bench, "probe_subcircuit", lambda: swapped)
    with pytest.raises(RuntimeError, match="orcite_bias"):
        core.neighbour_probe()


# Bias sources

def test_bias_source_known_answers():
    assert core.bias_source(0.13822, 1.8e-9, 35.5e3, 1.32) == pytest.approx(0.138284, abs=1e-7)
    assert core.bias_source(0.5, -2e-9, 50e3, 1.2) == pytest.approx(0.4999, abs=1e-9)


@pytest.mark.parametrize("arguments", [(0.2, 1e-9, 0.0, 1.2), (1.3, 1e-9, 4e4, 1.2), (0.0, 1e-9, 4e4, 1.2),
                                       (0.2, float("nan"), 4e4, 1.2), (float("nan"), 1e-9, 4e4, 1.2)])
def test_bias_source_garbled_fails(arguments):
    with pytest.raises(RuntimeError):
        core.bias_source(*arguments)


def test_shifted_edges_both_ways():
    wanted = {"a": (1e-10, 2e-10, 3e-10), "b": (4e-10, 5e-10, 6e-10)}
    found = {"a": (1.2e-10, 2.06e-10, 3.1e-10), "b": (3.9e-10, 4.97e-10, 6e-10)}
    moved = core.shifted_edges(wanted, found)
    assert moved["a"] == pytest.approx((0.94e-10, 1.94e-10, 2.94e-10))
    assert moved["b"] == pytest.approx((4.03e-10, 5.03e-10, 6.03e-10))
    with pytest.raises(RuntimeError):
        core.shifted_edges(wanted, {"a": (1e-10, 1e-9, 2e-9), "b": found["b"]})


# Levels from the neighbours

class FakeRun:
    """The parts of Run that the level functions use; simulate writes edges.raw and returns the printed figures."""

    def __init__(self, folder, printed, vdd=1.2):
        self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(".subckt orcite_core a\n.ends\n.subckt orcite_latch a\n.ends\n")
        self.vdd = vdd
        self.printed = printed
        self.decks = []
        self.probe = None

    def simulate(self, name, body):
        self.decks.append((name, body, self.probe))
        time = numpy.arange(0, PERIOD + 2e-9, 1e-12)
        first = time < PERIOD
        pre_n = ramp(time, 10.18e-9, 10.22e-9, True) * first + ramp(time, 20.3e-9, 20.34e-9, False) * ~first
        foot = ramp(time, 10.28e-9, 10.32e-9, True) * first + ramp(time, 20.18e-9, 20.22e-9, False) * ~first
        write_ascii_raw(self.folder / "edges.raw", {"time": time, "v(x1.pre_n)": pre_n, "v(x1.foot)": foot})
        return self.printed


PRINTED = ("vbias_level = 0.2\nvbias_load = 1e-9\nvbias_impedance = 5e4\n"
           "vcasc_level = 0.5\nvcasc_load = -2e-9\nvcasc_impedance = 1e5\n")


def test_neighbour_levels_known_answers(tmp_path):
    run = FakeRun(tmp_path, PRINTED)
    levels = core.neighbour_levels(run)
    assert levels["vbias"] == pytest.approx(0.20005) and levels["vcasc"] == pytest.approx(0.4998)
    assert levels["vbias_loaded"] == 0.2 and levels["vbias_source"] == 5e4
    assert levels["pre_n_rise"][1] == pytest.approx(0.2e-9, abs=1e-15)
    assert levels["foot_rise"][1] == pytest.approx(0.3e-9, abs=1e-15)
    assert levels["foot_fall"][1] == pytest.approx(0.2e-9, abs=1e-15)
    assert levels["pre_n_fall"][1] == pytest.approx(0.32e-9, abs=1e-15)
    # The configuration lists the latch, so only the bias and the clock buffer come from spice/
    name, body, probe = run.decks[0]
    assert name == "levels" and "orcite_bias.spice" in probe and "orcite_clkbuf.spice" in probe
    assert "orcite_latch.spice" not in probe
    assert "op" in body.split("\n") and "i(v.x1.vloadvbias)" in body


def test_neighbour_levels_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="vcasc_load"):
        core.neighbour_levels(FakeRun(tmp_path, PRINTED.replace("vcasc_load = -2e-9\n", "")))
    with pytest.raises(ValueError, match="garbled"):
        core.neighbour_levels(FakeRun(tmp_path, PRINTED.replace("= 5e4", "= fifty")))


def test_core_sources_move_the_edges_by_the_pin_lag(tmp_path):
    run = FakeRun(tmp_path, "")
    # The fake pins show the edges of EDGES shifted as the ramps above, so each is moved by that lag
    lag = core.core_sources(run, LEVELS)
    assert lag == pytest.approx(0.01e-9, abs=1e-15)
    assert [name for name, _, _ in run.decks] == ["pins"]
    points = core.joined_lines(run.probe)
    foot = next(line for line in points if line.startswith("VFOOT"))
    # foot_rise wanted at 0.30 ns and found at 0.30 ns stays; pre_n_rise wanted at 0.20 and found at 0.20 stays
    assert "1.03e-08 0.6" in foot
    pre_n = next(line for line in points if line.startswith("VPREN"))
    # pre_n_fall wanted at 0.32 ns and found at 0.32 ns; foot_fall wanted at 0.21 ns and found at 0.20 ns moves 10 ps later
    assert "2.032e-08 0.6" in pre_n
    assert "2.022e-08 0.6" in foot


# Figure shared with the trim bench

def test_lsb_over_noise_takes_the_larger_in_both_orders():
    assert trim.lsb_over_noise({"lsb": 0.17e-3, "sigma_n": 1e-3}, 0.145e-3) == pytest.approx(0.17)
    assert trim.lsb_over_noise({"lsb": 0.145e-3, "sigma_n": 1e-3}, 0.17e-3) == pytest.approx(0.17)
    assert trim.lsb_over_noise({"lsb": 0.1e-3, "sigma_n": 0.5e-3}, 0.05e-3) == pytest.approx(0.2)


@pytest.mark.parametrize("balance, decision", [({"lsb": 0.17e-3, "sigma_n": 0.0}, 0.1e-3),
                                               ({"lsb": 0.17e-3, "sigma_n": 1e-3}, -0.1e-3),
                                               ({"lsb": float("nan"), "sigma_n": 1e-3}, 0.1e-3)])
def test_lsb_over_noise_garbled_fails(balance, decision):
    with pytest.raises(ValueError):
        trim.lsb_over_noise(balance, decision)


# Probe text of a run

def test_run_writes_the_given_probe(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("*\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist")), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    run = orcite_bench.Run()
    run.includes()
    assert (tmp_path / "orcite_analog_probe.spice").read_text() == orcite_bench.probe_subcircuit()
    run.probe = "* bench probe\n"
    run.includes()
    assert (tmp_path / "orcite_analog_probe.spice").read_text() == "* bench probe\n"
