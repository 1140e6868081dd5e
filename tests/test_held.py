"""Tests of the held-code bench's own functions"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import held  # noqa: E402


UNIT = 6e-9


def test_next_pair_from_one_code_jumps_by_units():
    # 186 nA at code 0 is 31 units of 6 nA
    assert held.next_pair({0: 186e-9}, UNIT) == (31, 32)
    assert held.next_pair({95: -46e-9}, UNIT) == (87, 88)


def test_next_pair_takes_the_slope_across_the_widest_span():
    # Bit 0 steps by 10 nA and bit 1 by 3 nA, so adjacent codes mislead; codes 0 and 26 give the mean
    def current(code):
        return -6.5e-9 * (code - 30.6) + (1.75e-9 if code % 2 else -1.75e-9)
    flips = {code: current(code) for code in (0, 1, 26)}
    assert held.next_pair(flips, UNIT) == (30, 31)


def test_next_pair_beyond_codes_that_all_lie_below_the_flip():
    # Currents that fall slowly across the codes tried put the flip just above the highest of them
    flips = {30: 1e-9, 31: 0.5e-9, 29: 2e-9}
    assert held.next_pair(flips, UNIT) == (31, 32)


def test_next_pair_stays_in_range():
    assert held.next_pair({250: 60e-9}, UNIT) == (254, 255)


def test_next_pair_refuses_a_bracketed_flip_or_a_bad_unit():
    with pytest.raises(ValueError):
        held.next_pair({88: 3.9e-9, 89: -6.6e-9}, UNIT)
    with pytest.raises(ValueError):
        held.next_pair({88: 3.9e-9}, 0.0)


def test_offset_names():
    assert [held.offset_name(k) for k in (-2, -1, 0, 1, 2)] == ["offset_m2", "offset_m1", "offset_0", "offset_p1",
                                                                 "offset_p2"]


def test_tail_fit_recovers_an_exponential():
    # Quantiles of t = 2 + 0.4 Exp(1): the upper half exceeds its median by 0.4 ns on average
    count = 2000
    times = [2 + 0.4 * -math.log(1 - (k + 0.5) / count) for k in range(count)]
    threshold, tau, above = held.tail_fit(times)
    assert abs(threshold - (2 + 0.4 * math.log(2))) < 0.01
    assert abs(tau - 0.4) < 0.01
    assert above == pytest.approx(count / 2, abs=2)
    # One bit in 1e4 exceeds 2 + 0.4 ln(1e4)
    assert held.tail_time((threshold, tau, above), count) == pytest.approx(2 + 0.4 * math.log(1e4), abs=0.02)


def test_tail_fit_rejects_too_few_times():
    with pytest.raises(ValueError):
        held.tail_fit([1.0] * 10)
    with pytest.raises(ValueError):
        held.tail_fit([1.0] * 100)
