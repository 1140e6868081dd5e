"""Tests of the held-code bench's own functions"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import held  # noqa: E402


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
