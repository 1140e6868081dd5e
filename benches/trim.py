"""Orcite trim bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import orcite_bench  # noqa: E402
from orcite_bench import FlipRequest, PERIOD, clamp, dc_equivalent, say  # noqa: E402

DECISION_SPAN = 100
LOCAL_SPAN = 10
MEMORY_CODES = (1, -1, 127, 128)
GUESS_FACTORS = (0.8, 1.0, 1.25)
# A preset draws its test current and this many bank units more from the node that must lose
PRESET_UNITS = 64


def span_codes(centre, span):
    """Two codes about span either side of centre, kept inside the trim range."""
    high = min(255, clamp(centre) + span)
    low = max(-255, clamp(centre) - span)
    return high, low


def lsb_between(balance, code_high, current_high, code_low, current_low):
    """Decision LSB in V: the DC equivalents of two flip currents over the codes between them.

    A current drawn from out_a moves the balanced point's unstable equilibrium up,
    so the higher code, which needs less of it, has the lower DC equivalent.
    """
    if code_high <= code_low:
        raise ValueError(f"code {code_high} is not above code {code_low}")
    return (dc_equivalent(balance, current_low) - dc_equivalent(balance, current_high)) / (code_high - code_low)


def current_ratio(flip_current, code, flip, unit):
    """Code shift that a static flip current predicts from the bank's DC current per code, over the shift it made."""
    if code == flip:
        raise ValueError("the static current was taken at the flip code itself")
    return (flip_current / unit) / (flip - code)


def worst_ratio(ratios):
    """The ratio furthest from 1 on a log scale."""
    ratios = list(ratios)
    if not ratios or any(not ratio > 0 for ratio in ratios):
        raise ValueError(f"current ratios {ratios} are not all positive")
    return max(ratios, key=lambda ratio: max(ratio, 1 / ratio))


def decision_lsb(run, balance, static=False):
    """Decision LSB in V from windowed flip currents about DECISION_SPAN codes either side of the predicted flip.

    With static, the static currents of the current check are searched at the same codes in the same
    runs, after the windowed ones of each code. Returns (decision LSB, (code_high, code_low), flip
    currents in the order windowed high, windowed low, then static high, static low).
    """
    unit = balance["unit_current"]
    predicted = balance["predicted_flip"]
    code_high, code_low = span_codes(predicted, DECISION_SPAN)
    requests = [FlipRequest(0, code_high), FlipRequest(0, code_low)]
    if static:
        requests += [FlipRequest(0, code_high, True), FlipRequest(0, code_low, True)]
    guesses, spreads = [], []
    for request in requests:
        nominal = (predicted - request.code) * unit
        guesses.append(nominal)
        spreads.append([nominal * (factor - 1) for factor in GUESS_FACTORS])
    found = orcite_bench.flip_currents(run, requests, guesses, spreads, balance["tau"] * 1e9, "decision", 2 * unit,
                                       PRESET_UNITS * unit)
    decision = lsb_between(balance, code_high, found[0], code_low, found[1])
    if not decision > 0:
        raise RuntimeError(f"the decision LSB is {decision:.4g} V: test currents and codes disagree in sign")
    return decision, (code_high, code_low), found


def lsb_over_noise(balance, decision):
    """The larger of the nominal and the decision LSB, over sigma_n."""
    nominal, sigma = balance["lsb"], balance["sigma_n"]
    if not (nominal > 0 and decision > 0 and sigma > 0):
        raise ValueError(f"nominal LSB {nominal}, decision LSB {decision} and sigma_n {sigma} must be positive")
    return max(nominal, decision) / sigma


def main():
    run = orcite_bench.Run()

    # Measure the balanced point
    say("trim: balanced point")
    balance = orcite_bench.balanced_point(run)
    orcite_bench.print_balance(balance)
    sigma, unit = balance["sigma_n"], balance["unit_current"]
    tau_guess = balance["tau"] * 1e9
    force = PRESET_UNITS * unit

    # Extracted capacitance on out_a against the pair's gate capacitance
    wiring = orcite_bench.node_capacitance(run.netlist.read_text(), "orcite_core", "out_a")
    if wiring is None:
        say("trim: orcite_core holds no capacitors on out_a, so no extracted capacitance is printed")
    else:
        gate = orcite_bench.pair_gate_capacitance(run, balance)
        print(f"out_a_extracted_ff = {wiring * 1e15:.6g}")
        print(f"pair_gate_ff = {gate * 1e15:.6g}")
        print(f"out_a_extracted_over_pair_gate = {wiring / gate:.6g}")

    # Recovery of the enabled bits' sources
    taus = orcite_bench.recovery(run, balance)
    hold = PERIOD / 2
    for k, tau in enumerate(taus):
        print(f"tau_bit{k}_ns = {tau * 1e9:.6g}")
    recovered = max(orcite_bench.recovery_memory(taus, code, hold) for code in (255, 127))
    print(f"recovery_memory_over_noise = {recovered * balance['lsb'] / sigma:.6g}")

    # Flip currents about 100 codes either side of the predicted flip, windowed and static
    predicted = balance["predicted_flip"]
    say(f"trim: decision LSB around predicted code {predicted:.1f}")
    decision, (code_high, code_low), found = decision_lsb(run, balance, static=True)
    code_unit = (found[1] - found[0]) / (code_high - code_low)
    estimate = code_high + found[0] / code_unit

    # Search the flip code after each prior bit
    say(f"trim: flip search from code {estimate:.1f}")
    flips_found = orcite_bench.find_flips(run, estimate, tau_guess, 4 * force)
    if flips_found is None:
        # The flip lies beyond code 255, so 256/255 is the least that the figure can be
        say("trim: no flip inside the trim range")
        print("offset_over_range = 1.00392")
        print(f"trim_cpu_s = {run.cpu_seconds:.3g}")
        return 0
    flips, taus_search, outcomes = flips_found
    widths = [high - low for low, high in (orcite_bench.bracket([(o.test.code, o.bit) for o in outcomes if o.test.prior == prior])
                                           for prior in (1, 0))]
    flip = (flips[0] + flips[1]) / 2
    tau = max(taus_search.values())

    # Flip currents at the local span, at codes 1 and -1 and across the major carry
    say("trim: local LSB and memory")
    local_high, local_low = span_codes(flip, LOCAL_SPAN)
    requests = [FlipRequest(0, local_high), FlipRequest(0, local_low)]
    requests += [FlipRequest(prior, code) for code in MEMORY_CODES for prior in (0, 1)]
    guesses = [(flip - request.code) * code_unit for request in requests]
    spread = [-1.5 * code_unit, 1.5 * code_unit]
    local_found = orcite_bench.flip_currents(run, requests, guesses, [spread] * len(requests), tau, "local",
                                             3.5 * code_unit, force)
    local = lsb_between(balance, local_high, local_found[0], local_low, local_found[1])
    memory = {code: (dc_equivalent(balance, local_found[3 + 2 * index]) - dc_equivalent(balance, local_found[2 + 2 * index]))
              for index, code in enumerate(MEMORY_CODES)}
    carry = lsb_between(balance, 128, local_found[2 + 2 * 3], 127, local_found[2 + 2 * 2]) / decision

    # Report
    ratios = [current_ratio(found[2 + index], code, flip, unit) for index, code in enumerate((code_high, code_low))]
    print(f"decision_lsb_mv = {decision * 1e3:.6g}")
    print(f"decision_over_nominal = {decision / balance['lsb']:.6g}")
    print(f"local_lsb_over_noise = {local / sigma:.6g}")
    print(f"nominal_lsb_over_noise = {balance['lsb_over_noise']:.6g}")
    print(f"lsb_over_noise = {lsb_over_noise(balance, decision):.6g}")
    print(f"current_check = {worst_ratio(ratios):.6g}")
    print(f"flip_after_one = {flips[1]:.6g}")
    print(f"flip_after_zero = {flips[0]:.6g}")
    print(f"offset_over_range = {flip / 255:.6g}")
    print(f"flip_gap_lsb = {flip - predicted:.6g}")
    for code, shift in memory.items():
        print(f"memory_{'minus' if code < 0 else 'at'}_{abs(code)}_over_noise = {shift / sigma:.6g}")
    split = abs(flips[1] - flips[0]) * decision
    print(f"memory_over_noise = {max([split] + [abs(shift) for shift in memory.values()]) / sigma:.6g}")
    print(f"carry_step_lsb = {carry:.6g}")
    print(f"flip_width_codes = {max(widths)}")
    print(f"tau_ns = {tau:.6g}")
    print(f"search_cycles = {2 * len(outcomes)}")
    print(f"trim_cpu_s = {run.cpu_seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
