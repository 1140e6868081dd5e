"""Noise sequences bench tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sequences  # noqa: E402


# Held flip code

def test_held_flip_code_between_adjacent_codes():
    flip, pending = sequences.held_flip_code({50: 18e-9, 51: -16e-9, 53: -50e-9})
    assert flip == pytest.approx(50 + 18 / 34) and pending is None
    flip, _ = sequences.held_flip_code({-3: 30e-9, -2: -10e-9})
    assert flip == pytest.approx(-2.25)


def test_held_flip_code_asks_for_the_next_pair():
    assert sequences.held_flip_code({49: 40e-9, 52: -33e-9}) == (None, (49, 50))
    assert sequences.held_flip_code({49: 40e-9, 50: 18e-9, 52: -33e-9}) == (None, (50, 51))
    assert sequences.held_flip_code({52: -33e-9}) == (None, (51, 52))
    assert sequences.held_flip_code({255: 5e-9}) == (None, (254, 255))


def test_held_flip_code_rejects_bad_input():
    with pytest.raises(ValueError):
        sequences.held_flip_code({})
    with pytest.raises(ValueError):
        sequences.held_flip_code({50: -5e-9, 51: 3e-9})


# Flip search steps

UNIT = 6e-9


def test_next_pair_from_one_code_jumps_by_units():
    # 186 nA at code 0 is 31 units of 6 nA
    assert sequences.next_pair({0: 186e-9}, UNIT) == (31, 32)
    assert sequences.next_pair({95: -46e-9}, UNIT) == (87, 88)


def test_next_pair_takes_the_slope_across_the_widest_span():
    # Bit 0 steps by 10 nA and bit 1 by 3 nA, so adjacent codes mislead; codes 0 and 26 give the mean
    def current(code):
        return -6.5e-9 * (code - 30.6) + (1.75e-9 if code % 2 else -1.75e-9)
    flips = {code: current(code) for code in (0, 1, 26)}
    assert sequences.next_pair(flips, UNIT) == (30, 31)


def test_next_pair_beyond_codes_that_all_lie_below_the_flip():
    # Currents that fall slowly across the codes tried put the flip just above the highest of them
    flips = {30: 1e-9, 31: 0.5e-9, 29: 2e-9}
    assert sequences.next_pair(flips, UNIT) == (31, 32)


def test_next_pair_stays_in_range():
    assert sequences.next_pair({250: 60e-9}, UNIT) == (254, 255)


def test_next_pair_refuses_a_bracketed_flip_or_a_bad_unit():
    with pytest.raises(ValueError):
        sequences.next_pair({88: 3.9e-9, 89: -6.6e-9}, UNIT)
    with pytest.raises(ValueError):
        sequences.next_pair({88: 3.9e-9}, 0.0)


# Probit fit

def probit_decisions(flip, spread, codes, count):
    from statistics import NormalDist
    pairs = []
    for code in codes:
        ones = round(count * NormalDist().cdf((flip - code) / spread))
        pairs += [(code, 1)] * ones + [(code, 0)] * (count - ones)
    return pairs


def test_probit_flip_known_curve():
    pairs = probit_decisions(50.5, 2.0, range(46, 56), 1000)
    flip, spread, error = sequences.probit_flip([c for c, _ in pairs], [b for _, b in pairs])
    assert flip == pytest.approx(50.5, abs=0.01)
    assert spread == pytest.approx(2.0, rel=0.01)
    assert 0 < error < 0.1


def test_probit_flip_in_both_orders():
    pairs = probit_decisions(-12.3, 3.0, range(-20, -4), 200)
    forward = sequences.probit_flip([c for c, _ in pairs], [b for _, b in pairs])
    backward = sequences.probit_flip([c for c, _ in pairs[::-1]], [b for _, b in pairs[::-1]])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(-12.3, abs=0.05)


def test_probit_flip_rejects_bad_input():
    with pytest.raises(ValueError):
        sequences.probit_flip([50, 51, 52, 53], [1, 1, 1, 1])
    with pytest.raises(ValueError):
        sequences.probit_flip([50, 51, 52, 53], [1, 2, 0, 0])
    with pytest.raises(ValueError):
        sequences.probit_flip([50, 51, 52], [1, 0, 0, 1])
    rising = probit_decisions(50.5, 2.0, range(46, 56), 100)
    with pytest.raises(ValueError):
        sequences.probit_flip([c for c, _ in rising], [1 - b for _, b in rising])


# Window offsets

def test_window_offsets_known_values():
    mean, worst = sequences.window_offsets([50.0, 51.2], [50.5, 50.5], 0.2)
    assert mean == pytest.approx(0.02)
    assert worst == pytest.approx(0.14)


def test_window_offsets_worst_in_both_orders():
    for means, flips in (([49.0, 51.2], [50.5, 50.5]), ([51.2, 49.0], [50.5, 50.5])):
        mean, worst = sequences.window_offsets(means, flips, 0.2)
        assert worst == pytest.approx(-0.3)
        assert mean == pytest.approx(-0.08)


def test_window_offsets_rejects_bad_input():
    with pytest.raises(ValueError):
        sequences.window_offsets([50.0], [50.5, 50.5], 0.2)
    with pytest.raises(ValueError):
        sequences.window_offsets([], [], 0.2)
    with pytest.raises(ValueError):
        sequences.window_offsets([50.0], [50.5], 0.0)
