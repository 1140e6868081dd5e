"""Orcite held-code bench: resolve time with the code held about the noiseless flip"""

import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import orcite_bench  # noqa: E402
import top  # noqa: E402
from orcite_bench import say  # noqa: E402
from sequences import SEED_STEP, flip_search  # noqa: E402

# Codes held about the noiseless flip: the nearest code and two to each side
HELD_OFFSETS = (-2, -1, 0, 1, 2)
# The tail fit takes the slower half of the held bits, and names the time that one bit in TAIL_BITS
# exceeds: one 100-bit run in 100 then holds a bit that slow
TAIL_SHARE = 0.5
TAIL_BITS = 10000


def offset_name(offset):
    return f"offset_{'m' if offset < 0 else 'p' if offset > 0 else ''}{abs(offset)}"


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


def hold_code(job):
    """Figures of one held code, in a folder of its own."""
    run, balance, noise_size, index, code = job
    held = top.sub_run(run, f"held{index + 1}")
    say(f"held: code {code}")
    return top.held_bits(held, balance, noise_size, code, run.noise_seed + SEED_STEP * (index + 1))


def calibrated_run(job):
    """Figures and CPU seconds of the top bench's calibration with its own noise, in a folder of its own."""
    run, balance, noise_size = job
    calibrated = top.sub_run(run, "calibrated")
    say("held: calibrated run")
    return top.calibrate(calibrated, balance, noise_size)["figures"], calibrated.cpu_seconds


def main():
    run = orcite_bench.Run()

    # Size the noise at the balanced point
    balance, noise_size = top.balanced_noise(run, "held")

    # The calibrated run with the top bench's noise runs beside the flip search and the held codes
    with ProcessPoolExecutor(max_workers=min(len(HELD_OFFSETS) + 1, os.cpu_count() or 1)) as pool:
        calibrating = pool.submit(calibrated_run, (run, balance, noise_size))

        # The noiseless flip between two adjacent held codes, searched from the balanced point's prediction
        start = max(-255, min(255, round(balance["predicted_flip"])))
        flip, flips = flip_search(run, balance, [start], "held")

        # Hold each code about the flip with noise of its own, side by side. A flip within two codes
        # of a rail leaves no balanced codes on one side, so the bench has no figure there.
        nearest = round(flip)
        codes = [nearest + offset for offset in HELD_OFFSETS]
        if not all(-255 <= code <= 255 for code in codes):
            raise RuntimeError(f"the flip at {flip:.2f} lies too close to a rail to hold codes {codes}")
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
