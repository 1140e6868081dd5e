"""Orcite held-code bench: resolve time with the code held about the noiseless flip"""

import copy
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import orcite_bench  # noqa: E402
import top  # noqa: E402
from orcite_bench import say  # noqa: E402
from sequences import SEED_STEP, held_flip_code  # noqa: E402

# Codes held about the noiseless flip: the nearest code and two to each side
HELD_OFFSETS = (-2, -1, 0, 1, 2)
# Held-code pairs that the flip search may try before it gives up
SEARCH_STEPS = 8
# The tail fit takes the slower half of the held bits, and names the time that one bit in TAIL_BITS
# exceeds: one 100-bit run in 100 then holds a bit that slow
TAIL_SHARE = 0.5
TAIL_BITS = 10000


def offset_name(offset):
    return f"offset_{'m' if offset < 0 else 'p' if offset > 0 else ''}{abs(offset)}"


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


def tail_fit(times, share=TAIL_SHARE):
    """(threshold, time constant, count) of the exponential tail of resolve times.

    A bit that leaves the balance with a small difference takes t0 + tau ln(swing / difference), so the
    times above a threshold exceed it by an exponential of mean tau. The threshold is the time that the
    slowest share of the bits exceed, and tau is the mean excess over it, the maximum-likelihood estimate.
    """
    ordered = sorted(float(t) for t in times)
    if len(ordered) < 20 or not 0 < share < 1:
        raise ValueError(f"a tail fit needs at least 20 times and a share in (0, 1), not {len(ordered)} and {share}")
    threshold = ordered[int(len(ordered) * (1 - share))]
    excess = [t - threshold for t in ordered if t > threshold]
    if len(excess) < 10:
        raise ValueError(f"only {len(excess)} times above the threshold of {threshold:.3g}")
    return threshold, sum(excess) / len(excess), len(excess)


def tail_time(fit, total, bits=TAIL_BITS):
    """Time that one bit in bits exceeds, from a tail fit of total bits."""
    threshold, tau, count = fit
    if not tau > 0 or not 0 < count <= total:
        raise ValueError(f"tail time constant {tau} of {count} bits in {total}")
    return threshold + tau * math.log(count * bits / total)


def flip_code(run, balance, start):
    """Noiseless flip code between two adjacent held codes, searched from code start, and the flip currents."""
    flips = {}
    pending = [start]
    for _ in range(SEARCH_STEPS):
        for code in pending:
            if code not in flips:
                say(f"held: flip at held code {code}")
                currents = top.residual_currents(run, balance, code)
                flips[code] = (currents[0] + currents[1]) / 2
        found, _ = held_flip_code(flips)
        if found is not None:
            return found, flips
        pending = next_pair(flips, balance["unit_current"])
    raise RuntimeError(f"no two adjacent held codes bracket the flip: {flips}")


def hold_code(job):
    """Figures of one held code, in a folder of its own."""
    run, balance, noise_size, index, code = job
    held = copy.copy(run)
    held.folder = run.folder / f"held{index + 1}"
    held.folder.mkdir(exist_ok=True)
    held.cpu_seconds = 0.0
    say(f"held: code {code}")
    return top.held_bits(held, balance, noise_size, code, run.noise_seed + SEED_STEP * (index + 1))


def calibrated_run(job):
    """Figures and CPU seconds of the top bench's calibration with its own noise, in a folder of its own."""
    run, balance, noise_size = job
    calibrated = copy.copy(run)
    calibrated.folder = run.folder / "calibrated"
    calibrated.folder.mkdir(exist_ok=True)
    calibrated.cpu_seconds = 0.0
    say("held: calibrated run")
    return top.calibrate(calibrated, balance, noise_size)["figures"], calibrated.cpu_seconds


def main():
    run = orcite_bench.Run()

    # Size the noise at the balanced point
    say("held: balanced point")
    balance = orcite_bench.balanced_point(run)
    noise_size = top.noise_setup(run, balance)
    print(f"sigma_n_mv = {balance['sigma_n'] * 1e3:.6g}")
    print(f"lsb_over_noise = {balance['lsb_over_noise']:.6g}")
    print(f"tau_bp_ns = {balance['tau'] * 1e9:.6g}")

    # The calibrated run with the top bench's noise runs beside the flip search and the held codes
    with ProcessPoolExecutor(max_workers=min(len(HELD_OFFSETS) + 1, os.cpu_count() or 1)) as pool:
        calibrating = pool.submit(calibrated_run, (run, balance, noise_size))

        # The noiseless flip between two adjacent held codes, searched from the balanced point's prediction
        start = max(-255, min(255, round(balance["predicted_flip"])))
        flip, flips = flip_code(run, balance, start)

        # Hold each code about the flip with noise of its own, side by side
        nearest = round(flip)
        codes = [max(-255, min(255, nearest + offset)) for offset in HELD_OFFSETS]
        jobs = [(run, balance, noise_size, index, code) for index, code in enumerate(codes)]
        outcomes = list(pool.map(hold_code, jobs))
        calibrated, calibrated_cpu = calibrating.result()
    run.cpu_seconds += calibrated_cpu

    for name in ("final_code", "ones_fraction", "resolve_ns", "slow_bits"):
        value = calibrated[name]
        print(f"calibrated_{name} = {value if isinstance(value, int) else f'{value:.6g}'}")
    for code in sorted(flips):
        print(f"held_flip_current_{'minus' if code < 0 else 'code'}{abs(code)}_na = {flips[code] * 1e9:.6g}")
    print(f"held_flip_code = {flip:.6g}")
    print(f"calibrated_offset_sigma = {(calibrated['final_code'] - flip) * balance['lsb_over_noise']:.6g}")

    for offset, code, figures in zip(HELD_OFFSETS, codes, outcomes):
        run.cpu_seconds += figures["transient_cpu_s"]
        name = offset_name(offset)
        print(f"{name}_code = {code}")
        print(f"{name}_offset_sigma = {(code - flip) * balance['lsb_over_noise']:.6g}")
        for figure in ("ones_fraction", "resolve_ns", "slowest_bit", "slow_bits", "late_bits", "bit_mismatches",
                       "decision_step_tau"):
            value = figures[figure]
            print(f"{name}_{figure} = {value if isinstance(value, int) else f'{value:.6g}'}")
    # The tail of all held bits together, against the balanced point's time constant
    times = [t for figures in outcomes for t in figures["times_ns"]]
    fit = tail_fit(times)
    print(f"tail_threshold_ns = {fit[0]:.6g}")
    print(f"tail_tau_ns = {fit[1]:.6g}")
    print(f"tail_tau_error_ns = {fit[1] / math.sqrt(fit[2]):.6g}")
    print(f"tail_over_tau_bp = {fit[1] / (balance['tau'] * 1e9):.6g}")
    print(f"resolve_one_in_1e3_ns = {tail_time(fit, len(times), 1000):.6g}")
    print(f"resolve_tail_ns = {tail_time(fit, len(times)):.6g}")
    print(f"held_bits = {len(times)}")
    print(f"late_bits = {sum(figures['late_bits'] for figures in outcomes)}")
    print(f"slowest_ns = {max(figures['resolve_ns'] for figures in outcomes):.6g}")
    print(f"held_cpu_s = {run.cpu_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
