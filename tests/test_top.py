"""Top bench measurement tests"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import top  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "top"


# Harness log

def test_read_log_new_format():
    rows = top.read_log(CASES / "harness_done.log")
    assert [row["phase"] for row in rows] == ["CAL"] * 3 + ["BITS"] * 3 + ["DONE"]
    assert rows[2]["code"] == 64
    assert rows[6]["time_ps"] == pytest.approx(630068.0)


def test_read_log_rejects_garbled_value():
    with pytest.raises(RuntimeError):
        top.read_log(CASES / "harness_garbled_code.log")


# Calibration and bits

def test_calibration_known_log():
    rows = top.read_log(CASES / "harness_done.log")
    assert top.calibration(rows) == (3, True, 96)


def test_calibration_not_done_counts_every_cycle():
    rows = top.read_log(CASES / "harness_done.log")
    for row in rows:
        row["cal_done"] = 0
    rows[4]["code"] = 95
    assert top.calibration(rows) == (5, False, 96)
    for row in rows[2:]:
        row["code"] = 128
    assert top.calibration(rows) == (3, False, 128)


def test_calibration_needs_bits_phase():
    rows = [row for row in top.read_log(CASES / "harness_done.log") if row["phase"] == "CAL"]
    with pytest.raises(RuntimeError):
        top.calibration(rows)


def test_calibrated_bits_from_next_row():
    rows = top.read_log(CASES / "harness_done.log")
    assert top.calibrated_bits(rows, 3) == [0, 1, 1]
    with pytest.raises(RuntimeError):
        top.calibrated_bits(rows, 4)


def test_pair_releases():
    rows = top.read_log(CASES / "harness_done.log")
    pairs = top.pair_releases([510.56e-9, 570.5e-9], rows)
    assert [row["cycle"] for _, row in pairs] == [0, 3]
    with pytest.raises(RuntimeError):
        top.pair_releases([505e-9], rows)
    with pytest.raises(RuntimeError):
        top.pair_releases([525e-9], rows)


# Noise

def test_noise_step():
    assert top.noise_step(0.26e-9) == pytest.approx(50e-12)
    assert top.noise_step(0.08e-9) == pytest.approx(40e-12)
    with pytest.raises(ValueError):
        top.noise_step(0.0)


def test_injected_gain_single_pole():
    # 0.788 is the variance ratio of a time-domain simulation of the held ramps through the pole
    frequency = numpy.logspace(6, 12, 20001)
    tau = 100e-12
    magnitude = 1 / numpy.sqrt(1 + (2 * numpy.pi * frequency * tau) ** 2)
    assert top.injected_gain(frequency, magnitude, 50e-12) == pytest.approx(0.788, rel=0.02)
    assert top.injected_gain(frequency, 3 * magnitude, 50e-12) == pytest.approx(0.788, rel=0.02)
    assert top.injected_gain(frequency, magnitude, 1e-15) == pytest.approx(1.0, abs=1e-4)


def test_injected_gain_flat_band():
    frequency = numpy.linspace(1e6, 2e11, 400001)
    step = 20e-12
    expected = frequency[(frequency >= 50e6) & (frequency <= 100e9)]
    shape = numpy.sinc(expected * step) ** 4 * numpy.sinc(expected * step / 2) ** 4
    assert top.injected_gain(frequency, numpy.ones_like(frequency), step) == pytest.approx(
        numpy.trapezoid(shape, expected) / (expected[-1] - expected[0]), rel=1e-3)


def test_injected_gain_rejects_bad_input():
    frequency = numpy.logspace(6, 12, 101)
    with pytest.raises(ValueError):
        top.injected_gain(frequency, numpy.ones(100), 50e-12)
    with pytest.raises(ValueError):
        top.injected_gain(frequency, numpy.ones(101), 0.0)
    with pytest.raises(ValueError):
        top.injected_gain(frequency, numpy.zeros(101), 50e-12)


def test_ramp_charge_known_triangle():
    found = top.ramp_charge([(0.0, 0.0), (1.0, 2.0), (2.0, 0.0), (5.0, 0.0)])
    expected = [(0.0, 0.0), (0.5, 0.25), (1.0, 1.0), (1.5, 1.75), (2.0, 2.0), (5.0, 2.0)]
    numpy.testing.assert_allclose(numpy.array(found), numpy.array(expected))


def test_ramp_charge_negative_current():
    found = top.ramp_charge([(0.0, -1.0), (2.0, -1.0)])
    numpy.testing.assert_allclose(numpy.array(found), numpy.array([(0.0, 0.0), (1.0, -1.0), (2.0, -2.0)]))


def test_ramp_charge_rejects_bad_points():
    with pytest.raises(ValueError):
        top.ramp_charge([(0.0, 0.0)])
    with pytest.raises(ValueError):
        top.ramp_charge([(0.0, 0.0), (0.0, 1.0)])
    with pytest.raises(ValueError):
        top.ramp_charge([(0.0, 0.0), (1.0, math.nan)])


def test_noise_table(tmp_path):
    run = SimpleNamespace(folder=tmp_path, noise_seed=7)
    psd = 1e-24
    step = 50e-12
    text = top.noise_sources(run, psd, step, top.noise_windows(1e-9))
    assert "filesource" in text and "CNOISEA charge_a out_a" in text
    table = numpy.loadtxt(tmp_path / top.NOISE_TABLE)
    assert table.shape[1] == 3 and numpy.all(numpy.diff(table[:, 0]) > 0)

    # The table holds minus the charge, so its slope is the current drawn from the node, held over half steps
    current = -numpy.diff(table[:, 1]) / numpy.diff(table[:, 0]) * top.NOISE_COUPLING
    inside = current[current != 0]
    assert numpy.std(inside) == pytest.approx(math.sqrt(psd / (2 * step) * 10 / 16), rel=0.1)
    first = top.first_release_cycle()
    assert table[1, 0] == pytest.approx((first + 0.5) * top.PERIOD)
    assert numpy.all(table[:, 1][table[:, 0] < (first + 0.5) * top.PERIOD] == 0)


def test_noise_windows_follow_falling_edges():
    windows = top.noise_windows(2e-9)
    first = top.first_release_cycle()
    assert len(windows) == top.MAX_CYCLES
    assert windows[0] == pytest.approx(((first + 0.5) * top.PERIOD, (first + 0.5) * top.PERIOD + 2e-9))
    assert windows[1][0] - windows[0][0] == pytest.approx(top.PERIOD)


# Settling, power and residual

def test_settle_time_exponential():
    time_axis = numpy.linspace(0, 5e-6, 5001)
    values = 0.3 * (1 - numpy.exp(-time_axis / 200e-9))
    found = top.settle_time(time_axis, values, 3e-6)
    assert found == pytest.approx(200e-9 * math.log(100), rel=0.003)


def test_settle_time_takes_last_excursion():
    time_axis = numpy.linspace(0, 2e-6, 2001)
    values = numpy.full_like(time_axis, 0.5)
    values[100:110] = 0.2
    values[800:810] = 0.51
    assert top.settle_time(time_axis, values, 1.5e-6) == pytest.approx(809.5e-9, abs=1e-12)
    values[800:810] = 0.49
    values[100:110] = 0.8
    assert top.settle_time(time_axis, values, 1.5e-6) == pytest.approx(809.5e-9, abs=1e-12)
    values[800:810] = 0.5
    assert top.settle_time(time_axis, values, 1.5e-6) == pytest.approx((109 + 0.295 / 0.3) * 1e-9, abs=1e-12)


def test_settle_time_rejects_bad_input():
    time_axis = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        top.settle_time(time_axis, numpy.ones(100), 0.5e-6)
    with pytest.raises(ValueError):
        top.settle_time(time_axis, numpy.ones(101), 2e-6)
    with pytest.raises(ValueError):
        top.settle_time(time_axis, numpy.zeros(101), 0.5e-6)
    values = numpy.ones(101)
    values[3] = math.nan
    with pytest.raises(ValueError):
        top.settle_time(time_axis, values, 0.5e-6)


def test_supply_power():
    time_axis = numpy.linspace(0, 100e-9, 1001)
    current = numpy.full_like(time_axis, -2e-6)
    assert top.supply_power(time_axis, current, 1.2, 10e-9, 90e-9) == pytest.approx(2.4e-6)
    spike = current.copy()
    spike[500] = -102e-6
    assert top.supply_power(time_axis, spike, 1.2, 10e-9, 90e-9) == pytest.approx(1.2 * (2e-6 + 100e-6 * 0.1e-9 / 80e-9), rel=1e-3)
    assert top.supply_power(time_axis, -current, 1.2, 10e-9, 90e-9) == pytest.approx(-2.4e-6)
    with pytest.raises(ValueError):
        top.supply_power(time_axis, current, 1.2, 50e-9, 50e-9)


def linear_balance():
    difference = numpy.linspace(-0.05, 0.05, 101)
    return {"curve": (difference, 50e-6 * (difference - 0.002)), "share": {"a": 0.5, "b": -0.5}, "sigma_n": 1e-3}


def test_residual_known_currents():
    # 20 nA drawn from out_a moves the equilibrium by -0.2 mV, 10 nA from out_b by +0.1 mV
    balance = linear_balance()
    residual, memory = top.residual(balance, {0: 20e-9, 1: -10e-9})
    assert residual == pytest.approx(0.2, rel=1e-6)
    assert memory == pytest.approx(0.3, rel=1e-6)
    residual, memory = top.residual(balance, {0: -10e-9, 1: 20e-9})
    assert residual == pytest.approx(0.2, rel=1e-6)
    assert memory == pytest.approx(-0.3, rel=1e-6)


def test_residual_rejects_bad_input():
    balance = linear_balance()
    with pytest.raises(ValueError):
        top.residual(balance, {0: 1e-9})
    with pytest.raises(ValueError):
        top.residual(dict(balance, sigma_n=0.0), {0: 1e-9, 1: 2e-9})


def test_code_change_known_currents():
    # 20 nA from out_a is -0.2 mV; the change to 30 nA moves the flip by -0.1 mV, -0.1 sigma_n
    balance = linear_balance()
    shifts, worst = top.code_change(balance, {0: 20e-9, 1: -10e-9}, {0: 30e-9, 1: -12e-9})
    assert shifts[0] == pytest.approx(-0.1, rel=1e-6)
    assert shifts[1] == pytest.approx(0.02, rel=1e-6)
    assert worst == pytest.approx(-0.1, rel=1e-6)


def test_code_change_worst_in_both_orders():
    balance = linear_balance()
    _, worst = top.code_change(balance, {0: 20e-9, 1: -10e-9}, {0: 21e-9, 1: -40e-9})
    assert worst == pytest.approx(0.3, rel=1e-6)
    _, worst = top.code_change(balance, {0: -10e-9, 1: 20e-9}, {0: -40e-9, 1: 21e-9})
    assert worst == pytest.approx(0.3, rel=1e-6)


def test_code_change_at_a_rail_has_one_change():
    balance = linear_balance()
    shifts, worst = top.code_change(balance, {0: 20e-9, 1: -10e-9}, {1: -14e-9})
    assert set(shifts) == {1} and worst == pytest.approx(0.04, rel=1e-6)


def test_code_change_rejects_bad_input():
    balance = linear_balance()
    with pytest.raises(ValueError):
        top.code_change(balance, {0: 20e-9, 1: -10e-9}, {})
    with pytest.raises(ValueError):
        top.code_change(balance, {1: -10e-9}, {0: 20e-9})
    with pytest.raises(ValueError):
        top.code_change(dict(balance, sigma_n=0.0), {0: 1e-9, 1: 2e-9}, {0: 1e-9})


# Step check

def test_decision_steps_known_grid():
    time_axis = numpy.array([0.0, 1.0, 1.5, 4.0, 4.2, 9.0, 9.1]) * 1e-9
    difference = numpy.array([0.0, 0.001, 0.002, 0.01, 0.5, 0.5, -0.5])
    steps = top.decision_steps(time_axis, difference, [1.2e-9, 8.95e-9], 0.1)
    assert steps == pytest.approx([2.5e-9, 0.05e-9])
    steps = top.decision_steps(time_axis, -difference, [8.95e-9, 1.2e-9], 0.1)
    assert steps == pytest.approx([0.05e-9, 2.5e-9])
    assert top.decision_steps(time_axis, difference * 0, [1.2e-9], 0.1, window=3e-9) == pytest.approx([2.5e-9])


def test_decision_steps_rejects_bad_input():
    time_axis = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        top.decision_steps(time_axis, numpy.zeros(10), [1e-9], 0.1)
    with pytest.raises(ValueError):
        top.decision_steps(time_axis, numpy.zeros(11), [11e-9], 0.1)
    with pytest.raises(ValueError):
        top.decision_steps(time_axis[::-1], numpy.zeros(11), [1e-9], 0.1)
    with pytest.raises(ValueError):
        top.decision_steps(time_axis, numpy.zeros(11), [1e-9], 0.0)


# Averaging window

def test_round_away_vectors():
    for total, code in ((-100, -1), (-48, -1), (-47, 0), (0, 0), (47, 0), (48, 1), (100, 1), (4848, 51)):
        assert top.round_away(total, 96) == code
    with pytest.raises(ValueError):
        top.round_away(10, 0)


def window_rows(codes, held, cal_fail=0):
    # rnd of each row is the bit of the code before it: a 1 wherever the code then rose
    rows = [{"cycle": k, "code": code, "cal_done": 0, "cal_fail": 0, "rnd": 0} for k, code in enumerate(codes)]
    rows.append({"cycle": len(codes), "code": held, "cal_done": 1, "cal_fail": cal_fail, "rnd": 0})
    for k in range(1, len(rows)):
        rows[k]["rnd"] = int(rows[k]["code"] > rows[k - 1]["code"])
    return rows


def test_window_codes_before_cal_done():
    codes = [64, 48, 52] + [50, 51] * 48
    assert top.window_codes(window_rows(codes, 51)) == [50, 51] * 48
    assert top.window_codes(window_rows([49, 50] * 48, 50)) == [49, 50] * 48


def test_window_decisions_take_the_next_rnd():
    codes = [64, 48, 52] + [50, 51] * 48
    window, bits = top.window_decisions(window_rows(codes, 51))
    assert window == [50, 51] * 48
    assert bits == [1, 0] * 48


def test_window_codes_rejects_bad_logs():
    with pytest.raises(RuntimeError):
        top.window_codes(window_rows([50, 51] * 48, 51)[:-1])
    with pytest.raises(RuntimeError):
        top.window_codes(window_rows([255] * 96, 255, cal_fail=1))
    with pytest.raises(RuntimeError):
        top.window_codes(window_rows([50, 51] * 40, 51))
    with pytest.raises(RuntimeError):
        top.window_codes(window_rows([50, 51] * 48, 50))
