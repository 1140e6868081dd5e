"""Orcite bench runner"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

import measure

ROOT = Path(__file__).resolve().parent.parent
NOISE_BAND = (50e6, 100e9)

# Tie every node to ground through 1 TOhm: the sources of switched-off bits hang on leakage alone,
# which at ss_cold leaves a full-supply operating point too ill-conditioned for Newton
NODE_TIES = ".option rshunt=1e12"
BIT_COUNT = 8


def say(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


class Run:
    """The conditions that signoff hands a command bench, read from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"missing environment: {', '.join(missing)} (run through signoff)")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        self.cpu_seconds = 0.0
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"missing {path}")

    @property
    def noise_seed(self):
        # Fixed per corner and sample, so a rerun draws the same noise
        return 1000 * self.seed + sum(map(ord, self.corner))

    def includes(self):
        probe = self.folder / "orcite_analog_probe.spice"
        probe.write_text(probe_subcircuit())
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{probe}"'])

    def simulate(self, name, body):
        """Run one deck in the run folder and return its log text; any ngspice error raises."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* Orcite {name} at {self.corner}\n{self.includes()}\n{body}\n.end\n")
        say(f"{name}: ngspice at {self.corner}" + (f" sample {self.seed}" if self.seed else ""))
        before = os.times()
        with open(log, "w") as stream:
            done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = os.times()
        self.cpu_seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        text = log.read_text(errors="replace")
        problems = [line for line in text.splitlines()
                    if re.search(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|"
                                 r"doAnalyses: .*fail|cannot open|Unable to open", line)]
        if done.returncode != 0 or problems:
            raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}): "
                               f"{problems[0] if problems else 'see log'}; log {log}")
        return text


def probe_subcircuit():
    """orcite_analog with its core nodes brought out, so a bench can force, probe and inject noise there."""
    text = (ROOT / "spice" / "orcite_analog.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+orcite_analog\b(.*?)^\.ends\b", text)
    if not match:
        raise RuntimeError("spice/orcite_analog.spice holds no subcircuit orcite_analog")
    body = match[1]
    header, _, rest = body.partition("\n")
    while rest.startswith("+"):
        line, _, rest = rest.partition("\n")
        header += " " + line[1:]
    if re.search(r"\bout_a\b|\bout_b\b", header):
        raise RuntimeError("orcite_analog already has a port out_a or out_b")
    return f".subckt orcite_analog_probe {header.strip()} out_a out_b\n{rest}.ends orcite_analog_probe\n"


def code_bits(code):
    """(bank A bits, bank B bits) of a signed code, least significant first."""
    code = int(code)
    if abs(code) > 255:
        raise ValueError(f"code {code} is outside -255..255")
    magnitude = abs(code)
    bits = [(magnitude >> k) & 1 for k in range(BIT_COUNT)]
    zero = [0] * BIT_COUNT
    return (bits, zero) if code > 0 else (zero, bits)


def trim_ports():
    return " ".join([f"ta{k}" for k in range(BIT_COUNT)] + [f"tb{k}" for k in range(BIT_COUNT)])


# Balanced point

def balanced_point(run):
    """Equilibria, step currents and noise of orcite_analog at the balanced point."""
    sweep_volts = 0.3
    sweep_step = 2e-3
    lines = [
        "VSUP vdd 0 {vdd}",
        "VCLK clk 0 0",
        "VRST rst_n 0 {vdd}",
        *[f"VTA{k} ta{k} 0 {{vdd*ba{k}}}" for k in range(BIT_COUNT)],
        *[f"VTB{k} tb{k} 0 {{vdd*bb{k}}}" for k in range(BIT_COUNT)],
        ".param " + " ".join([f"ba{k}=0 bb{k}=0" for k in range(BIT_COUNT)]),
        "VD out_a out_b 0",
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        NODE_TIES,
        ".control",
        "set num_threads=1",
    ]

    # Sweep the forced difference at codes 0, +255 and -255
    def set_code(code):
        bank_a, bank_b = code_bits(code)
        return [*(f"alterparam ba{k}={bank_a[k]}" for k in range(BIT_COUNT)),
                *(f"alterparam bb{k}={bank_b[k]}" for k in range(BIT_COUNT)), "reset"]

    # Start each sweep at zero difference, near the equilibrium, where the operating point is easiest
    for label, code in (("zero", 0), ("plus", 255), ("minus", -255)):
        lines += set_code(code)
        for side, sign in (("low", -1), ("high", 1)):
            lines += [f"dc VD 0 {sign * sweep_volts} {sign * sweep_step}",
                      f"write sweep_{label}_{side}.raw i(VD) v(out_a) v(out_b)"]

    # Take each bit's current with the difference held at zero
    for bank in ("a", "b"):
        for k in range(BIT_COUNT):
            code = (1 << k) * (1 if bank == "a" else -1)
            lines += set_code(code)
            lines += ["op", f"let step_{bank}{k} = i(VD)", f"print step_{bank}{k}"]
    lines += set_code(0) + ["op", "let step_zero = i(VD)", "print step_zero", ".endc"]
    text = run.simulate("balance", "\n".join(lines))

    result = {}
    for label in ("zero", "plus", "minus"):
        low = measure.read_raw(run.folder / f"sweep_{label}_low.raw")
        high = measure.read_raw(run.folder / f"sweep_{label}_high.raw")
        joined = {name: numpy.concatenate([low[name][::-1], high[name][1:]]) for name in ("i(vd)", "v(out_a)", "v(out_b)")}
        difference = joined["v(out_a)"] - joined["v(out_b)"]
        result[label] = equilibrium(difference, joined["i(vd)"], joined["v(out_a)"] + joined["v(out_b)"])
    names = [f"step_{bank}{k}" for bank in "ab" for k in range(BIT_COUNT)] + ["step_zero"]
    steps = measure.figures(text, names)
    zero_current = steps["step_zero"]
    result["bank_a"] = numpy.array([steps[f"step_a{k}"] - zero_current for k in range(BIT_COUNT)])
    result["bank_b"] = numpy.array([steps[f"step_b{k}"] - zero_current for k in range(BIT_COUNT)])

    # Noise at the code-0 equilibrium
    v_eq, common = result["zero"][0], result["zero"][1]
    high, low = common / 2 + v_eq / 2, common / 2 - v_eq / 2
    lines = [
        "VSUP vdd 0 {vdd}",
        "VCLK clk 0 0",
        "VRST rst_n 0 {vdd}",
        *[f"VT{k} {port} 0 0" for k, port in enumerate(trim_ports().split())],
        "IIN 0 out_a dc 0 ac 1",
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        # Hold the difference at the equilibrium through 1 H: a short at DC, so the operating point
        # cannot fall into either stable state, and over 300 MOhm from 50 MHz up, where the noise is taken
        f"VD out_a hold {v_eq:.9g}",
        "LD hold out_b 1",
        NODE_TIES,
        f".nodeset v(out_a)={high:.9g} v(out_b)={low:.9g}",
        ".control",
        "set num_threads=1",
        "op",
        "let bp_diff = v(out_a)-v(out_b)",
        "print bp_diff",
        f"ac dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "let transfer = mag(v(out_a)-v(out_b))",
        "wrdata transfer.txt transfer",
        f"noise v(out_a,out_b) IIN dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
        "setplot noise2",
        "let sigma_total = onoise_total",
        "print sigma_total",
        ".endc",
    ]
    text = run.simulate("noise", "\n".join(lines))
    found = measure.figures(text, ["bp_diff", "sigma_total"])
    if abs(found["bp_diff"] - v_eq) > 2e-3:
        raise RuntimeError(f"the operating point left the balanced point: {found['bp_diff']:.4g} V against {v_eq:.4g} V")
    transfer = numpy.loadtxt(run.folder / "transfer.txt")
    if transfer.ndim != 2 or transfer.shape[1] < 2:
        raise RuntimeError("transfer.txt holds no AC data")
    frequency, magnitude = transfer[:, 0], numpy.abs(transfer[:, 1])
    result["sigma_n"] = found["sigma_total"]
    result["tau"] = pole_time(frequency, magnitude)
    result["current_psd"] = measure.equivalent_current_psd(found["sigma_total"], frequency, magnitude, *NOISE_BAND)
    return summarise(result)


def equilibrium(difference, current, common):
    """(difference, common mode, slope) where the forcing source carries no current."""
    signs = numpy.sign(current)
    crossings = numpy.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(crossings) != 1:
        raise RuntimeError(f"the forced sweep shows {len(crossings)} equilibria, not one")
    k = crossings[0]
    share = current[k] / (current[k] - current[k + 1])
    point = difference[k] + share * (difference[k + 1] - difference[k])
    middle = common[k] + share * (common[k + 1] - common[k])
    slope = (current[k + 1] - current[k]) / (difference[k + 1] - difference[k])
    return point, middle, slope


def summarise(result):
    sigma = result["sigma_n"]
    v_plus, v_minus, v_zero = result["plus"][0], result["minus"][0], result["zero"][0]
    lsb = abs(v_plus - v_minus) / 510
    sign = 1 if v_plus > v_minus else -1

    # Walk every adjacent pair of codes on the step currents
    # Bank B's currents carry the opposite sign, so both banks simply add
    unit = (result["bank_a"].sum() - result["bank_b"].sum()) / 510
    levels = []
    for code in range(-255, 256):
        bank_a, bank_b = code_bits(code)
        levels.append(numpy.dot(bank_a, result["bank_a"]) + numpy.dot(bank_b, result["bank_b"]))
    if unit == 0:
        raise RuntimeError("the two banks do not pull the difference in opposite directions")
    steps = numpy.diff(levels) / unit
    return {
        "sigma_n": sigma,
        "lsb": lsb,
        "lsb_over_noise": lsb / sigma,
        "offset": v_zero,
        "offset_over_noise": v_zero / sigma,
        "predicted_flip": -v_zero / (sign * lsb),
        "largest_step_lsb": float(steps.max()),
        "smallest_step_lsb": float(steps.min()),
        "current_psd": result["current_psd"],
        "conductance": result["zero"][2],
        "tau": result.get("tau"),
    }


def pole_time(frequency, magnitude):
    """Time constant of the balanced point's pole, where the transfer falls 3 dB below its low-frequency value."""
    if len(frequency) < 3 or numpy.any(numpy.diff(frequency) <= 0):
        raise RuntimeError("the AC transfer has no increasing frequency grid")
    level = magnitude[0] / numpy.sqrt(2)
    below = numpy.nonzero(magnitude <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise RuntimeError("the AC transfer shows no pole inside the noise band")
    k = below[0]
    share = (numpy.log(magnitude[k - 1]) - numpy.log(level)) / (numpy.log(magnitude[k - 1]) - numpy.log(magnitude[k]))
    corner = numpy.exp(numpy.log(frequency[k - 1]) + share * (numpy.log(frequency[k]) - numpy.log(frequency[k - 1])))
    return 1 / (2 * numpy.pi * corner)


def noise_ramps(seed, psd, step, windows, node_count=2):
    """Seeded noise currents as linear ramps between independent samples every step seconds.

    Each window starts and ends at zero. Between its samples the current is
    a straight line, whose one-sided PSD is 2 sigma^2 step sinc(f step)^4,
    so sigma = sqrt(psd / (2 step)) gives psd at low frequency, as a
    staircase of the same step would. Returns one list of (time, value)
    points for each node.
    """
    if not psd > 0 or not step > 0:
        raise ValueError("psd and step must be positive")
    sigma = numpy.sqrt(psd / (2 * step))
    generator = numpy.random.default_rng(seed)
    waves = [[(0.0, 0.0)] for _ in range(node_count)]
    last = 0.0
    for start, end in sorted(windows):
        if start < last or end - start < 2 * step:
            raise ValueError(f"window ({start:g}, {end:g}) overlaps the last one or is shorter than two steps")
        count = int((end - start) / step + 1e-9)
        times = start + step * numpy.arange(count + 1)
        for wave in waves:
            values = generator.normal(0.0, sigma, count + 1)
            values[0] = values[-1] = 0.0
            wave += list(zip(times.tolist(), values.tolist()))
        last = times[-1]
    return waves


def print_balance(balance):
    print(f"sigma_n_mv = {balance['sigma_n'] * 1e3:.6g}")
    print(f"lsb_mv = {balance['lsb'] * 1e3:.6g}")
    print(f"lsb_over_noise = {balance['lsb_over_noise']:.6g}")
    print(f"largest_step_lsb = {balance['largest_step_lsb']:.6g}")
    print(f"smallest_step_lsb = {balance['smallest_step_lsb']:.6g}")
    print(f"offset_mv = {balance['offset'] * 1e3:.6g}")
    print(f"offset_over_noise = {balance['offset_over_noise']:.6g}")


# Noiseless trim search

PERIOD = 20e-9
FIRST_CYCLE = 20
PRESET = {1: -255, 0: 255}


def search_cycles(run, name, tests):
    """Resolve each (prior bit, code) of tests once, each after a preset cycle that gives the prior bit.

    Returns a list of (prior, code, bit, resolve time in ns).
    """
    codes = []
    for prior, code in tests:
        codes += [PRESET[prior], code]
    cycles = FIRST_CYCLE + len(codes)

    # Change each code early in the precharge half, as the logic does
    sources = []
    for index, port in enumerate(trim_ports().split()):
        bank, k = port[1], int(port[2:])
        points = [(0.0, 0.0)]
        level = 0
        for position, code in enumerate(codes):
            bank_a, bank_b = code_bits(code)
            wanted = (bank_a if bank == "a" else bank_b)[k]
            if wanted != level:
                start = (FIRST_CYCLE + position) * PERIOD + 1e-9
                points += [(start, level), (start + 50e-12, wanted)]
                level = wanted
        pairs = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
        sources.append(f"VT{index} {port}_s 0 PWL({pairs})\nRT{index} {port}_s {port} 2k")
    stop = cycles * PERIOD + 1e-9
    lines = [
        "VSUP vdd 0 {vdd}",
        f"VCLK clk_s 0 PULSE(0 {{vdd}} 0 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "RCLK clk_s clk 1k",
        "VRST rst_s 0 PWL(0 0 300n 0 300.1n {vdd})",
        "RRST rst_s rst_n 1k",
        *sources,
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        "CBIT bit 0 2f",
        NODE_TIES,
        ".control",
        "set num_threads=1",
        "save v(out_a) v(out_b) v(x1.foot)",
        f"tran 100p {stop:.6g}",
        f"write {name}.raw",
        ".endc",
    ]
    run.simulate(name, "\n".join(lines))
    data = measure.read_raw(run.folder / f"{name}.raw")
    time_axis = data["time"]
    releases = rising_edges(time_axis, data["v(x1.foot)"], run.vdd / 2)
    wanted = []
    for position in range(1, len(codes), 2):
        cycle = FIRST_CYCLE + position
        inside = [t for t in releases if cycle * PERIOD + PERIOD / 2 <= t < (cycle + 1) * PERIOD]
        if len(inside) != 1:
            raise RuntimeError(f"cycle {cycle} of {name} has {len(inside)} releases")
        wanted.append(inside[0])
    times, bits = measure.resolve_times(time_axis, data["v(out_a)"], data["v(out_b)"], wanted, run.vdd)
    return [(prior, code, int(bit), float(t)) for (prior, code), bit, t in zip(tests, bits, times)]


def rising_edges(time_axis, values, level):
    above = values >= level
    found = numpy.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for k in found:
        share = (level - values[k]) / (values[k + 1] - values[k])
        edges.append(time_axis[k] + share * (time_axis[k + 1] - time_axis[k]))
    return edges


def bracket(results, prior):
    """(low, high) codes around the flip for one prior bit, or None."""
    chosen = sorted({(code, bit) for p, code, bit, _ in results if p == prior})
    codes = [code for code, _ in chosen]
    bits = [bit for _, bit in chosen]
    try:
        return measure.flip_code(codes, bits)
    except ValueError as error:
        if str(error).startswith("bit stays"):
            return None
        raise


def clamp(code):
    return max(-255, min(255, int(round(code))))


def find_flips(run, predicted):
    """Flip code after a 1 and after a 0, with tau, from a coarse-to-fine noiseless search."""
    results = []
    centre = clamp(predicted)
    plan = sorted({clamp(centre + offset) for offset in (-96, -48, -24, -12, -6, 0, 6, 12, 24, 48, 96)})
    run_index = 0
    brackets = {}
    while True:
        run_index += 1
        if run_index > 6:
            raise RuntimeError("the trim search did not narrow within 6 runs")
        tests = [(prior, code) for prior in (1, 0) for code in plan]
        results += search_cycles(run, f"search{run_index}", tests)
        brackets = {prior: bracket(results, prior) for prior in (1, 0)}
        lost = [prior for prior, found in brackets.items() if found is None]
        if lost:
            known = sorted({code for _, code, _, _ in results})
            if known[0] == -255 and known[-1] == 255 and len(known) >= 17:
                return None
            plan = list(range(-255, 256, 32)) + [255]
            continue
        wide = [found for found in brackets.values() if found[1] - found[0] > 8]
        if not wide:
            break
        plan = sorted({clamp(low + (high - low) * share / 6) for low, high in wide for share in range(1, 6)})

    # Fill every code near both flips for the fit
    low = min(found[0] for found in brackets.values()) - 3
    high = max(found[1] for found in brackets.values()) + 3
    plan = [code for code in range(clamp(low), clamp(high) + 1)]
    done = {(prior, code) for prior, code, _, _ in results}
    tests = [(prior, code) for prior in (1, 0) for code in plan if (prior, code) not in done]
    if tests:
        results += search_cycles(run, "search_fine", tests)

    flips, taus = {}, {}
    for prior in (1, 0):
        chosen = sorted((code, t) for p, code, _, t in results if p == prior and low <= code <= high)
        code_low, code_high = bracket(results, prior)
        times = dict(chosen)
        flip = (code_low + code_high) / 2
        tau = None
        for _ in range(4):
            tau = measure.fit_tau([code for code, _ in chosen], [t for _, t in chosen], flip)
            flip = measure.interpolated_flip(code_low, times[code_low], code_high, times[code_high], tau)
        flips[prior], taus[prior] = flip, tau
    return flips, taus, results
