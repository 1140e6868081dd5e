"""Orcite top bench"""

import sys
from pathlib import Path

import statistics as stats

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import orcite_bench  # noqa: E402
from orcite_bench import PERIOD, ROOT, say, trim_ports  # noqa: E402

RESET_NS = 500
RAMP_NS = 100
NOISE_STEP = 20e-12
NOISE_WINDOW_LEAST = 1e-9
NOISE_WINDOW_MOST = 8e-9
MAX_CYCLES = 170 + 100 + 34 + 4
SLOW_NS = 4.0


def read_log(path):
    """Harness log rows as dicts; a missing, empty or garbled log raises."""
    if not path.is_file():
        raise RuntimeError(f"the harness wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:4] != ["cycle", "time_ps", "rnd", "code"]:
        raise RuntimeError(f"{path.name} has no header")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise RuntimeError(f"{path.name}: garbled line '{line}'")
        row = dict(zip(names, words))
        for name in names[:-1]:
            row[name] = float(row[name]) if name == "time_ps" else int(row[name])
        rows.append(row)
    if not rows:
        raise RuntimeError(f"{path.name} holds no cycle")
    return rows


def imbalance_from_fraction(fraction, count):
    """Imbalance in noise sigmas that gives this ones fraction, with the fraction kept half a bit from 0 and 1."""
    if not 0 <= fraction <= 1 or count < 1:
        raise ValueError(f"ones fraction {fraction} of {count} bits")
    limit = 0.5 / count
    return abs(stats.NormalDist().inv_cdf(min(max(fraction, limit), 1 - limit)))


def noise_sources(run, balance):
    """Seeded noise currents at both core nodes, as linear ramps between 20 ps samples, one window after each release."""
    first = RESET_NS * 1e-9 // PERIOD
    # Cover at least ten time constants after each release, which sits near the falling clock edge
    length = noise_window(balance)
    windows = [((cycle + 0.5) * PERIOD, (cycle + 0.5) * PERIOD + length)
               for cycle in range(int(first), int(first) + MAX_CYCLES + 2)]
    waves = orcite_bench.noise_ramps(run.noise_seed, balance["current_psd"], NOISE_STEP, windows)
    lines = []
    for name, wave in zip(("a", "b"), waves):
        # Carry the current in nA on a voltage node, so the staircase keeps its breakpoints
        scaled = [(t, value * 1e9) for t, value in wave]
        lines.append(measure.pwl_source_text(f"NOISE{name.upper()}", f"noise_{name}", "0", scaled).replace("INOISE", "VNOISE", 1))
        lines.append(f"BNOISE{name.upper()} out_{name} 0 I = v(noise_on) / {run.vdd:.6g} * v(noise_{name}) * 1e-9")
    return "\n".join(lines)


def noise_window(balance):
    return min(NOISE_WINDOW_MOST, max(NOISE_WINDOW_LEAST, 10 * balance["tau"] + 1e-9))


def deck(run, balance):
    harness = ROOT / "build" / "rtl" / "orcite_top_harness.vvp"
    if not harness.is_file():
        raise RuntimeError(f"{harness} is missing: run make first")
    link = run.folder / "harness.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(harness)
    vdd = run.vdd
    digital = " ".join(f"t{bank}{k}_d" for bank in "ab" for k in reversed(range(8)))
    analog = " ".join(f"t{bank}{k}_o" for bank in "ab" for k in reversed(range(8)))
    stop = (RESET_NS * 1e-9 // PERIOD + MAX_CYCLES + 2) * PERIOD
    return "\n".join([
        f"VSUP vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
        f"VCLK clk_s 0 PULSE(0 {{vdd}} 0 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "RCLK clk_s clk 1k",
        f"VRST rst_s 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})",
        "RRST rst_s rst_n 1k",
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        "CBIT bit 0 2f",

        # Logic through d_cosim
        '.model harness d_cosim simulation="ivlng" sim_args=["harness.vvp"]',
        f".model to_digital adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=10p fall_delay=10p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=50p t_fall=50p",
        "ADIGITAL [clk rst_n bit] [clk_d rst_d bit_d] to_digital",
        f"ACAL [clk_d rst_d bit_d] [{digital} noise_d finished_d] harness",
        f"AANALOG [{digital} noise_d finished_d] [{analog} noise_on finished] to_analog",
        *[f"RT{bank}{k} t{bank}{k}_o t{bank}{k} 2k" for bank in "ab" for k in range(8)],

        # Injected noise
        noise_sources(run, balance),

        ".control",
        "set num_threads=1",
        "save v(out_a) v(out_b) v(x1.foot) v(x1.vbias) i(VSUP) v(noise_on) v(finished)",
        f"stop when v(finished) > {vdd / 2:.6g}",
        f"tran 100p {stop:.6g}",
        "write top.raw",
        ".endc",
    ])


def main():
    run = orcite_bench.Run()

    # Size the noise at the balanced point
    say("top: balanced point")
    balance = orcite_bench.balanced_point(run)
    print(f"sigma_n_mv = {balance['sigma_n'] * 1e3:.6g}")
    print(f"lsb_over_noise = {balance['lsb_over_noise']:.6g}")
    print(f"tau_bp_ns = {balance['tau'] * 1e9:.6g}")
    print(f"noise_window_ns = {noise_window(balance) * 1e9:.6g}")

    # Run calibration, bits and the closing sweep
    say("top: transient with the calibration logic")
    run.simulate("top", deck(run, balance))
    data = measure.read_raw(run.folder / "top.raw")
    rows = read_log(run.folder / "harness.log")
    time_axis = data["time"]
    releases = orcite_bench.rising_edges(time_axis, data["v(x1.foot)"], run.vdd / 2)
    releases = [t for t in releases if t > RESET_NS * 1e-9]

    # Pair each release with the falling edge before it
    edges = numpy.array([row["time_ps"] * 1e-12 for row in rows])
    cycles = []
    for release in releases:
        index = int(numpy.searchsorted(edges, release)) - 1
        if index < 0 or release - edges[index] > PERIOD / 2:
            raise RuntimeError(f"release at {release * 1e9:.3f} ns has no falling edge before it")
        cycles.append((release, rows[index]))
    times, bits = measure.resolve_times(time_axis, data["v(out_a)"], data["v(out_b)"], [t for t, _ in cycles], run.vdd)

    # Calibration
    calibrating = [row for _, row in cycles if row["phase"] == "CAL"]
    held = [row for _, row in cycles if row["phase"] == "BITS"]
    if not held:
        raise RuntimeError("the run never reached the bits phase")
    done = held[0]["cal_done"] == 1
    codes = [row["code"] for row in calibrating + held]
    changes = [k for k in range(1, len(codes)) if codes[k] != codes[k - 1]]
    last_change = (calibrating + held)[changes[-1]]["cycle"] if changes else 0
    cal_cycles = last_change if done else max(len(calibrating), last_change)
    final_code = held[-1]["code"]
    say(f"top: cal_done {int(done)}, code {final_code}, last change at cycle {last_change}")

    # Bits after calibration, from rnd one cycle later
    by_cycle = {row["cycle"]: row for row in rows}
    held_index = [k for k, (_, row) in enumerate(cycles) if row["phase"] == "BITS"]
    random_bits = [by_cycle[cycles[k][1]["cycle"] + 1]["rnd"] for k in held_index if cycles[k][1]["cycle"] + 1 in by_cycle]
    if len(random_bits) < 100:
        raise RuntimeError(f"only {len(random_bits)} calibrated bits reached rnd")
    random_bits = random_bits[:100]
    analog_bits = [int(bits[k]) for k in held_index[:100]]
    mismatched = sum(a != b for a, b in zip(random_bits, analog_bits))
    try:
        statistics = measure.bit_statistics(random_bits)
    except ValueError as error:
        # A stuck or one-change sequence has no correlation: print the ones fraction alone
        say(f"top: bit statistics: {error}")
        statistics = {"ones_fraction": sum(random_bits) / len(random_bits)}
    held_times = [float(times[k]) for k in held_index[:100]]

    # Flip codes from the closing sweep, after a 1 going up and after a 0 going down
    sweep = [(row["code"], int(bits[k]), float(times[k])) for k, (_, row) in enumerate(cycles) if row["phase"] == "SWEEP"]
    middle = len(sweep) // 2
    flips = {}
    for prior, part in ((1, sweep[1:middle]), (0, sweep[middle + 1:])):
        chosen = sorted(part)
        try:
            low, high = measure.flip_code([c for c, _, _ in chosen], [b for _, b, _ in chosen])
        except ValueError as error:
            say(f"top: no flip in the sweep after a {prior}: {error}")
            flips[prior] = None
            continue
        resolve = {c: t for c, _, t in chosen}
        flip = (low + high) / 2
        for _ in range(4):
            tau = measure.fit_tau([c for c, _, _ in chosen], [t for _, _, t in chosen], flip)
            flip = measure.interpolated_flip(low, resolve[low], high, resolve[high], tau)
        flips[prior] = flip
    if None in flips.values():
        # The flip lies outside the sweep, so the miss is at least the sweep's half width
        residual = 8 * balance["lsb_over_noise"]
    else:
        residual = max(abs(final_code - flip) for flip in flips.values()) * balance["lsb_over_noise"]

    # Power over the calibrated bits
    start, end = cycles[held_index[0]][0], cycles[held_index[-1]][0]
    window = (time_axis >= start) & (time_axis <= end)
    current = -numpy.trapezoid(data["i(vsup)"][window], time_axis[window]) / (end - start)
    power_uw = current * run.vdd * 1e6

    # Bias settling from the supply ramp
    vbias = data["v(x1.vbias)"]
    target = numpy.interp(start, time_axis, vbias)
    outside = numpy.nonzero(numpy.abs(vbias[time_axis <= start] - target) > 0.01 * target)[0]
    settle_ns = time_axis[outside[-1]] * 1e9 if len(outside) else 0.0

    print(f"ones_fraction = {statistics['ones_fraction']:.6g}")
    print(f"resolve_ns = {max(held_times):.6g}")
    print(f"slow_bits = {sum(t > SLOW_NS for t in held_times)}")
    print(f"cal_cycles = {cal_cycles}")
    print(f"cal_done = {int(done)}")
    print(f"cal_fail = {held[0]['cal_fail']}")
    print(f"final_code = {final_code}")
    for prior in (1, 0):
        if flips[prior] is not None:
            print(f"flip_after_{'one' if prior else 'zero'} = {flips[prior]:.6g}")
    print(f"residual_sigma = {residual:.6g}")
    print(f"imbalance_sigma = {imbalance_from_fraction(statistics['ones_fraction'], len(random_bits)):.6g}")
    print(f"power_uw = {power_uw:.6g}")
    for name in ("lag1_correlation", "conditional_entropy", "repeat_probability"):
        if name in statistics:
            print(f"{name} = {statistics[name]:.6g}")
    print(f"bit_mismatches = {mismatched}")
    print(f"vbias_settle_ns = {settle_ns:.6g}")
    print(f"top_cpu_s = {run.cpu_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
