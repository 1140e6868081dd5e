"""Orcite top bench"""

import copy
import math
import sys
from pathlib import Path

import statistics as stats

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import orcite_bench  # noqa: E402
from orcite_bench import (GRID_LEAD, GRID_LENGTH_TAUS, GRID_TAUS, NOISE_BAND, PERIOD, ROOT, FlipRequest,  # noqa: E402
                          dc_equivalent, say, step_grid, trim_ports)
from trim import PRESET_UNITS  # noqa: E402

RAMP_NS = 100
# The datasheet's minimum time with rst_n low after VDD has reached its final value
RESET_LOW_NS = 400
RELEASE_NS = RAMP_NS + RESET_LOW_NS
# The clock starts this many cycles before the release, so the reset time costs no cycles
CLOCK_LEAD_CYCLES = 2
CAL_LIMIT = 170
BIT_COUNT = 100
WINDOW_LENGTH = 96
MAX_CYCLES = CAL_LIMIT + BIT_COUNT + 2
SLOW_NS = 4.0
# The specification's resolve limit at ss_cold, to count the bits beyond it
RESOLVE_LIMIT_NS = 8.0
SETTLE_FRACTION = 0.01

# Noise samples at most 50 ps apart and at least two per time constant of the balanced point
NOISE_STEP_MOST = 50e-12
NOISE_STEPS_PER_TAU = 2
# Bench coupling of the noise charge, a ten-thousandth of a core node
NOISE_COUPLING = 1e-18
NOISE_TABLE = "noise.txt"
# A run fails if a longer step, in the same time constants, passed over a decision whose node
# difference was still below a tenth of the supply
DAMPING_STEP_TAUS = 1.5
OPEN_LEVEL = 0.1

# The largest time step, apart from the print step: the solver takes its own fine steps
# through every clock edge and release, and the rest of a cycle is quiet
MAX_STEP = 5e-9
PRINT_STEP = 100e-12
# Newton and truncation tolerance of the transient, looser than the configuration's 1e-4
RELATIVE_TOLERANCE = 1e-3

# Residual search around zero test current, in bank units. A bracket of up to 4.5 units is
# interpolated from the resolve times to within a few thousandths of sigma_n, so one run
# of four decisions usually settles both flips.
RESIDUAL_SPREAD_UNITS = 2
RESIDUAL_FINE_UNITS = 4.5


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
        try:
            for name in names[:-1]:
                row[name] = float(row[name]) if name == "time_ps" else int(row[name])
        except ValueError:
            raise RuntimeError(f"{path.name}: garbled line '{line}'") from None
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


# Injected noise

def noise_step(tau):
    """Spacing of the noise samples in s for a balanced-point time constant tau in s."""
    if not tau > 0:
        raise ValueError(f"time constant {tau} s is not positive")
    return min(NOISE_STEP_MOST, tau / NOISE_STEPS_PER_TAU)


def injected_gain(frequency, magnitude, step):
    """Share of the balanced point's noise variance that the injected noise passes.

    The noise current ramps linearly between independent samples step apart
    (spectrum sinc(f step)^4), and the solver sees it through its charge at
    the samples and half way between them, as a current held over each half
    step (a further sinc(f step / 2)^4). Returns the integral of |H|^2 times
    both over the noise band, divided by that of |H|^2, so the current PSD can
    be raised to give sigma_n.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.asarray(magnitude, dtype=float)
    if not step > 0:
        raise ValueError(f"noise step {step} s is not positive")
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ValueError("the transfer needs matching frequency and magnitude vectors")
    full = measure.integrate_psd(frequency, magnitude ** 2, *NOISE_BAND)
    if not full > 0:
        raise ValueError("the transfer integrates to zero over the noise band")
    shape = numpy.sinc(frequency * step) ** 4 * numpy.sinc(frequency * step / 2) ** 4
    return measure.integrate_psd(frequency, magnitude ** 2 * shape, *NOISE_BAND) / full


def read_transfer(run):
    """Balanced-point transfer written by the balanced-point analysis of this run."""
    table = numpy.loadtxt(run.folder / "transfer.txt")
    if table.ndim != 2 or table.shape[1] < 2:
        raise RuntimeError("transfer.txt holds no AC data")
    return table[:, 0], numpy.abs(table[:, 1])


def first_release_cycle():
    return int(round(RELEASE_NS * 1e-9 / PERIOD))


def ramp_charge(points):
    """Charge of a current that ramps linearly between (time, current) points, at each point and half way between.

    Intervals that carry no current get no middle point.
    """
    table = numpy.array(list(points), dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ValueError("a ramp needs at least two (time, current) points")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ValueError("ramp points must be finite, with increasing times")
    charge = 0.0
    found = [(float(table[0, 0]), 0.0)]
    for (start, first), (end, last) in zip(table[:-1], table[1:]):
        width = end - start
        if first or last:
            found.append((float(start + width / 2), charge + width * (3 * first + last) / 8))
        charge += width * (first + last) / 2
        found.append((float(end), charge))
    return found


def noise_windows(length):
    """(start, end) of the noise after each release of the run, from the falling clock edge."""
    first = first_release_cycle()
    return [((cycle + 0.5) * PERIOD, (cycle + 0.5) * PERIOD + length) for cycle in range(first, first + MAX_CYCLES)]


def noise_sources(run, psd, step, windows, seed=None):
    """Seeded noise at both core nodes, as currents that ramp between samples step apart, within each window.

    Each node gives up the noise as charge, through NOISE_COUPLING to a table
    source whose voltage is minus the running charge over that capacitance. The
    charge reaches the node exactly at every time point the solver takes, so
    the samples need not be breakpoints: as independent current sources they
    were, and the solver restarted at a tenth of the sample spacing after
    each, about four time points per sample.
    """
    seed = run.noise_seed if seed is None else seed
    waves = [ramp_charge(wave) for wave in orcite_bench.noise_ramps(seed, psd, step, windows)]
    if [time for time, _ in waves[0]] != [time for time, _ in waves[1]]:
        raise RuntimeError("the noise of the two nodes has different sample times")
    with open(run.folder / NOISE_TABLE, "w") as handle:
        for (time, charge_a), (_, charge_b) in zip(*waves):
            handle.write(f"{time:.15g} {-charge_a / NOISE_COUPLING:.15g} {-charge_b / NOISE_COUPLING:.15g}\n")
    return "\n".join([
        "ANOISE %v([charge_a charge_b]) noise_table",
        f'.model noise_table filesource (file="{NOISE_TABLE}" amploffset=[0 0] amplscale=[1 1] timeoffset=0 '
        "timescale=1 timerelative=false amplstep=false)",
        f"CNOISEA charge_a out_a {NOISE_COUPLING:g}",
        f"CNOISEB charge_b out_b {NOISE_COUPLING:g}",
    ])


def deck(run, stimulus, hold_code=None):
    """Top transient deck; hold_code makes the harness hold that code through ovr_code instead of calibrating."""
    harness = ROOT / "build" / "rtl" / "orcite_top_harness.vvp"
    if not harness.is_file():
        raise RuntimeError(f"{harness} is missing: run make first")
    link = run.folder / "harness.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(harness)
    vdd = run.vdd
    digital = " ".join(f"t{bank}{k}_d" for bank in "ab" for k in reversed(range(8)))
    analog = " ".join(f"t{bank}{k}_o" for bank in "ab" for k in reversed(range(8)))
    stop = (first_release_cycle() + MAX_CYCLES) * PERIOD
    clock_start = (first_release_cycle() - CLOCK_LEAD_CYCLES) * PERIOD
    return "\n".join([
        f"VSUP vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
        orcite_bench.clock_source(clock_start, stop, vdd),
        "RCLK clk_s clk 1k",
        f"VRST rst_s 0 PWL(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})",
        "RRST rst_s rst_n 1k",
        f"CCLK clk 0 {orcite_bench.INPUT_LOAD}",
        f"CRST rst_n 0 {orcite_bench.INPUT_LOAD}",
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        "CBIT bit 0 2f",

        # Logic through d_cosim
        '.model harness d_cosim simulation="ivlng" sim_args=["harness.vvp"'
        + ('' if hold_code is None else f' "+hold_code={int(hold_code)}"') + ']',
        f".model to_digital adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=10p fall_delay=10p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=50p t_fall=50p",
        "ADIGITAL [clk rst_n bit] [clk_d rst_d bit_d] to_digital",
        f"ACAL [clk_d rst_d bit_d] [{digital} finished_d] harness",
        f"AANALOG [{digital} finished_d] [{analog} finished] to_analog",
        *[f"RT{bank}{k} t{bank}{k}_o t{bank}{k} 2k\nCT{bank}{k} t{bank}{k} 0 {orcite_bench.INPUT_LOAD}"
          for bank in "ab" for k in range(8)],

        # Injected noise and the step grid
        stimulus,

        # d_cosim makes ngspice hold trtol at 1, and with the step grid that keeps every decision
        # accurate at a reltol of 1e-3; at 2e-3 bits change. KLU factors the matrix of the slow
        # corners about four times faster than the default solver.
        f".option reltol={RELATIVE_TOLERANCE:g} klu",
        ".control",
        "set num_threads=1",
        "save v(out_a) v(out_b) v(x1.foot) v(x1.vbias) v(x1.vcasc) i(VSUP) v(finished)",
        f"stop when v(finished) > {vdd / 2:.6g}",
        f"tran {PRINT_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
        "write top.raw",
        ".endc",
    ])


# Calibration and bits

def pair_releases(releases, rows):
    """(release, log row) for each release, paired with the falling clock edge logged before it."""
    edges = numpy.array([row["time_ps"] * 1e-12 for row in rows])
    cycles = []
    for release in releases:
        index = int(numpy.searchsorted(edges, release)) - 1
        if index < 0 or release - edges[index] > PERIOD / 2:
            raise RuntimeError(f"release at {release * 1e9:.3f} ns has no falling edge before it")
        cycles.append((release, rows[index]))
    return cycles


def calibration(rows):
    """(cal_cycles, done, final code) from the log rows of the calibration and bits phases.

    cal_cycles is the last cycle in which the code changed, or, if calibration
    never finished, at least the number of calibrating cycles.
    """
    calibrating = [row for row in rows if row["phase"] == "CAL"]
    held = [row for row in rows if row["phase"] == "BITS"]
    if not held:
        raise RuntimeError("the run never reached the bits phase")
    done = held[0]["cal_done"] == 1
    ordered = calibrating + held
    codes = [row["code"] for row in ordered]
    changes = [k for k in range(1, len(codes)) if codes[k] != codes[k - 1]]
    last_change = ordered[changes[-1]]["cycle"] if changes else 0
    return (last_change if done else max(len(calibrating), last_change)), done, held[-1]["code"]


def round_away(total, count):
    """total / count rounded to the nearest integer, halves away from zero, as the calibration rounds."""
    if count < 1:
        raise ValueError(f"{count} codes")
    magnitude = (2 * abs(total) + count) // (2 * count)
    return magnitude if total >= 0 else -magnitude


def window_decisions(rows, length=WINDOW_LENGTH):
    """(codes, bits) of the averaging window: the length codes before the first row with cal_done, and
    the bit that each of them gave, read from the next row's rnd.

    Raises where calibration never finished, ended on a rail without a window, or where the rounded
    average of those codes is not the code held after them.
    """
    finished = [index for index, row in enumerate(rows) if row["cal_done"] == 1]
    if not finished:
        raise RuntimeError("calibration never finished, so there is no averaging window")
    first = finished[0]
    if rows[first]["cal_fail"] == 1:
        raise RuntimeError(f"calibration ended on the rail at code {rows[first]['code']}, without a window")
    if first < length:
        raise RuntimeError(f"only {first} codes before cal_done, not a window of {length}")
    codes = [row["code"] for row in rows[first - length:first]]
    held = rows[first]["code"]
    if round_away(sum(codes), length) != held:
        raise RuntimeError(f"the {length} codes before cal_done average to {sum(codes) / length:.3f}, "
                           f"which does not round to the held code {held}")
    bits = [row["rnd"] for row in rows[first - length + 1:first + 1]]
    return codes, bits


def window_codes(rows, length=WINDOW_LENGTH):
    """The codes applied in the averaging window, as window_decisions finds them."""
    return window_decisions(rows, length)[0]


def calibrated_bits(rows, count=BIT_COUNT):
    """rnd of the bits phase, each read from the next cycle's row, where the register holds it."""
    by_cycle = {row["cycle"]: row for row in rows}
    held = [row["cycle"] for row in rows if row["phase"] == "BITS"]
    bits = [by_cycle[cycle + 1]["rnd"] for cycle in held if cycle + 1 in by_cycle]
    if len(bits) < count:
        raise RuntimeError(f"only {len(bits)} calibrated bits reached rnd")
    return bits[:count]


def decision_steps(time_axis, difference, releases, level, window=10e-9):
    """Longest time step in s from each release until the node difference first reaches level.

    A decision that never reaches level is followed for window seconds.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    difference = numpy.abs(numpy.asarray(difference, dtype=float))
    if time_axis.ndim != 1 or time_axis.shape != difference.shape or time_axis.size < 2:
        raise ValueError("time and difference must be matching vectors of at least two samples")
    if numpy.any(numpy.diff(time_axis) < 0) or not numpy.all(numpy.isfinite(difference)):
        raise ValueError("a time axis that runs backwards or a difference that is not finite")
    if not level > 0 or not len(releases):
        raise ValueError(f"level {level} V or no release")
    found = []
    for release in releases:
        if not time_axis[0] <= release < time_axis[-1]:
            raise ValueError(f"release at {release} s lies outside the data")
        after = numpy.nonzero((time_axis > release) & (time_axis <= release + window))[0]
        reached = after[difference[after] >= level]
        last = reached[0] if len(reached) else (after[-1] if len(after) else None)
        points = numpy.concatenate(([release], time_axis[after[0]:last + 1])) if last is not None else [release]
        if len(points) < 2:
            raise ValueError(f"no sample follows the release at {release} s")
        found.append(float(numpy.diff(points).max()))
    return found


def settle_time(time_axis, values, until, fraction=SETTLE_FRACTION):
    """Time after which values stay within fraction of their value at until, in s.

    The last sample outside the band is joined to the next one by a straight
    line, and the crossing of the band edge is returned.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != values.shape or time_axis.size < 2:
        raise ValueError("time and values must be matching vectors of at least two samples")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(time_axis) < 0):
        raise ValueError("values that are not finite or a time axis that runs backwards")
    if not time_axis[0] <= until <= time_axis[-1]:
        raise ValueError(f"time {until} s lies outside the data")
    target = float(numpy.interp(until, time_axis, values))
    if not target > 0:
        raise ValueError(f"value {target} at {until} s is not positive")
    band = fraction * target
    before = time_axis <= until
    outside = numpy.nonzero(numpy.abs(values[before] - target) > band)[0]
    if not len(outside):
        return float(time_axis[0])
    k = int(outside[-1])
    if k + 1 >= len(time_axis):
        return float(time_axis[k])
    edge = target + math.copysign(band, values[k] - target)
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(time_axis[k] + share * (time_axis[k + 1] - time_axis[k]))


def supply_power(time_axis, current, vdd, start, end):
    """Mean power in W drawn from the supply between start and end; ngspice's source current is negative when it delivers."""
    time_axis = numpy.asarray(time_axis, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if not end > start:
        raise ValueError(f"window {start} to {end} s is empty")
    window = (time_axis >= start) & (time_axis <= end)
    if numpy.count_nonzero(window) < 2:
        raise ValueError("fewer than two samples in the power window")
    return float(-numpy.trapezoid(current[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]) * vdd)


# Residual

def residual(balance, currents):
    """(residual, memory) in noise sigmas from the flip test currents after a 0 and after a 1.

    The residual is the larger DC equivalent of the two, and the memory the
    DC equivalent after a 1 less the one after a 0.
    """
    if set(currents) != {0, 1}:
        raise ValueError(f"flip currents for prior bits {sorted(currents)}, not 0 and 1")
    sigma = balance["sigma_n"]
    if not sigma > 0:
        raise ValueError(f"sigma_n {sigma} is not positive")
    after = {prior: dc_equivalent(balance, current) for prior, current in currents.items()}
    return max(abs(after[0]), abs(after[1])) / sigma, (after[1] - after[0]) / sigma


def residual_currents(run, balance, code):
    """Flip test currents in A at a held code, after a 0 and after a 1, from noiseless runs."""
    return flip_search(run, balance, [FlipRequest(0, code), FlipRequest(1, code)], "residual")


def change_currents(run, balance, code):
    """Flip test currents in A at a code changed in the decision's own precharge, as the dither reaches it.

    Returns {prior: current}: from one code below after a 1 and from one code above after a 0, each
    only where that code lies inside the trim range.
    """
    requests = [FlipRequest(prior, code, preset_code=code + step) for prior, step in ((1, -1), (0, 1))
                if abs(code + step) <= 255]
    return flip_search(run, balance, requests, "change")


def flip_search(run, balance, requests, label):
    """{prior: flip test current in A} for requests of one code, from noiseless runs about zero current."""
    unit = balance["unit_current"]
    spreads = [[-RESIDUAL_SPREAD_UNITS * unit, RESIDUAL_SPREAD_UNITS * unit]] * len(requests)
    found = orcite_bench.flip_currents(run, requests, [0.0] * len(requests), spreads, balance["tau"] * 1e9,
                                       label, RESIDUAL_FINE_UNITS * unit, PRESET_UNITS * unit)
    return {request.prior: current for request, current in zip(requests, found)}


def code_change(balance, held, changed):
    """Shift of the flip that a code change in the decision's own precharge causes, in noise sigmas.

    Returns {prior: shift}, each the DC equivalent of the flip current with the code changed less that
    with the code held after the same prior bit, and the worse shift in magnitude.
    """
    sigma = balance["sigma_n"]
    if not sigma > 0:
        raise ValueError(f"sigma_n {sigma} is not positive")
    if not changed or set(changed) - set(held):
        raise ValueError(f"changed flips for prior bits {sorted(changed)} against held ones for {sorted(held)}")
    shifts = {prior: (dc_equivalent(balance, changed[prior]) - dc_equivalent(balance, held[prior])) / sigma
              for prior in changed}
    return shifts, max(shifts.values(), key=abs)


def sub_run(run, name):
    """A copy of run that simulates in its own folder name under run's, and counts its own CPU time."""
    branch = copy.copy(run)
    branch.folder = run.folder / name
    branch.folder.mkdir(exist_ok=True)
    branch.cpu_seconds = 0.0
    return branch


def balanced_noise(run, label):
    """(balance, noise_size) at the balanced point, with its sigma_n, LSB over sigma_n and time constant printed."""
    say(f"{label}: balanced point")
    balance = orcite_bench.balanced_point(run)
    noise_size = noise_setup(run, balance)
    print(f"sigma_n_mv = {balance['sigma_n'] * 1e3:.6g}")
    print(f"lsb_over_noise = {balance['lsb_over_noise']:.6g}")
    print(f"tau_bp_ns = {balance['tau'] * 1e9:.6g}")
    return balance, noise_size


def noise_setup(run, balance):
    """(step, gain, window length) of the injected noise, sized at the balanced point."""
    step = noise_step(balance["tau"])
    gain = injected_gain(*read_transfer(run), step)
    return step, gain, orcite_bench.noise_window(balance)


def noisy_transient(run, balance, noise_size, seed=None, hold_code=None, name="top"):
    """One top transient with noise from seed: (data, log rows, cycles, resolve times in ns, analog bits, decision step).

    noise_size is (step, gain, window length) from noise_setup; cycles pairs each release after the reset
    release with its log row. hold_code holds that code through ovr_code instead of calibrating. Raises
    where a long time step passed over an open decision.
    """
    step, gain, length = noise_size
    windows = noise_windows(length)
    noise = noise_sources(run, balance["current_psd"] / gain, step, windows, seed)
    grid_windows = [(start, start + GRID_LEAD + GRID_LENGTH_TAUS * balance["tau"]) for start, _ in windows]
    run.simulate(name, deck(run, noise + "\n" + step_grid(grid_windows, GRID_TAUS * balance["tau"]), hold_code))
    data = measure.read_raw(run.folder / "top.raw")
    rows = read_log(run.folder / "harness.log")
    time_axis = data["time"]
    releases = orcite_bench.rising_edges(time_axis, data["v(x1.foot)"], run.vdd / 2)
    releases = [t for t in releases if t > RELEASE_NS * 1e-9]
    cycles = [(release, row) for release, row in pair_releases(releases, rows)
              if row["phase"] in ("CAL", "LEAD", "BITS")]

    # Check that no long step passed over an open decision
    times, analog_bits = measure.resolve_times(time_axis, data["v(out_a)"], data["v(out_b)"], [t for t, _ in cycles],
                                               run.vdd)
    difference = data["v(out_a)"] - data["v(out_b)"]
    decision_step = max(decision_steps(time_axis, difference, [t for t, _ in cycles], OPEN_LEVEL * run.vdd))
    decision_step /= balance["tau"]
    if decision_step > DAMPING_STEP_TAUS:
        raise RuntimeError(f"a step of {decision_step:.3g} time constants passed over an open decision, "
                           "which gear can damp: the decisions of this run are not trustworthy")
    return data, rows, cycles, times, analog_bits, decision_step


def held_bits(run, balance, noise_size, code, seed=None):
    """Figures of BIT_COUNT bits with noise from seed at a code held through ovr_code from reset.

    Returns the slowest bit's resolve time, the bits slower than SLOW_NS and than the resolve limit, the
    ones fraction and the run's CPU time.
    """
    cpu_before = run.cpu_seconds
    _, rows, cycles, times, analog_bits, decision_step = noisy_transient(run, balance, noise_size, seed, code, "held")
    held_index = [k for k, (_, row) in enumerate(cycles) if row["phase"] == "BITS"][:BIT_COUNT]
    if len(held_index) < BIT_COUNT:
        raise RuntimeError(f"only {len(held_index)} held releases in the data")
    codes = {cycles[k][1]["code"] for k in held_index}
    if codes != {code}:
        raise RuntimeError(f"the harness applied codes {sorted(codes)}, not the held code {code}")
    random_bits = calibrated_bits(rows)
    mismatched = sum(int(random_bits[n]) != int(analog_bits[k]) for n, k in enumerate(held_index))
    held_times = [float(times[k]) for k in held_index]
    return {
        "resolve_ns": max(held_times),
        "slowest_bit": held_times.index(max(held_times)) + 1,
        "slow_bits": sum(t > SLOW_NS for t in held_times),
        "late_bits": sum(t > RESOLVE_LIMIT_NS for t in held_times),
        "times_ns": held_times,
        "ones_fraction": sum(random_bits) / len(random_bits),
        "bit_mismatches": mismatched,
        "decision_step_tau": decision_step,
        "transient_cpu_s": run.cpu_seconds - cpu_before,
    }


def calibrate(run, balance, noise_size, seed=None):
    """Calibration and the calibrated bits of one top transient with noise from seed; returns its figures.

    noise_size is (step, gain, window length) from noise_setup. The result holds the figures that the top
    bench prints, the log rows of the calibrating and calibrated cycles (rows) and the calibrated bits.
    """
    cpu_before = run.cpu_seconds
    data, rows, cycles, times, analog_bits, decision_step = noisy_transient(run, balance, noise_size, seed)
    time_axis = data["time"]

    # Calibration
    cal_cycles, done, final_code = calibration([row for _, row in cycles])
    say(f"top: cal_done {int(done)}, code {final_code}, calibrated in {cal_cycles} cycles")

    # Bits after calibration, from rnd one cycle later
    random_bits = calibrated_bits(rows)
    held_index = [k for k, (_, row) in enumerate(cycles) if row["phase"] == "BITS"][:BIT_COUNT]
    if len(held_index) < BIT_COUNT:
        raise RuntimeError(f"only {len(held_index)} calibrated releases in the data")
    mismatched = sum(int(random_bits[n]) != int(analog_bits[k]) for n, k in enumerate(held_index))
    try:
        statistics = measure.bit_statistics(random_bits)
    except ValueError as error:
        # A stuck or one-change sequence has no correlation: print the ones fraction alone
        say(f"top: bit statistics: {error}")
        statistics = {"ones_fraction": sum(random_bits) / len(random_bits)}
    held_times = [float(times[k]) for k in held_index]

    # Power over the calibrated bits
    start, end = cycles[held_index[0]][0], cycles[held_index[-1]][0]
    power_uw = supply_power(time_axis, data["i(vsup)"], run.vdd, start, end) * 1e6

    # Bias settling from the supply ramp to the first calibrated bit
    vbias_settle = settle_time(time_axis, data["v(x1.vbias)"], start)
    vcasc_settle = settle_time(time_axis, data["v(x1.vcasc)"], start)

    # Count the time points of each cycle after reset release
    release_count = len(cycles)
    inside = (time_axis >= cycles[0][0]) & (time_axis < cycles[0][0] + release_count * PERIOD)
    points_per_cycle = numpy.count_nonzero(inside) / release_count

    figures = {
        "decision_step_tau": decision_step,
        "ones_fraction": statistics["ones_fraction"],
        "resolve_ns": max(held_times),
        "slow_bits": sum(t > SLOW_NS for t in held_times),
        "cal_cycles": cal_cycles,
        "cal_done": int(done),
        "cal_fail": cycles[held_index[0]][1]["cal_fail"],
        "final_code": final_code,
        "imbalance_sigma": imbalance_from_fraction(statistics["ones_fraction"], len(random_bits)),
        "power_uw": power_uw,
        **{name: statistics[name] for name in ("lag1_correlation", "conditional_entropy", "repeat_probability")
           if name in statistics},
        "bit_mismatches": mismatched,
        "reset_release_ns": RELEASE_NS,
        "vbias_settle_ns": vbias_settle * 1e9,
        "vcasc_settle_ns": vcasc_settle * 1e9,
        "points_per_cycle": points_per_cycle,
        "transient_cpu_s": run.cpu_seconds - cpu_before,
    }
    return {"figures": figures, "rows": [row for _, row in cycles], "bits": random_bits}


def main():
    run = orcite_bench.Run()

    # Size the noise at the balanced point
    balance, noise_size = balanced_noise(run, "top")
    step, gain, length = noise_size
    print(f"noise_window_ns = {length * 1e9:.6g}")
    print(f"noise_step_ps = {step * 1e12:.6g}")
    print(f"noise_gain = {gain:.6g}")

    # Run calibration and the calibrated bits
    say("top: transient with the calibration logic")
    result = calibrate(run, balance, noise_size)
    figures = result["figures"]
    for name in ("decision_step_tau", "ones_fraction", "resolve_ns", "slow_bits", "cal_cycles", "cal_done", "cal_fail",
                 "final_code", "imbalance_sigma", "power_uw", "lag1_correlation", "conditional_entropy",
                 "repeat_probability", "bit_mismatches", "reset_release_ns", "vbias_settle_ns", "vcasc_settle_ns",
                 "points_per_cycle", "transient_cpu_s"):
        if name in figures:
            value = figures[name]
            text = f"{value:.4g}" if name == "transient_cpu_s" else (f"{value}" if isinstance(value, int) else f"{value:.6g}")
            print(f"{name} = {text}")

    # Flip test currents at the held code, without noise
    final_code = figures["final_code"]
    say(f"top: residual at code {final_code}")
    currents = residual_currents(run, balance, final_code)
    residual_sigma, memory_sigma = residual(balance, currents)
    print(f"flip_current_after_zero_na = {currents[0] * 1e9:.6g}")
    print(f"flip_current_after_one_na = {currents[1] * 1e9:.6g}")
    print(f"residual_sigma = {residual_sigma:.6g}")
    print(f"memory_sigma = {memory_sigma:.6g}")

    # The same code reached by a change in the decision's own precharge. A search that does not
    # narrow leaves the code change figures out, so that their row fails, and keeps the others.
    say(f"top: code change at code {final_code}")
    try:
        changed = change_currents(run, balance, final_code)
    except RuntimeError as error:
        say(f"top: no code change figure: {error}")
    else:
        shifts, worst = code_change(balance, currents, changed)
        for prior, name in ((1, "code_change_from_below_sigma"), (0, "code_change_from_above_sigma")):
            if prior in shifts:
                print(f"{name} = {shifts[prior]:.6g}")
        print(f"code_change_sigma = {worst:.6g}")
    print(f"top_cpu_s = {run.cpu_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
