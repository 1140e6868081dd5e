"""Orcite trim bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import orcite_bench  # noqa: E402
from orcite_bench import say  # noqa: E402


def main():
    run = orcite_bench.Run()

    # Measure the balanced point
    say("trim: balanced point")
    balance = orcite_bench.balanced_point(run)
    orcite_bench.print_balance(balance)

    # Search the flip code after each prior bit
    say(f"trim: flip search from predicted code {balance['predicted_flip']:.1f}")
    found = orcite_bench.find_flips(run, balance["predicted_flip"])
    if found is None:
        # The flip lies beyond code 255, so 256/255 is the least that the figure can be
        say("trim: no flip inside the trim range")
        print("offset_over_range = 1.00392")
        print(f"trim_cpu_s = {run.cpu_seconds:.3g}")
        return 0
    flips, taus, results = found
    flip = (flips[0] + flips[1]) / 2
    split = flips[1] - flips[0]
    print(f"flip_after_one = {flips[1]:.6g}")
    print(f"flip_after_zero = {flips[0]:.6g}")
    print(f"flip_split_lsb = {split:.6g}")
    print(f"memory_over_noise = {abs(split) * balance['lsb_over_noise']:.6g}")
    print(f"offset_over_range = {flip / 255:.6g}")
    print(f"flip_gap_lsb = {flip - balance['predicted_flip']:.6g}")
    print(f"tau_ns = {max(taus.values()):.6g}")
    print(f"search_cycles = {2 * len(results)}")
    print(f"trim_cpu_s = {run.cpu_seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
