"""Bench helper tests"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import orcite_bench  # noqa: E402
import top  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "bench"


# Code to bank bits

def test_code_bits_sides():
    assert orcite_bench.code_bits(5) == ([1, 0, 1, 0, 0, 0, 0, 0], [0] * 8)
    assert orcite_bench.code_bits(-130) == ([0] * 8, [0, 1, 0, 0, 0, 0, 0, 1])
    assert orcite_bench.code_bits(0) == ([0] * 8, [0] * 8)


def test_code_bits_range():
    with pytest.raises(ValueError):
        orcite_bench.code_bits(256)
    with pytest.raises(ValueError):
        orcite_bench.code_bits(-300)


# Forced-difference equilibrium

def test_equilibrium_known_line():
    difference = numpy.linspace(-0.1, 0.1, 101)
    current = 50e-6 * (difference - 0.013)
    point, common, slope = orcite_bench.equilibrium(difference, current, 0.9 + 0 * difference)
    assert point == pytest.approx(0.013, abs=1e-9)
    assert slope == pytest.approx(50e-6, rel=1e-9)
    assert common == pytest.approx(0.9)


def test_equilibrium_sign_of_slope():
    difference = numpy.linspace(-0.1, 0.1, 101)
    point, _, slope = orcite_bench.equilibrium(difference, -30e-6 * (difference + 0.02), difference)
    assert point == pytest.approx(-0.02, abs=1e-9)
    assert slope < 0


def test_equilibrium_needs_one_crossing():
    difference = numpy.linspace(-0.1, 0.1, 101)
    with pytest.raises(RuntimeError):
        orcite_bench.equilibrium(difference, 1e-6 + 0 * difference, difference)
    with pytest.raises(RuntimeError):
        orcite_bench.equilibrium(difference, difference ** 2 - 0.001, difference)


def false_bias_sweep():
    difference = numpy.linspace(-0.1, 0.1, 101)
    current = 50e-6 * (difference - 0.03)
    vbias = numpy.full(101, 0.267)
    # One point where the DC solution put vbias near 44 mV, with the current of the other state
    current[52], vbias[52] = 1e-6, 0.044
    return {"i(vd)": current, "v(out_a)": difference / 2, "v(out_b)": -difference / 2, "v(x1.vbias)": vbias}


def test_false_bias_point_fails_the_sweep():
    with pytest.raises(RuntimeError, match="1 point"):
        orcite_bench.check_sweep_bias(false_bias_sweep(), "zero")


def test_false_bias_point_is_what_breaks_the_equilibrium():
    sweep = false_bias_sweep()
    with pytest.raises(RuntimeError):
        orcite_bench.equilibrium(sweep["v(out_a)"] - sweep["v(out_b)"], sweep["i(vd)"], sweep["v(out_a)"])


def test_sweep_bias_at_level_passes_and_nan_fails():
    sweep = false_bias_sweep()
    sweep["v(x1.vbias)"][52] = 0.2671
    orcite_bench.check_sweep_bias(sweep, "zero")
    sweep["v(x1.vbias)"][10] = float("nan")
    with pytest.raises(RuntimeError):
        orcite_bench.check_sweep_bias(sweep, "zero")


def test_sweep_bias_needs_vbias():
    sweep = false_bias_sweep()
    del sweep["v(x1.vbias)"]
    with pytest.raises(KeyError):
        orcite_bench.check_sweep_bias(sweep, "zero")


def test_equilibrium_on_a_sweep_point():
    difference = numpy.linspace(-0.1, 0.1, 101)
    point, _, _ = orcite_bench.equilibrium(difference, 50e-6 * (difference - difference[60]), difference)
    assert point == pytest.approx(difference[60], abs=1e-12)


# Start of the balanced point

def start_vectors():
    return {"v(x1.vbias)": numpy.array([0.26709]), "v(x1.vcasc)": numpy.array([0.54688]),
            "v(x1.xbias.follow_top)": numpy.array([0.43006]), "v(x1.xbias.copy_pull)": numpy.array([0.26958]),
            "v(x1.xbias.xcb1.1)": numpy.array([0.26709]), "v(n.x1.xbias.xma.nsg13_lv_pmos#gp)": numpy.array([0.39]),
            "v(out_a)": numpy.array([1.0]), "v(x1.xcore.tail)": numpy.array([0.0]), "i(vd)": numpy.array([0.0])}


def test_bias_nodes_keeps_the_bias_level_only():
    levels = orcite_bench.bias_nodes(start_vectors())
    assert levels == {"x1.vbias": pytest.approx(0.26709), "x1.vcasc": pytest.approx(0.54688),
                      "x1.xbias.follow_top": pytest.approx(0.43006), "x1.xbias.copy_pull": pytest.approx(0.26958)}


def test_bias_nodes_needs_vbias_and_vcasc():
    vectors = start_vectors()
    del vectors["v(x1.vcasc)"]
    with pytest.raises(RuntimeError, match="x1.vcasc"):
        orcite_bench.bias_nodes(vectors)
    with pytest.raises(RuntimeError):
        orcite_bench.bias_nodes({"v(out_a)": numpy.array([1.0])})


def test_bias_nodes_needs_a_node_of_the_bias():
    vectors = {name: value for name, value in start_vectors().items() if "xbias" not in name}
    with pytest.raises(RuntimeError, match="orcite_bias"):
        orcite_bench.bias_nodes(vectors)


def test_bias_nodes_without_the_bias_for_bench_sources():
    vectors = {name: value for name, value in start_vectors().items() if "xbias" not in name}
    assert orcite_bench.bias_nodes(vectors, with_bias=False) == {"x1.vbias": pytest.approx(0.26709),
                                                                 "x1.vcasc": pytest.approx(0.54688)}
    with pytest.raises(RuntimeError, match="should not hold"):
        orcite_bench.bias_nodes(start_vectors(), with_bias=False)


def test_probe_has_bias():
    assert orcite_bench.probe_has_bias(None)
    sources = ".subckt orcite_analog_probe VDD VSS vbias\nVBIAS vbias VSS 0.2\nXCB1 vbias VSS cap_cmim w=70u l=70u\n.ends\n"
    assert not orcite_bench.probe_has_bias(sources)
    assert orcite_bench.probe_has_bias(sources.replace("VBIAS vbias VSS 0.2", "XBIAS VDD VSS rst_n vbias vcasc orcite_bias"))


def test_bias_nodes_fails_on_a_level_that_is_not_finite():
    vectors = start_vectors()
    vectors["v(x1.xbias.follow_top)"] = numpy.array([float("nan")])
    with pytest.raises(RuntimeError, match="follow_top"):
        orcite_bench.bias_nodes(vectors)


def test_nodeset_lines_split_and_continue():
    levels = {f"x1.xbias.n{k}": 0.1 * k for k in range(8)}
    lines = orcite_bench.nodeset_lines(levels, per_line=3)
    assert lines[0] == ".nodeset v(x1.xbias.n0)=0 v(x1.xbias.n1)=0.1 v(x1.xbias.n2)=0.2"
    assert lines[1].startswith("+ v(x1.xbias.n3)=0.3")
    assert len(lines) == 3
    assert sum(line.count("=") for line in lines) == 8


def test_nodeset_lines_need_a_node():
    with pytest.raises(RuntimeError):
        orcite_bench.nodeset_lines({})


def test_balance_circuit_sets_the_clock_only():
    low, high = orcite_bench.balance_circuit(0), orcite_bench.balance_circuit("{vdd}")
    assert "VCLK clk 0 0" in low and "VCLK clk 0 {vdd}" in high
    assert [line for line in low if not line.startswith("VCLK")] == [line for line in high if not line.startswith("VCLK")]
    assert orcite_bench.NODE_TIES in low and orcite_bench.SWEEP_OPTION in low


# Step currents to LSB figures

def balance_result(bank_a, bank_b, v_zero=0.002, v_plus=-0.05, v_minus=0.05, sigma=1e-3, share=(0.5, -0.5)):
    curve = (numpy.linspace(-0.3, 0.3, 7), numpy.linspace(-3e-6, 3e-6, 7))
    return {"sigma_n": sigma, "plus": (v_plus, 0, 0), "minus": (v_minus, 0, 0), "zero": (v_zero, 0, 1e-4),
            "bank_a": numpy.array(bank_a), "bank_b": numpy.array(bank_b), "current_psd": 1e-24,
            "curve": curve, "share": {"a": share[0], "b": share[1]}}


def test_summary_ideal_bank():
    ideal = [2.0 ** k * 1e-8 for k in range(8)]
    summary = orcite_bench.summarise(balance_result(ideal, [-x for x in ideal]))
    assert summary["lsb"] == pytest.approx(0.1 / 510)
    assert summary["lsb_over_noise"] == pytest.approx(0.1 / 510 / 1e-3)
    assert summary["largest_step_lsb"] == pytest.approx(1.0)
    assert summary["smallest_step_lsb"] == pytest.approx(1.0)
    # Positive codes lower the difference here, so the flip of a positive offset is positive
    assert summary["predicted_flip"] == pytest.approx(0.002 / (0.1 / 510))


def test_summary_predicted_flip_follows_the_sweep_direction():
    ideal = [2.0 ** k * 1e-8 for k in range(8)]
    rising = orcite_bench.summarise(balance_result(ideal, [-x for x in ideal], v_plus=0.05, v_minus=-0.05))
    assert rising["predicted_flip"] == pytest.approx(-0.002 / (0.1 / 510))
    assert rising["lsb"] == pytest.approx(0.1 / 510)


def test_summary_carry_error():
    bank = [2.0 ** k * 1e-8 for k in range(8)]
    bank[7] *= 1.02
    summary = orcite_bench.summarise(balance_result(bank, [-x for x in bank]))
    unit = (sum(bank) * 2) / 510
    assert summary["largest_step_lsb"] == pytest.approx((bank[7] - sum(bank[:7])) / unit)
    assert summary["smallest_step_lsb"] == pytest.approx(bank[0] / unit)


def test_summary_reversed_bank_fails():
    bank = [2.0 ** k * 1e-8 for k in range(8)]
    with pytest.raises(RuntimeError):
        orcite_bench.summarise(balance_result(bank, bank))


def test_summary_non_monotonic_step():
    bank = [2.0 ** k * 1e-8 for k in range(8)]
    bank[7] *= 0.9
    summary = orcite_bench.summarise(balance_result(bank, [-x for x in bank]))
    assert summary["smallest_step_lsb"] < 0


# Bank current per code from the test-current shares

def test_summary_unit_current_from_shares():
    unit = 13e-9
    # Unequal shares, so a swapped side or a missing division gives another answer
    share_a, share_b = -0.6, 0.4
    bank_a = [share_a * 2 ** k * unit for k in range(8)]
    bank_b = [share_b * 2 ** k * unit for k in range(8)]
    summary = orcite_bench.summarise(balance_result(bank_a, bank_b, share=(share_a, share_b)))
    assert summary["unit_current"] == pytest.approx(unit, rel=1e-9)
    assert summary["share"] == {"a": share_a, "b": share_b}
    assert summary["curve"][0][0] == pytest.approx(-0.3)


def test_summary_unit_current_unequal_banks():
    share_a, share_b = -0.5, 0.5
    bank_a = [share_a * 2 ** k * 10e-9 for k in range(8)]
    bank_b = [share_b * 2 ** k * 30e-9 for k in range(8)]
    summary = orcite_bench.summarise(balance_result(bank_a, bank_b, share=(share_a, share_b)))
    assert summary["unit_current"] == pytest.approx(20e-9, rel=1e-9)


def test_summary_shares_of_one_sign_fail():
    bank = [2.0 ** k * 1e-8 for k in range(8)]
    with pytest.raises(RuntimeError):
        orcite_bench.summarise(balance_result(bank, [-x for x in bank], share=(0.5, 0.5)))
    with pytest.raises(RuntimeError):
        orcite_bench.summarise(balance_result(bank, [-x for x in bank], share=(0.0, -0.5)))


@pytest.mark.parametrize("name", ["curve", "share", "sigma_n", "bank_b"])
def test_summary_missing_input_fails(name):
    bank = [2.0 ** k * 1e-8 for k in range(8)]
    result = balance_result(bank, [-x for x in bank])
    del result[name]
    with pytest.raises(KeyError):
        orcite_bench.summarise(result)


# Pole and noise ramps

def test_pole_time_single_pole():
    frequency = numpy.logspace(7, 11, 400)
    corner = 1.5e9
    tau = orcite_bench.pole_time(frequency, 1 / numpy.sqrt(1 + (frequency / corner) ** 2))
    assert tau == pytest.approx(1 / (2 * numpy.pi * corner), rel=0.01)
    with pytest.raises(RuntimeError):
        orcite_bench.pole_time(frequency, numpy.ones_like(frequency))


def test_noise_ramps_sigma_and_seed():
    windows = [(k * 20e-9, k * 20e-9 + 4e-9) for k in range(400)]
    first = orcite_bench.noise_ramps(5, 1e-24, 20e-12, windows)
    again = orcite_bench.noise_ramps(5, 1e-24, 20e-12, windows)
    other = orcite_bench.noise_ramps(6, 1e-24, 20e-12, windows)
    assert first == again and first != other
    values = numpy.array([value for _, value in first[0]])
    inner = values[values != 0]
    assert numpy.std(inner) == pytest.approx(numpy.sqrt(1e-24 / (2 * 20e-12)), rel=0.03)
    assert abs(numpy.corrcoef(numpy.array([v for _, v in first[0]]), numpy.array([v for _, v in first[1]]))[0, 1]) < 0.05
    with pytest.raises(ValueError):
        orcite_bench.noise_ramps(5, 1e-24, 20e-12, [(0, 4e-9), (3e-9, 6e-9)])
    with pytest.raises(ValueError):
        orcite_bench.noise_ramps(5, -1, 20e-12, windows)


# Release edges

def test_rising_edges_interpolated():
    time_axis = numpy.linspace(0, 40e-9, 4001)
    clock = numpy.where((time_axis % 20e-9) >= 10e-9, 1.2, 0.0)
    edges = orcite_bench.rising_edges(time_axis, clock, 0.6)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(10e-9, abs=2e-11)
    ramp = orcite_bench.rising_edges(numpy.array([0.0, 1.0]), numpy.array([0.0, 1.2]), 0.3)
    assert ramp[0] == pytest.approx(0.25)
    assert orcite_bench.rising_edges(time_axis, 1.2 - clock, 0.6)[0] == pytest.approx(20e-9, abs=2e-11)


# Flip bracket

def test_bracket_both_orders():
    points = [(code, int(code < 7)) for code in (0, 10, 5, 8, 6, 20)]
    assert orcite_bench.bracket(points) == (6, 8)
    assert orcite_bench.bracket(list(reversed(points))) == (6, 8)


def test_bracket_currents():
    points = [(current * 1e-9, int(current < 2.5)) for current in (-4.0, 1.0, 2.0, 3.0, 7.0)]
    low, high = orcite_bench.bracket(points)
    assert (low, high) == (pytest.approx(2e-9), pytest.approx(3e-9))
    assert orcite_bench.bracket([(-3e-9, 1), (-1e-9, 0)]) == (pytest.approx(-3e-9), pytest.approx(-1e-9))


def test_bracket_repeated_point_counts_once():
    points = [(code, int(code < 3)) for code in (0, 2, 4, 2, 4)]
    assert orcite_bench.bracket(points) == (2, 4)


def test_bracket_no_change():
    assert orcite_bench.bracket([(code, 1) for code in range(5)]) is None
    assert orcite_bench.bracket([(code, 0) for code in range(5)]) is None
    assert orcite_bench.bracket([(3, 1)]) is None


def test_bracket_spans_a_step_that_goes_the_wrong_way():
    # Both orders of the points give the outer bracket of a sweep whose bit falls, rises and falls again
    points = [(-50, 1), (-49, 0), (-48, 1), (-47, 0), (-46, 0), (-52, 1)]
    assert orcite_bench.bracket(points) == (-50, -47)
    assert orcite_bench.bracket(list(reversed(points))) == (-50, -47)


def test_bracket_garbled_sweeps_fail():
    # Reversed polarity, changes that end where they began, one position with both bits, and a bit that is no bit
    with pytest.raises(ValueError):
        orcite_bench.bracket([(code, int(code > 2)) for code in range(5)])
    with pytest.raises(ValueError):
        orcite_bench.bracket([(0, 1), (1, 0), (2, 1), (3, 0), (4, 1)])
    with pytest.raises(ValueError):
        orcite_bench.bracket([(0, 1), (2, 1), (2, 0), (4, 0)])
    with pytest.raises(ValueError):
        orcite_bench.bracket([(0, 1), (1, 2)])
    with pytest.raises(ValueError):
        orcite_bench.bracket([])


# Harness log

def test_read_log_case():
    rows = top.read_log(CASES / "harness_good.log")
    assert [row["phase"] for row in rows] == ["CAL", "CAL", "BITS"]
    assert rows[1]["code"] == -128
    assert rows[2]["time_ps"] == pytest.approx(550070.0)


@pytest.mark.parametrize("name", ["harness_garbled.log", "harness_header.log", "harness_empty.log", "missing.log"])
def test_read_log_rejects(name):
    with pytest.raises(RuntimeError):
        top.read_log(CASES / name)


# Probe subcircuit

def test_probe_adds_core_ports():
    text = orcite_bench.probe_subcircuit()
    first = text.split("\n")[0].split()
    assert first[:2] == [".subckt", "orcite_analog_probe"]
    assert first[-3:] == ["bit", "out_a", "out_b"]
    assert text.rstrip().endswith(".ends orcite_analog_probe")


# Imbalance from the ones fraction

def test_imbalance_known_values():
    assert top.imbalance_from_fraction(0.5, 100) == pytest.approx(0.0)
    assert top.imbalance_from_fraction(0.8413447, 100) == pytest.approx(1.0, rel=1e-4)
    assert top.imbalance_from_fraction(0.1586553, 100) == pytest.approx(1.0, rel=1e-4)
    assert top.imbalance_from_fraction(0.6554217, 100) == pytest.approx(0.4, rel=1e-4)


def test_imbalance_stuck_and_garbled():
    stuck = top.imbalance_from_fraction(1.0, 100)
    assert stuck == pytest.approx(top.imbalance_from_fraction(0.0, 100))
    assert 2.5 < stuck < 2.6
    with pytest.raises(ValueError):
        top.imbalance_from_fraction(1.2, 100)
    with pytest.raises(ValueError):
        top.imbalance_from_fraction(0.5, 0)


def test_bias_level_inside_passes():
    orcite_bench.check_bias_level({"bias_a0": 0.2672, "bias_zero": 0.2668}, 0.267, "steps")


def test_bias_level_away_either_side_fails():
    for value in (0.044, 0.29):
        with pytest.raises(RuntimeError, match="away from"):
            orcite_bench.check_bias_level({"bias_a0": 0.267, "bias_a1": value}, 0.267, "steps")


def test_bias_level_nan_fails():
    with pytest.raises(RuntimeError):
        orcite_bench.check_bias_level({"bias_a0": float("nan")}, 0.267, "steps")


def test_log_problems_find_the_transient_fallback():
    clean = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nv(x1.vbias) = 2.67e-01\n"
    assert orcite_bench.log_problems(clean) == []
    fallback = clean.replace("Dynamic gmin stepping completed", "Transient op started")
    assert orcite_bench.log_problems(fallback) == ["Note: Transient op started"]
    step = "doAnalyses: TRAN:  Timestep too small; time = 2.62e-06, timestep = 6.25e-21: cause unrecorded."
    assert orcite_bench.log_problems(clean + step) == [step]


def test_clock_source_edges():
    text = orcite_bench.clock_source(460e-9, 2.7e-6, 1.0).replace("\n+", " ")
    assert text.startswith("VCLK clk_s 0 PWL(0 0 4.6e-07 0 ")
    values = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    # The rising edge of cycle 108 lies at 2.62 us, written as that number
    assert 2.62e-6 in times and levels[times.index(2.62e-6)] == 0.0
    assert levels[times.index(2.62e-6) + 1] == 1.0 and times[times.index(2.62e-6) + 1] == pytest.approx(2.6201e-6)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(2.7e-6 - 20e-9 + 10.1e-9)


def test_clock_source_from_zero_and_bad_input():
    text = orcite_bench.clock_source(0.0, 40e-9, 1.2)
    assert text.startswith("VCLK clk_s 0 PWL(0 1.2 1e-10 1.2 1e-08 1.2 1.01e-08 0 2e-08 0 ")
    with pytest.raises(ValueError):
        orcite_bench.clock_source(50e-9, 40e-9, 1.2)
    with pytest.raises(ValueError):
        orcite_bench.clock_source(0.0, 40e-9, 0.0)


def test_step_grid_corners():
    text = orcite_bench.step_grid([(1e-9, 2e-9), (21e-9, 22e-9)], 0.4e-9)
    assert text.startswith("VGRID step_grid 0 PWL(")
    values = [float(word) for word in text.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.4e-9, 1.8e-9, 21e-9, 21.4e-9, 21.8e-9])
    assert all(first != second for first, second in zip(levels[1:], levels[2:]))
    with pytest.raises(ValueError):
        orcite_bench.step_grid([(1e-9, 2e-9)], 0.0)


# Bank nodes in the schematic and in the extracted core
def test_bank_node_follows_the_netlist():
    extracted = ".subckt orcite_core VDD VSS\nX1 VSS vbias xta_s6 VSS sg13_lv_nmos w=1u l=8u\n.ends orcite_core\n"
    schematic = ".subckt orcite_core VDD VSS\nXTA VDD VSS out_a vbias orcite_trim\n.ends orcite_core\n"
    assert orcite_bench.bank_node(extracted, "s6") == "x1.xcore.xta_s6"
    assert orcite_bench.bank_node(schematic, "s6") == "x1.xcore.xta.s6"


def test_bank_node_without_the_core_or_the_node_fails():
    with pytest.raises(RuntimeError, match="no subcircuit"):
        orcite_bench.bank_node(".subckt other a\n.ends other\n", "s0")
    with pytest.raises(RuntimeError, match="neither"):
        orcite_bench.bank_node(".subckt orcite_core a\nX1 a b c d sg13_lv_nmos w=1u l=1u\n.ends orcite_core\n", "s0")


# Extracted capacitance on a node
NETLIST_WITH_CAPS = """.subckt orcite_core out_a out_b VSS
Cw1 out_a out_b 1.5f
Cw2 VSS out_a 2.5e-15
Cw3 out_b VSS 9f
.ends orcite_core
.subckt other out_a
C1 out_a 0 1p
.ends other
"""


def test_node_capacitance_sums_the_core_capacitors_on_the_node():
    assert orcite_bench.node_capacitance(NETLIST_WITH_CAPS, "orcite_core", "out_a") == pytest.approx(4e-15)
    assert orcite_bench.node_capacitance(NETLIST_WITH_CAPS, "orcite_core", "out_b") == pytest.approx(10.5e-15)


def test_node_capacitance_of_a_schematic_core_is_none_and_a_missing_core_fails():
    assert orcite_bench.node_capacitance(".subckt orcite_core a\nXM a b c d m\n.ends\n", "orcite_core", "a") is None
    with pytest.raises(RuntimeError, match="no subcircuit"):
        orcite_bench.node_capacitance(NETLIST_WITH_CAPS, "orcite_bias", "out_a")


def test_spice_value_reads_scale_factors_and_refuses_garbage():
    assert orcite_bench.spice_value("2f") == pytest.approx(2e-15)
    assert orcite_bench.spice_value("3meg") == pytest.approx(3e6)
    assert orcite_bench.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert orcite_bench.spice_value("0.4u") == pytest.approx(0.4e-6)
    with pytest.raises(ValueError):
        orcite_bench.spice_value("f2")
