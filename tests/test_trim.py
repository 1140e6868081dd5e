"""Trim bench tests"""

import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import orcite_bench  # noqa: E402
import trim  # noqa: E402
from orcite_bench import PERIOD, STATIC_GAP, TEST_EDGE, TEST_WINDOW, FlipRequest, Outcome  # noqa: E402
from orcite_bench import Test as Decision  # noqa: E402

# Resolve times of the stubs follow T0 - TAU ln(distance from the flip over a scale)
T0 = 5.0
TAU = 0.2
UNIT = 10e-9


def resolve_ns(position, flip, scale):
    distance = abs(position - flip) / scale
    return T0 + 10 * TAU if distance == 0 else T0 - TAU * math.log(distance)


def linear_balance(slope=50e-6, v_zero=0.0, share_a=-0.6, share_b=0.4):
    """A balanced point whose forcing current is slope * (difference - v_zero), with unequal test-current shares."""
    # No sweep point lands on the equilibrium itself (equilibrium counts such a point twice)
    difference = numpy.linspace(-0.3, 0.3, 300)
    return {"curve": (difference, slope * (difference - v_zero)), "share": {"a": share_a, "b": share_b}}


# DC equivalent of a test current

def test_dc_equivalent_known_shift():
    balance = linear_balance()
    # A current drawn from out_a raises the unstable equilibrium by -share * I / slope
    assert orcite_bench.dc_equivalent(balance, 10e-9) == pytest.approx(0.6 * 10e-9 / 50e-6, rel=1e-6)
    assert orcite_bench.dc_equivalent(balance, -10e-9) == pytest.approx(-0.4 * 10e-9 / 50e-6, rel=1e-6)
    assert orcite_bench.dc_equivalent(balance, 0.0) == 0.0


def test_dc_equivalent_ignores_the_offset():
    shifted = linear_balance(v_zero=0.013)
    assert orcite_bench.dc_equivalent(shifted, 25e-9) == pytest.approx(0.6 * 25e-9 / 50e-6, rel=1e-6)


def test_dc_equivalent_missing_or_garbled_input_fails():
    with pytest.raises(KeyError):
        orcite_bench.dc_equivalent({"curve": linear_balance()["curve"]}, 1e-9)
    with pytest.raises(KeyError):
        orcite_bench.dc_equivalent({"share": {"a": -0.5, "b": 0.5}}, 1e-9)
    # A current beyond the swept curve leaves no equilibrium
    with pytest.raises(RuntimeError):
        orcite_bench.dc_equivalent(linear_balance(), 1e-3)
    flat = linear_balance()
    flat["curve"] = (flat["curve"][0], numpy.full(300, 1e-6))
    with pytest.raises(RuntimeError):
        orcite_bench.dc_equivalent(flat, 1e-9)


# Decision LSB between two flip currents

def test_lsb_between_known_answer():
    balance = linear_balance(share_a=-0.5, share_b=0.5)
    code_unit = 13e-9
    flip = 10
    # Flip currents at codes 110 and -90 move the flip 100 codes each way
    lsb = trim.lsb_between(balance, 110, (flip - 110) * code_unit, -90, (flip + 90) * code_unit)
    assert lsb == pytest.approx(0.5 * code_unit / 50e-6, rel=1e-6)


def test_lsb_between_unequal_shares():
    balance = linear_balance()
    lsb = trim.lsb_between(balance, 110, -100e-9, -90, 100e-9)
    assert lsb == pytest.approx((0.6 + 0.4) * 100e-9 / 50e-6 / 200, rel=1e-6)


def test_lsb_between_swapped_currents_turn_negative():
    balance = linear_balance(share_a=-0.5, share_b=0.5)
    assert trim.lsb_between(balance, 110, 100e-9, -90, -100e-9) < 0


def test_lsb_between_codes_out_of_order_fail():
    balance = linear_balance()
    with pytest.raises(ValueError):
        trim.lsb_between(balance, -90, 100e-9, 110, -100e-9)
    with pytest.raises(ValueError):
        trim.lsb_between(balance, 20, 100e-9, 20, -100e-9)


# Codes either side of the flip

def test_span_codes_inside_range():
    assert trim.span_codes(12.4, 100) == (112, -88)
    assert trim.span_codes(-7.6, 10) == (2, -18)


def test_span_codes_clamped_at_the_ends():
    assert trim.span_codes(200.2, 100) == (255, 100)
    assert trim.span_codes(-250, 10) == (-240, -255)
    assert trim.span_codes(300, 10) == (255, 245)


def test_span_codes_garbled_centre_fails():
    with pytest.raises(TypeError):
        trim.span_codes(None, 100)
    with pytest.raises(ValueError):
        trim.span_codes(float("nan"), 100)


# Current check

def test_current_ratio_known_answer():
    # 50 nA at code 110 against a flip at 10 and 1 nA per code is half the predicted current
    assert trim.current_ratio(-50e-9, 110, 10, 1e-9) == pytest.approx(0.5)
    assert trim.current_ratio(200e-9, -90, 10, 1e-9) == pytest.approx(2.0)
    assert trim.current_ratio(-46e-9, 11, 10.0, 1e-9) == pytest.approx(46.0)


def test_current_ratio_wrong_sign_is_negative():
    assert trim.current_ratio(50e-9, 110, 10, 1e-9) < 0


def test_current_ratio_garbled_input_fails():
    with pytest.raises(ValueError):
        trim.current_ratio(10e-9, 10, 10, 1e-9)
    with pytest.raises(ZeroDivisionError):
        trim.current_ratio(10e-9, 0, 10, 0.0)


def test_worst_ratio_both_orders():
    assert trim.worst_ratio([0.5, 1.5]) == 0.5
    assert trim.worst_ratio([1.5, 0.5]) == 0.5
    assert trim.worst_ratio([0.9, 1.2]) == 1.2
    assert trim.worst_ratio([1.2, 0.9]) == 1.2
    assert trim.worst_ratio(ratio for ratio in (1.0, 46.0)) == 46.0


@pytest.mark.parametrize("ratios", [[], [1.0, -0.9], [0.0, 1.0], [float("nan"), 1.0]])
def test_worst_ratio_garbled_fails(ratios):
    with pytest.raises(ValueError):
        trim.worst_ratio(ratios)


# Flip requests

def test_flip_request_fields():
    request = FlipRequest(1, -90)
    assert (request.prior, request.code, request.static) == (1, -90, False)
    assert FlipRequest(0, 5, True).static is True


# Noise window

def test_noise_window_known_answers():
    assert orcite_bench.noise_window({"tau": 0.2e-9}) == pytest.approx(3e-9)
    assert orcite_bench.noise_window({"tau": 0.01e-9}) == pytest.approx(1.1e-9)
    assert orcite_bench.noise_window({"tau": 2e-9}) == pytest.approx(8e-9)


def test_noise_window_missing_tau_fails():
    with pytest.raises(KeyError):
        orcite_bench.noise_window({})
    with pytest.raises(TypeError):
        orcite_bench.noise_window({"tau": None})


@pytest.mark.parametrize("tau", [-0.2e-9, 0.0, float("nan")])
def test_noise_window_garbled_tau_fails(tau):
    with pytest.raises((ValueError, RuntimeError)):
        orcite_bench.noise_window({"tau": tau})


# Memory left by recovery

def test_recovery_memory_known_answer():
    taus = [1e-9 * (k + 1) for k in range(8)]
    hold = 10e-9
    code_five = math.exp(-10) + 4 * math.exp(-10 / 3)
    assert orcite_bench.recovery_memory(taus, 5, hold) == pytest.approx(code_five, rel=1e-12)
    assert orcite_bench.recovery_memory(taus, -5, hold) == pytest.approx(code_five, rel=1e-12)
    assert orcite_bench.recovery_memory(taus, 128, hold) == pytest.approx(128 * math.exp(-10 / 8), rel=1e-12)
    assert orcite_bench.recovery_memory(taus, 0, hold) == 0


def test_recovery_memory_full_code():
    taus = [10e-9 / math.log(2)] * 8
    assert orcite_bench.recovery_memory(taus, 255, 10e-9) == pytest.approx(127.5, rel=1e-12)


def test_recovery_memory_garbled_input_fails():
    with pytest.raises(ValueError):
        orcite_bench.recovery_memory([1e-9] * 8, 256, 10e-9)
    with pytest.raises(ZeroDivisionError):
        orcite_bench.recovery_memory([0.0] * 8, 1, 10e-9)


def test_recovery_memory_needs_a_tau_for_every_bit():
    with pytest.raises((ValueError, RuntimeError)):
        orcite_bench.recovery_memory([1e-9] * 7, 255, 10e-9)


# Recovery time constants from the AC impedance of each source

class FakeRun:
    """The parts of Run that a bench function uses, with simulate replaced by a writer of result files."""

    def __init__(self, folder, writer, vdd=1.2):
        self.folder = folder
        self.vdd = vdd
        self.writer = writer
        self.decks = []

    def simulate(self, name, body):
        self.decks.append((name, body))
        self.writer(self, name, body)
        return ""

    def bank_node(self, name):
        return f"x1.xcore.xta.{name}"


def single_pole_files(corners):
    def write(run, name, body):
        frequency = numpy.logspace(5, 11, 121)
        for k, corner in enumerate(corners):
            impedance = 1e6 / numpy.sqrt(1 + (frequency / corner) ** 2)
            numpy.savetxt(run.folder / f"recovery_{k}.txt", numpy.column_stack([frequency, impedance]))
    return write


def test_recovery_taus_in_bit_order(tmp_path):
    corners = [1e7 * (k + 1) for k in range(8)]
    run = FakeRun(tmp_path, single_pole_files(corners))
    taus = orcite_bench.recovery(run, {})
    assert len(taus) == 8
    for tau, corner in zip(taus, corners):
        assert tau == pytest.approx(1 / (2 * math.pi * corner), rel=0.02)


def test_recovery_deck_holds_precharge_with_bank_a_on(tmp_path):
    run = FakeRun(tmp_path, single_pole_files([1e8] * 8))
    orcite_bench.recovery(run, {})
    body = run.decks[0][1]
    assert re.search(r"^VCLK clk 0 \{vdd\}$", body, re.M)
    levels = dict(re.findall(r"^VT\d+ (t[ab]\d) 0 \{vdd\*(\d)\}$", body, re.M))
    assert levels == {**{f"ta{k}": "1" for k in range(8)}, **{f"tb{k}": "0" for k in range(8)}}
    # Drive each source alone, on before its analysis and off after it
    for k in range(8):
        on = body.index(f"alter @IS{k}[acmag] = 1")
        off = body.index(f"alter @IS{k}[acmag] = 0")
        assert on < body.index(f"wrdata recovery_{k}.txt") < off
        assert f"v(x1.xcore.xta.s{k})" in body[on:off]


def test_recovery_garbled_or_missing_file_fails(tmp_path):
    def one_column(run, name, body):
        single_pole_files([1e8] * 8)(run, name, body)
        numpy.savetxt(run.folder / "recovery_3.txt", numpy.logspace(5, 11, 121))

    with pytest.raises(RuntimeError):
        orcite_bench.recovery(FakeRun(tmp_path, one_column), {})

    def missing(run, name, body):
        single_pole_files([1e8] * 8)(run, name, body)
        (run.folder / "recovery_7.txt").unlink()

    with pytest.raises(OSError):
        orcite_bench.recovery(FakeRun(tmp_path, missing), {})


# Preset codes

def test_preset_steps_held_code_stays_at_zero():
    for waves in (orcite_bench.preset_steps(5, None, 3, 1.2), orcite_bench.preset_steps(5, 5, 3, 1.2)):
        assert len(waves) == 16
        assert all(level(points, time) == 0 for points in waves for time in (0.0, 25e-9, 59e-9))


def test_preset_steps_from_one_code_below():
    # 50 to 49 turns bank A's bit 1 off and bit 0 on in the preset cycles
    vdd = 1.2
    waves = orcite_bench.preset_steps(50, 49, 2, vdd)
    bit0, bit1 = waves[0], waves[1]
    for time in (5e-9, 45e-9):
        assert level(bit0, time) == pytest.approx(vdd)
        assert level(bit1, time) == pytest.approx(-vdd)
    change = PERIOD + orcite_bench.PRESET_STEP_DELAY
    assert level(bit0, change - 1e-12) == pytest.approx(vdd)
    for time in (change + orcite_bench.PRESET_STEP_EDGE, 35e-9, 3 * PERIOD + 1e-9):
        assert level(bit0, time) == pytest.approx(0.0)
        assert level(bit1, time) == pytest.approx(0.0)
    assert all(level(points, 45e-9) == 0 for points in waves[2:])


def test_preset_steps_across_the_sides():
    # 1 to -1 is bank A's bit 0 in the test cycles and bank B's in the preset cycles
    waves = orcite_bench.preset_steps(1, -1, 1, 1.0)
    assert level(waves[0], 5e-9) == pytest.approx(-1.0)
    assert level(waves[8], 5e-9) == pytest.approx(1.0)
    assert level(waves[0], 35e-9) == 0 and level(waves[8], 35e-9) == 0
    with pytest.raises(ValueError):
        orcite_bench.preset_steps(1, 300, 1, 1.0)


# Test and preset currents

def level(points, time):
    times, values = zip(*points)
    return float(numpy.interp(time, times, values))


def test_waves_windowed_test_and_preset():
    force = 100e-9
    waves = orcite_bench.test_waves([Decision(0, 5, 3e-9)], force)
    assert set(waves) == {"test_a", "test_b", "preset_a", "preset_b"}

    # Test current on out_a from the falling edge of the test cycle
    start = 1.5 * PERIOD
    assert waves["test_a"] == [(0.0, 0.0), (start, 0.0), (start + TEST_EDGE, 3e-9),
                               (start + TEST_WINDOW, 3e-9), (start + TEST_WINDOW + TEST_EDGE, 0.0)]
    assert level(waves["test_a"], start - 1e-9) == 0
    assert level(waves["test_a"], start + 5e-9) == pytest.approx(3e-9)
    assert level(waves["test_a"], 2 * PERIOD - 1e-9) == 0

    # Preset of a prior 0 draws from out_a in the preset cycle
    start = 0.5 * PERIOD
    assert waves["preset_a"] == [(0.0, 0.0), (start, 0.0), (start + TEST_EDGE, 3e-9 + force),
                                 (start + TEST_WINDOW, 3e-9 + force), (start + TEST_WINDOW + TEST_EDGE, 0.0)]
    assert waves["test_b"] == [(0.0, 0.0), (PERIOD, 0.0)]
    assert waves["preset_b"] == [(0.0, 0.0), (PERIOD, 0.0)]


def test_waves_window_ends_before_the_next_precharge():
    waves = orcite_bench.test_waves([Decision(1, 0, -2e-9), Decision(0, 0, 4e-9)], 50e-9)
    for source in waves.values():
        for time, value in source:
            # Nothing flows in any precharge half
            phase = (time % PERIOD) / PERIOD
            assert value == 0 or 0.5 <= phase <= 0.5 + (TEST_WINDOW + TEST_EDGE) / PERIOD + 1e-9
    assert TEST_WINDOW + TEST_EDGE < PERIOD / 2 - 1e-9


def test_waves_negative_current_and_prior_one():
    force = 80e-9
    waves = orcite_bench.test_waves([Decision(1, -3, -2e-9)], force)
    assert level(waves["test_b"], 1.5 * PERIOD + 4e-9) == pytest.approx(2e-9)
    assert level(waves["test_a"], 1.5 * PERIOD + 4e-9) == 0
    assert level(waves["preset_b"], 0.5 * PERIOD + 4e-9) == pytest.approx(2e-9 + force)
    assert level(waves["preset_a"], 0.5 * PERIOD + 4e-9) == 0


def test_waves_static_span_and_second_test():
    force = 100e-9
    waves = orcite_bench.test_waves([Decision(0, 5, 3e-9), Decision(1, 5, -2e-9, static=True)], force)

    # The second test starts two cycles later, its static current through preset and test cycle
    start = 2 * PERIOD
    end = start + 2 * PERIOD - STATIC_GAP
    assert waves["test_b"] == [(0.0, 0.0), (start, 0.0), (start + TEST_EDGE, 2e-9), (end, 2e-9), (end + TEST_EDGE, 0.0)]
    assert level(waves["test_b"], start + 0.25 * PERIOD) == pytest.approx(2e-9)
    assert level(waves["test_b"], start + 1.25 * PERIOD) == pytest.approx(2e-9)
    assert level(waves["test_b"], 4 * PERIOD - STATIC_GAP / 2) == 0

    # Prior 1 presets from out_b in the third cycle
    assert level(waves["preset_b"], 2.5 * PERIOD + 4e-9) == pytest.approx(2e-9 + force)
    assert level(waves["preset_b"], 0.5 * PERIOD + 4e-9) == 0
    assert level(waves["preset_a"], 0.5 * PERIOD + 4e-9) == pytest.approx(3e-9 + force)
    assert level(waves["preset_a"], 2.5 * PERIOD + 4e-9) == 0

    # The first test's window is unchanged
    assert level(waves["test_a"], 1.5 * PERIOD + 4e-9) == pytest.approx(3e-9)
    assert level(waves["test_a"], 3.5 * PERIOD + 4e-9) == 0


def test_waves_static_first_test_starts_at_zero():
    waves = orcite_bench.test_waves([Decision(0, 1, 5e-9, static=True), Decision(1, 1, 5e-9, static=True)], 10e-9)
    assert level(waves["test_a"], 0.25 * PERIOD) == pytest.approx(5e-9)
    assert level(waves["test_a"], 2 * PERIOD - STATIC_GAP / 2) == 0
    assert level(waves["test_a"], 2.25 * PERIOD) == pytest.approx(5e-9)


@pytest.mark.parametrize("tests", [
    [Decision(0, 5, 3e-9), Decision(1, 5, -2e-9, True), Decision(1, 5, 0.0), Decision(0, 5, 7e-9, True)],
    [Decision(1, 0, 1e-9, True), Decision(0, 0, -1e-9, True), Decision(0, 0, 2e-9)],
])
def test_waves_times_never_fall(tests):
    for points in orcite_bench.test_waves(tests, 20e-9).values():
        times = [time for time, _ in points]
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))
        assert points[0] == (0.0, 0.0) and points[-1][1] == 0.0


def test_waves_zero_current_presets_with_force_alone():
    waves = orcite_bench.test_waves([Decision(0, 9)], 40e-9)
    assert waves["test_a"] == [(0.0, 0.0), (PERIOD, 0.0)]
    assert waves["test_b"] == [(0.0, 0.0), (PERIOD, 0.0)]
    assert level(waves["preset_a"], 0.5 * PERIOD + 4e-9) == pytest.approx(40e-9)


def test_waves_garbled_test_fails():
    with pytest.raises(TypeError):
        orcite_bench.test_waves([Decision(0, 5, None)], 10e-9)
    with pytest.raises(AttributeError):
        orcite_bench.test_waves([(0, 5)], 10e-9)


def test_waves_garbled_prior_fails():
    with pytest.raises((ValueError, RuntimeError)):
        orcite_bench.test_waves([Decision(2, 5, 1e-9)], 10e-9)


# Decisions read back from the transients

def write_ascii_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: fake", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def decision_waves(vdd, cycles, decisions, gap=0.3e-9):
    """time, out_a, out_b and foot of cycles released gap after the falling clock, each with its (bit, resolve time)."""
    time = numpy.arange(0, cycles * PERIOD + 1e-9, 10e-12)
    out_a = numpy.full(time.size, vdd)
    out_b = numpy.full(time.size, vdd)
    foot = numpy.zeros(time.size)
    for cycle, (bit, resolve) in enumerate(decisions):
        release = (cycle + 0.5) * PERIOD + gap
        ramp = 50e-12
        foot += numpy.clip((time - (release - ramp / 2)) / ramp, 0, 1) * (time < (cycle + 1) * PERIOD) * vdd
        # The losing node falls linearly and crosses a tenth of the supply at the resolve time
        after = (time >= release) & (time < (cycle + 1) * PERIOD)
        falling = numpy.clip(vdd - (time - release) * 0.9 * vdd / (resolve * 1e-9), 0, vdd)
        loser = out_b if bit else out_a
        loser[after] = falling[after]
    return {"time": time, "v(out_a)": out_a, "v(out_b)": out_b, "v(x1.foot)": foot}


def test_cycle_tests_outcomes_in_order(tmp_path):
    tests = [Decision(0, 5, 1e-9), Decision(1, -3), Decision(1, 5, -2e-9, True), Decision(0, -3), Decision(0, 7)]
    # Preset cycles resolve at 6 ns, and each test cycle gives its own bit and time
    expected = {5: [(1, 1.0), (0, 1.5)], -3: [(0, 2.0), (1, 2.5)], 7: [(1, 3.0)]}

    def write(run, name, body):
        for group, code in enumerate(expected):
            decisions = []
            for bit, resolve in expected[code]:
                decisions += [(1 - bit, 6.0), (bit, resolve)]
            write_ascii_raw(run.folder / f"{name}_{group}.raw", decision_waves(run.vdd, len(decisions), decisions))

    run = FakeRun(tmp_path, write)
    outcomes = orcite_bench.cycle_tests(run, "probe", tests, 30e-9)
    flat = {5: iter(expected[5]), -3: iter(expected[-3]), 7: iter(expected[7])}
    for test, outcome in zip(tests, outcomes):
        bit, resolve = next(flat[test.code])
        assert isinstance(outcome, Outcome)
        assert outcome.test == test
        assert outcome.bit == bit
        assert outcome.resolve_ns == pytest.approx(resolve, abs=0.02)


def test_cycle_tests_deck_sets_each_code_before_its_transient(tmp_path):
    tests = [Decision(0, 5, 1e-9), Decision(1, -3), Decision(1, 5)]

    def write(run, name, body):
        for group, count in enumerate((2, 1)):
            decisions = [(0, 6.0), (1, 1.0)] * count
            write_ascii_raw(run.folder / f"{name}_{group}.raw", decision_waves(run.vdd, len(decisions), decisions))

    run = FakeRun(tmp_path, write)
    orcite_bench.cycle_tests(run, "probe", tests, 30e-9)
    name, body = run.decks[0]
    assert name == "probe"
    groups = body.split("\ntran ")
    assert len(groups) == 3

    # Code 5 enables bits 0 and 2 of bank A, code -3 bits 0 and 1 of bank B
    def levels(text):
        return dict(re.findall(r"alterparam b(t[ab]\d)=(\d)", text))

    off = {f"t{bank}{k}": "0" for bank in "ab" for k in range(8)}
    assert levels(groups[0]) == off | {"ta0": "1", "ta2": "1"}
    assert levels(groups[1]) == off | {"tb0": "1", "tb1": "1"}
    assert "reset" in groups[0] and "reset" in groups[1]
    stops = [float(part.split()[1]) for part in groups[1:]]
    assert stops == [pytest.approx(4 * PERIOD + 1e-9), pytest.approx(2 * PERIOD + 1e-9)]
    assert "write probe_0.raw" in groups[1] and "write probe_1.raw" in groups[2]


def test_cycle_tests_deck_starts_from_the_bias_nodes(tmp_path):
    def write(run, name, body):
        waves = decision_waves(run.vdd, 2, [(0, 6.0), (1, 1.0)])
        waves["v(x1.vbias)"] = numpy.full(waves["time"].size, 0.2)
        write_ascii_raw(run.folder / f"{name}_0.raw", waves)

    run = FakeRun(tmp_path, write)
    run.bias_levels, run.tau_bp = (0.2, 0.5), 0.3e-9
    run.start_levels = {"x1.vbias": 0.19, "x1.vcasc": 0.49, "x1.xbias.follow_top": 0.43}
    orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)
    nodeset = " ".join(line for line in run.decks[0][1].splitlines() if line.startswith((".nodeset", "+ ")))
    assert "v(x1.xbias.follow_top)=0.43" in nodeset
    # The balanced point's levels take the place of the start's for vbias and vcasc
    assert "v(x1.vbias)=0.2 " in nodeset + " " and "v(x1.vcasc)=0.5" in nodeset
    assert "v(x1.vbias)=0.19" not in nodeset


def test_cycle_tests_refuse_a_run_without_start_levels(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("*\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist")), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    run = orcite_bench.Run()
    run.bias_levels, run.tau_bp = (0.2, 0.5), 0.3e-9
    with pytest.raises(RuntimeError, match="start levels"):
        orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)


def test_cycle_tests_missing_release_fails(tmp_path):
    def write(run, name, body):
        waves = decision_waves(run.vdd, 2, [(0, 6.0), (1, 1.0)])
        waves["v(x1.foot)"][waves["time"] > PERIOD] = 0.0
        write_ascii_raw(run.folder / f"{name}_0.raw", waves)

    with pytest.raises(RuntimeError):
        orcite_bench.cycle_tests(FakeRun(tmp_path, write), "probe", [Decision(0, 5)], 30e-9)


def test_cycle_tests_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        orcite_bench.cycle_tests(FakeRun(tmp_path, lambda run, name, body: None), "probe", [Decision(0, 5)], 30e-9)


# Flip interpolated from resolve times

def test_interpolate_flip_two_samples_use_the_given_tau():
    samples = {3: resolve_ns(3, 3.3, 1), 4: resolve_ns(4, 3.3, 1)}
    flip, tau = orcite_bench.interpolate_flip(samples, 3, 4, TAU)
    assert flip == pytest.approx(3.3, abs=1e-9)
    assert tau == TAU
    # Twice the tau lands elsewhere, so the given tau is the one used
    other, _ = orcite_bench.interpolate_flip(samples, 3, 4, 2 * TAU)
    assert abs(other - 3.3) > 0.05


def test_interpolate_flip_refits_tau():
    samples = {code: resolve_ns(code, 3.3, 1) for code in range(-1, 8)}
    flip, tau = orcite_bench.interpolate_flip(samples, 3, 4, 2 * TAU)
    assert flip == pytest.approx(3.3, abs=1e-3)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_interpolate_flip_in_currents():
    flip_current = -37.2e-9
    samples = {current * 1e-9: resolve_ns(current * 1e-9, flip_current, UNIT) for current in (-45, -40, -35, -30)}
    flip, tau = orcite_bench.interpolate_flip(samples, -40e-9, -35e-9, 0.5)
    assert flip == pytest.approx(flip_current, rel=1e-4)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_interpolate_flip_garbled_input_fails():
    samples = {3: 1.0, 4: 1.2}
    with pytest.raises(KeyError):
        orcite_bench.interpolate_flip(samples, 2, 4, TAU)
    with pytest.raises(ValueError):
        orcite_bench.interpolate_flip(samples, 4, 3, TAU)
    with pytest.raises(ValueError):
        orcite_bench.interpolate_flip(samples, 3, 4, 0.0)
    with pytest.raises(ValueError):
        orcite_bench.interpolate_flip({3: float("nan"), 4: 1.2}, 3, 4, TAU)


# Flip code search with a stub for the transients

class CodeStub:
    """Answers each decision from known flip codes after a 0 and after a 1."""

    def __init__(self, flips, bits=None):
        self.flips = flips
        self.bits = bits
        self.calls = []

    def __call__(self, run, name, tests, force):
        self.calls.append((name, list(tests), force))
        outcomes = []
        for test in tests:
            flip = self.flips[test.prior]
            bit = self.bits(test) if self.bits else int(test.code < flip)
            outcomes.append(Outcome(test, bit, resolve_ns(test.code, flip, 1)))
        return outcomes


def test_find_flips_known_answer(monkeypatch):
    stub = CodeStub({0: 37.3, 1: 37.7})
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    flips, taus, outcomes = orcite_bench.find_flips(None, 0.4, 0.5, 2e-6)
    assert flips[0] == pytest.approx(37.3, abs=2e-3)
    assert flips[1] == pytest.approx(37.7, abs=2e-3)
    assert taus[0] == pytest.approx(TAU, rel=1e-2)
    assert taus[1] == pytest.approx(TAU, rel=1e-2)
    assert len(outcomes) == sum(len(tests) for _, tests, _ in stub.calls)
    for index, (name, tests, force) in enumerate(stub.calls):
        assert name == f"search{index + 1}"
        assert force == 2e-6
        assert all(test.current == 0 and not test.static for test in tests)
        assert {test.prior for test in tests} == {0, 1}


def test_find_flips_searches_down(monkeypatch):
    stub = CodeStub({0: -120.6, 1: -120.2})
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    flips, _, _ = orcite_bench.find_flips(None, 10, TAU, 1e-6)
    assert flips[0] == pytest.approx(-120.6, abs=2e-3)
    assert flips[1] == pytest.approx(-120.2, abs=2e-3)
    assert min(test.code for test in stub.calls[1][1]) < 8


def test_find_flips_bracketed_at_once(monkeypatch):
    stub = CodeStub({0: 1.5, 1: 1.5})
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    flips, _, _ = orcite_bench.find_flips(None, 0, TAU, 1e-6)
    assert len(stub.calls) == 1
    assert flips[0] == pytest.approx(1.5, abs=2e-3)


def test_find_flips_spans_a_step_that_goes_the_wrong_way(monkeypatch):
    # Code -1 decides 0 between codes that decide 1, so the flip lies inside the outer bracket -2 to 4
    stub = CodeStub({0: 3.5, 1: 3.5}, bits=lambda test: int(test.code < 3.5) ^ int(test.code == -1))
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    flips, _, _ = orcite_bench.find_flips(None, 0, TAU, 1e-6)
    assert -2 < flips[0] < 4 and -2 < flips[1] < 4


def test_find_flips_widens_past_a_rise_at_the_end(monkeypatch):
    # The bit falls at -0.5, rises again at 1.5 and falls for good at 5.5, beyond the first codes tried
    stub = CodeStub({0: 5.5, 1: 5.5}, bits=lambda test: int(test.code < -0.5 or 1.5 < test.code < 5.5))
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    flips, _, _ = orcite_bench.find_flips(None, 0, TAU, 1e-6)
    assert len(stub.calls) >= 2
    assert -1 < flips[0] < 6


def test_find_flips_alternating_bits_fail(monkeypatch):
    stub = CodeStub({0: 0.5, 1: 0.5}, bits=lambda test: test.code % 2)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    with pytest.raises((ValueError, RuntimeError)):
        orcite_bench.find_flips(None, 0, TAU, 1e-6)


@pytest.mark.parametrize("flip", [300.0, -300.0])
def test_find_flips_beyond_the_range_gives_none(monkeypatch, flip):
    monkeypatch.setattr(orcite_bench, "cycle_tests", CodeStub({0: flip, 1: flip}))
    assert orcite_bench.find_flips(None, 0, TAU, 1e-6) is None


# Flip currents with a stub for the transients

class CurrentStub:
    """Answers each decision from a known flip current per request, with bit 1 below it and 0 above it."""

    def __init__(self, flip_current, bits=None):
        self.flip_current = flip_current
        self.bits = bits
        self.calls = []

    def __call__(self, run, name, tests, force):
        self.calls.append((name, list(tests), force))
        outcomes = []
        for test in tests:
            flip = self.flip_current(test)
            bit = self.bits(test) if self.bits else int(test.current < flip)
            outcomes.append(Outcome(test, bit, resolve_ns(test.current, flip, UNIT)))
        return outcomes


def bank_flip_current(test):
    # Windowed currents act like 1.1 units a code with the flip at 10.4, static ones like 1 unit with the flip at 10.2
    if test.static:
        return (10.2 - test.code) * UNIT
    return (10.4 - test.code + 0.05 * test.prior) * 1.1 * UNIT


def test_flip_currents_known_answer(monkeypatch):
    stub = CurrentStub(bank_flip_current)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    requests = [FlipRequest(0, 110), FlipRequest(0, -90), FlipRequest(1, 110, True), FlipRequest(1, -90)]
    guesses = [(10 - request.code) * UNIT for request in requests]
    spreads = [5 * UNIT, [-12 * UNIT, 0.0, 15 * UNIT], 5 * UNIT, 5 * UNIT]
    found = orcite_bench.flip_currents(None, requests, guesses, spreads, TAU, "decision", 2 * UNIT, 640e-9)
    assert found[0] == pytest.approx((10.4 - 110) * 1.1 * UNIT, rel=1e-4)
    assert found[1] == pytest.approx((10.4 + 90) * 1.1 * UNIT, rel=1e-4)
    assert found[2] == pytest.approx((10.2 - 110) * UNIT, rel=1e-4)
    assert found[3] == pytest.approx((10.45 + 90) * 1.1 * UNIT, rel=1e-4)
    for index, (name, tests, force) in enumerate(stub.calls):
        assert name == f"decision{index + 1}"
        assert force == 640e-9
        assert all((test.prior, test.code, test.static, test.preset_code) in {tuple(request) for request in requests}
                   for test in tests)


def test_flip_currents_with_a_preset_code(monkeypatch):
    # A code reached from the one below flips at a current 0.3 units higher than the held code
    def flip_current(test):
        return bank_flip_current(test) + (0.3 * UNIT if test.preset_code == test.code - 1 else 0.0)

    stub = CurrentStub(flip_current)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    requests = [FlipRequest(1, 12), FlipRequest(1, 12, preset_code=11)]
    found = orcite_bench.flip_currents(None, requests, [0.0, 0.0], [5 * UNIT] * 2, TAU, "change", 2 * UNIT, 0.0)
    assert found[1] - found[0] == pytest.approx(0.3 * UNIT, rel=1e-3)
    assert {test.preset_code for _, tests, _ in stub.calls for test in tests} == {None, 11}


def test_flip_currents_first_plan(monkeypatch):
    stub = CurrentStub(bank_flip_current)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    requests = [FlipRequest(0, 110), FlipRequest(1, -90, True)]
    orcite_bench.flip_currents(None, requests, [-100e-9, 100e-9], [20e-9, [-15e-9, 25e-9]], TAU, "probe", 2 * UNIT, 0.0)
    first = stub.calls[0][1]
    assert [(test.prior, test.code, test.static, test.current) for test in first] == [
        (0, 110, False, pytest.approx(-120e-9)), (0, 110, False, pytest.approx(-100e-9)),
        (0, 110, False, pytest.approx(-80e-9)),
        (1, -90, True, pytest.approx(85e-9)), (1, -90, True, pytest.approx(125e-9))]


def test_flip_currents_finished_requests_drop_out(monkeypatch):
    stub = CurrentStub(bank_flip_current)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    requests = [FlipRequest(0, 0), FlipRequest(0, 50)]
    near = (10.4 - 0) * 1.1 * UNIT
    # The first brackets within fine in its first run, the second needs more
    orcite_bench.flip_currents(None, requests, [near, -30 * UNIT], [[-0.4 * UNIT, 0.4 * UNIT], 20 * UNIT], TAU, "local",
                               2 * UNIT, 0.0)
    assert len(stub.calls) > 1
    for _, tests, _ in stub.calls[1:]:
        assert all(test.code == 50 for test in tests)


@pytest.mark.parametrize("offset", [-60, 60])
def test_flip_currents_widen(monkeypatch, offset):
    stub = CurrentStub(bank_flip_current)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    request = FlipRequest(0, 30)
    flip_current = bank_flip_current(Decision(0, 30))
    guess = flip_current + offset * UNIT
    found = orcite_bench.flip_currents(None, [request], [guess], [2 * UNIT], TAU, "wide", 2 * UNIT, 0.0)
    assert found[0] == pytest.approx(flip_current, rel=1e-4)

    # The second run steps beyond the first, away from the side the bits stayed on
    first = [test.current for test in stub.calls[0][1]]
    second = [test.current for test in stub.calls[1][1]]
    if offset < 0:
        assert min(second) > max(first)
    else:
        assert max(second) < min(first)


def test_flip_currents_never_bracketed_fails(monkeypatch):
    stub = CurrentStub(bank_flip_current, bits=lambda test: 1)
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    with pytest.raises(RuntimeError):
        orcite_bench.flip_currents(None, [FlipRequest(0, 30)], [0.0], [UNIT], TAU, "stuck", 2 * UNIT, 0.0)
    assert len(stub.calls) == 6


def test_flip_currents_non_monotonic_fails(monkeypatch):
    stub = CurrentStub(bank_flip_current, bits=lambda test: int(test.current < 0 or test.current > 7e-9))
    monkeypatch.setattr(orcite_bench, "cycle_tests", stub)
    with pytest.raises(ValueError):
        orcite_bench.flip_currents(None, [FlipRequest(0, 0)], [0.0], [[-5e-9, 5e-9, 10e-9]], TAU, "bad", 2 * UNIT, 0.0)


# A transient that stops on a step too small is tried once more with half the largest step

def test_cycle_tests_step_too_small_fails_without_retry(tmp_path):
    calls = []

    def write(run, name, body):
        calls.append(body)
        raise RuntimeError("ngspice failed on probe (exit 0): doAnalyses: TRAN:  Timestep too small")

    with pytest.raises(RuntimeError, match="Timestep too small"):
        orcite_bench.cycle_tests(FakeRun(tmp_path, write), "probe", [Decision(0, 5)], 30e-9)
    assert len(calls) == 1


def test_cycle_tests_driven_inputs_carry_a_load(tmp_path):
    run = FakeRun(tmp_path, lambda run, name, body: write_ascii_raw(
        run.folder / f"{name}_0.raw", decision_waves(run.vdd, 2, [(0, 6.0), (1, 1.0)])))
    orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)
    body = run.decks[0][1]
    assert "CCLK clk 0 " in body and "CRST rst_n 0 " in body
    assert sum(line.startswith("CT") for line in body.splitlines()) == 16


def test_cycle_tests_other_failures_and_a_second_step_too_small_fail(tmp_path):
    def other(run, name, body):
        raise RuntimeError("ngspice failed on probe (exit 1): Error: unknown subckt")

    with pytest.raises(RuntimeError, match="unknown subckt"):
        orcite_bench.cycle_tests(FakeRun(tmp_path, other), "probe", [Decision(0, 5)], 30e-9)

    def always(run, name, body):
        raise RuntimeError("ngspice failed on probe (exit 0): Timestep too small")

    with pytest.raises(RuntimeError, match="Timestep too small"):
        orcite_bench.cycle_tests(FakeRun(tmp_path, always), "probe", [Decision(0, 5)], 30e-9)


def test_cycle_tests_on_a_run_without_bias_levels_fails(tmp_path):
    run = orcite_bench.Run.__new__(orcite_bench.Run)
    run.folder, run.vdd, run.bias_levels = tmp_path, 1.2, None
    with pytest.raises(RuntimeError, match="bias levels"):
        orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)


def test_cycle_tests_on_a_run_without_time_constant_fails(tmp_path):
    run = orcite_bench.Run.__new__(orcite_bench.Run)
    run.folder, run.vdd, run.bias_levels, run.tau_bp = tmp_path, 1.2, (0.267, 0.54), None
    with pytest.raises(RuntimeError, match="time constant"):
        orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)


def test_cycle_tests_grid_through_each_decision(tmp_path):
    def write(run, name, body):
        decisions = [(0, 6.0), (1, 1.0)]
        write_ascii_raw(run.folder / f"{name}_0.raw", decision_waves(run.vdd, len(decisions), decisions))

    run = FakeRun(tmp_path, write)
    run.tau_bp = 0.2e-9
    orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)
    body = run.decks[0][1].replace("\n+", " ")
    grid = body[body.index("VGRID step_grid 0 PWL("):]
    times = [float(word) for word in grid[grid.index("(") + 1:grid.index(")")].split()[0::2]]
    # Both cycles get breakpoints every 0.4 ns from the falling edge for 0.6 ns plus ten time constants
    assert times[1:4] == pytest.approx([10e-9, 10.4e-9, 10.8e-9])
    assert 30e-9 in [pytest.approx(t) for t in times]
    assert max(times) == pytest.approx(30e-9 + 2.4e-9)
    # A time constant that is not positive fails rather than leaving the grid out
    run.tau_bp = 0.0
    with pytest.raises(ValueError):
        orcite_bench.cycle_tests(run, "probe", [Decision(0, 5)], 30e-9)
