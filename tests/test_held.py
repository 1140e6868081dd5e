"""Tests of the held-code bench's own functions"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import held  # noqa: E402


def test_next_pair_from_one_code_follows_the_sign():
    assert held.next_pair({95: -46e-9}) == (94, 95)
    assert held.next_pair({10: 5e-9}) == (10, 11)


def test_next_pair_jumps_along_the_line():
    # Currents fall by 10 nA a code and cross zero at 88.4
    flips = {code: -10e-9 * (code - 88.4) for code in (94, 95)}
    assert held.next_pair(flips) == (88, 89)


def test_next_pair_stays_in_range():
    flips = {code: 10e-9 * (300 - code) for code in (250, 251)}
    assert held.next_pair(flips) == (254, 255)


def test_next_pair_refuses_a_bracketed_flip():
    with pytest.raises(ValueError):
        held.next_pair({88: 3.9e-9, 89: -6.6e-9})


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
