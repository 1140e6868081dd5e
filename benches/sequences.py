"""Orcite noise sequences bench"""

import math
import os
import statistics as stats
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import orcite_bench  # noqa: E402
import top  # noqa: E402
from orcite_bench import say  # noqa: E402

SEQUENCE_COUNT = 8
# Noise seeds step by a prime from the top bench's own, which is the first sequence
SEED_STEP = 7919
# Steps that the flip search may take before it gives up
SEARCH_STEPS = 8


def held_flip_code(flips):
    """Noiseless flip code between two adjacent held codes, from their flip test currents.

    flips maps a code to its flip current in A, the mean after a 0 and after a 1. The flip lies between
    the adjacent codes whose currents change sign, interpolated linearly; where no such pair is in flips,
    returns None and the pair to search next.
    """
    if not flips:
        raise ValueError("no flip currents")
    codes = sorted(flips)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and flips[low] >= 0 > flips[high]:
            return low + flips[low] / (flips[low] - flips[high]), None
    # The flip lies above the codes whose current is positive and below those whose current is negative
    above = [code for code in codes if flips[code] >= 0]
    below = [code for code in codes if flips[code] < 0]
    low = max(above) if above else min(below) - 1
    if below and min(below) <= low:
        raise ValueError(f"flip currents {flips} do not fall with the code")
    low = max(-255, min(low, 254))
    return None, (low, low + 1)


def next_pair(flips, unit):
    """Adjacent codes to search next for the flip, from the flip currents in A found so far at held codes.

    The flip current falls by about one bank unit (unit, in A) a code, but bit 0's step and the carries
    differ from it, so the slope is taken across the widest span of codes known, or one unit a code
    while that span is a single code. The pair lies about the flip that this slope predicts from the
    code with the smallest current; where both of its codes are known, the pair that held_flip_code names.
    """
    found, pair = held_flip_code(flips)
    if found is not None:
        raise ValueError(f"the flip is already bracketed at {found:.3f}")
    if not unit > 0:
        raise ValueError(f"unit current {unit} is not positive")
    low, high = min(flips), max(flips)
    slope = (flips[high] - flips[low]) / (high - low) if high - low >= 2 else -unit
    if not slope < 0:
        return pair
    nearest = min(flips, key=lambda code: abs(flips[code]))
    estimate = nearest - flips[nearest] / slope
    first = max(-255, min(math.floor(estimate), 254))
    if first in flips and first + 1 in flips:
        return pair
    return first, first + 1


def flip_search(run, balance, starts, label):
    """Noiseless flip code between two adjacent held codes, searched from the codes starts, and the flip currents.

    Each code's flip current is the mean of the flip test currents after a 0 and after a 1; the codes
    tried next follow next_pair. Raises where SEARCH_STEPS steps bracket no flip.
    """
    flips = {}
    pending = list(starts)
    for _ in range(SEARCH_STEPS):
        for code in pending:
            if code not in flips:
                say(f"{label}: flip at held code {code}")
                currents = top.residual_currents(run, balance, code)
                flips[code] = (currents[0] + currents[1]) / 2
        found, _ = held_flip_code(flips)
        if found is not None:
            return found, flips
        pending = next_pair(flips, balance["unit_current"])
    raise RuntimeError(f"no two adjacent held codes bracket the flip: {flips}")


def probit_flip(codes, bits, iterations=50):
    """(flip code, spread, standard error of the flip) from decisions at codes, with P(1) = Phi((flip - code) / spread).

    A maximum-likelihood probit fit, by Newton's method on P(1) = Phi(a + b (code - centre)). Raises where
    the bits do not change with the code, so that no flip can be located.
    """
    codes = numpy.asarray(codes, dtype=float)
    bits = numpy.asarray(bits, dtype=float)
    if codes.ndim != 1 or codes.shape != bits.shape or codes.size < 4:
        raise ValueError("the fit needs matching vectors of at least four decisions")
    if not numpy.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    centre = float(codes.mean())
    x = codes - centre
    if not (bits.any() and (1 - bits).any()) or not x.any():
        raise ValueError("the decisions do not change with the code, so no flip can be located")
    density = lambda z: numpy.exp(-z * z / 2) / math.sqrt(2 * math.pi)  # noqa: E731
    cumulative = lambda z: 0.5 * (1 + numpy.vectorize(math.erf)(z / math.sqrt(2)))  # noqa: E731
    a, b = 0.0, -0.1
    for _ in range(iterations):
        z = a + b * x
        p = numpy.clip(cumulative(z), 1e-12, 1 - 1e-12)
        weight = density(z)
        score = weight * (bits - p) / (p * (1 - p))
        gradient = numpy.array([score.sum(), (score * x).sum()])
        information = weight ** 2 / (p * (1 - p))
        hessian = numpy.array([[information.sum(), (information * x).sum()],
                               [(information * x).sum(), (information * x * x).sum()]])
        step = numpy.linalg.solve(hessian, gradient)
        a, b = a + step[0], b + step[1]
        if numpy.abs(step).max() < 1e-10:
            break
    else:
        raise ValueError("the probit fit did not converge")
    if not b < 0:
        raise ValueError(f"the ones fraction does not fall as the code rises (slope {b:.3g})")
    covariance = numpy.linalg.inv(hessian)
    flip = centre - a / b
    # Delta method for flip = centre - a / b
    gradient = numpy.array([-1 / b, a / b ** 2])
    error = math.sqrt(float(gradient @ covariance @ gradient))
    return flip, -1 / b, error


def window_offsets(window_means, flips, lsb_over_noise):
    """(mean, worst) offset of the window averages from the held codes' flips, in noise sigmas.

    Each offset is signed, window less flip; the worst is the largest in magnitude, with its sign.
    """
    if len(window_means) != len(flips) or not window_means:
        raise ValueError(f"{len(window_means)} window averages against {len(flips)} flip codes")
    if not lsb_over_noise > 0:
        raise ValueError(f"LSB over noise {lsb_over_noise} is not positive")
    offsets = [(mean - flip) * lsb_over_noise for mean, flip in zip(window_means, flips)]
    return stats.fmean(offsets), max(offsets, key=abs)


def calibrate_sequence(job):
    """(figures, window codes, window bits, CPU seconds) of the calibration with noise sequence index."""
    run, balance, noise_size, index = job
    sequence = top.sub_run(run, f"sequence{index + 1}")
    say(f"sequences: sequence {index + 1} of {SEQUENCE_COUNT}")
    result = top.calibrate(sequence, balance, noise_size, run.noise_seed + SEED_STEP * index)
    codes, bits = top.window_decisions(result["rows"])
    return result["figures"], codes, bits, sequence.cpu_seconds


def main():
    run = orcite_bench.Run()

    # Size the noise at the balanced point
    balance, noise_size = top.balanced_noise(run, "sequences")
    print(f"unit_current_na = {balance['unit_current'] * 1e9:.6g}")

    # Calibrate once for every noise sequence, side by side, each in a folder of its own
    jobs = [(run, balance, noise_size, index) for index in range(SEQUENCE_COUNT)]
    with ProcessPoolExecutor(max_workers=min(SEQUENCE_COUNT, os.cpu_count() or 1)) as pool:
        outcomes = list(pool.map(calibrate_sequence, jobs))
    results, decisions = [], []
    for figures, codes, bits, cpu_seconds in outcomes:
        run.cpu_seconds += cpu_seconds
        results.append((figures, stats.fmean(codes)))
        decisions += list(zip(codes, bits))

    # Find the noiseless flip between two adjacent held codes, starting from the codes that the sequences hold
    flip_code, flips = flip_search(run, balance, sorted({figures["final_code"] for figures, _ in results}), "sequences")

    # Print each sequence, then the windows against the held flip
    for code in sorted(flips):
        print(f"held_flip_current_{'minus' if code < 0 else 'code'}{abs(code)}_na = {flips[code] * 1e9:.6g}")
    print(f"held_flip_code = {flip_code:.6g}")
    for index, (figures, window_mean) in enumerate(results, start=1):
        print(f"sequence{index}_final_code = {figures['final_code']}")
        print(f"sequence{index}_cal_cycles = {figures['cal_cycles']}")
        print(f"sequence{index}_ones_fraction = {figures['ones_fraction']:.6g}")
        print(f"sequence{index}_window_mean_code = {window_mean:.6g}")
        print(f"sequence{index}_window_offset_sigma = {(window_mean - flip_code) * balance['lsb_over_noise']:.6g}")
    means = [mean for _, mean in results]
    mean, worst = window_offsets(means, [flip_code] * len(means), balance["lsb_over_noise"])
    fractions = [figures["ones_fraction"] for figures, _ in results]

    # Locate the flip that the window's own decisions see, pooled over the sequences
    flip, spread, error = probit_flip([code for code, _ in decisions], [bit for _, bit in decisions])
    print(f"window_flip_code = {flip:.6g}")
    print(f"window_flip_error_codes = {error:.6g}")
    print(f"window_decision_spread_codes = {spread:.6g}")
    print(f"window_decision_offset_sigma = {(flip - flip_code) * balance['lsb_over_noise']:.6g}")
    print(f"sequences = {SEQUENCE_COUNT}")
    print(f"window_offset_sigma = {mean:.6g}")
    print(f"window_offset_worst_sigma = {worst:.6g}")
    print(f"ones_fraction_lowest = {min(fractions):.6g}")
    print(f"ones_fraction_highest = {max(fractions):.6g}")
    print(f"sequences_cpu_s = {run.cpu_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
