"""Orcite bench runner"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple, Optional

import numpy

import measure

ROOT = Path(__file__).resolve().parent.parent
NOISE_BAND = (50e6, 100e9)
TEST_PROBE = 100e-9
NOISE_WINDOW_MOST = 8e-9

# Tie every node to ground through 1 TOhm: the sources of switched-off bits hang on leakage alone,
# which at ss_cold leaves a full-supply operating point too ill-conditioned for Newton
NODE_TIES = ".option rshunt=1e12"
# Newton iterations for an operating point. With the default 100 the bias loop at ss_cold with
# mismatch often gives up, and ngspice then takes the state at the end of a 10 us transient as the
# operating point, with the 53 pF on vbias still charging; a deck whose log shows that fallback
# fails (simulate below).
NEWTON_OPTION = ".option itl1=1000"
# Newton iterations for each point of a DC sweep and each gmin or source step, 50 by default. A
# sweep point that runs out of them restarts from zero volts, where at ss_cold with mismatch the
# bias nodes that only leakage holds are lost again; the schematic's ss_cold sample 1 balance fell
# back to a transient operating point this way even from the precharged start.
SWEEP_OPTION = ".option itl2=1000"
# Wire load on each input that a bench drives through a resistor
INPUT_LOAD = "20f"
BIT_COUNT = 8


def say(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


class Run:
    """The conditions that signoff hands a command bench, read from its environment."""

    def __init__(self, probe=None):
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
        # vbias and vcasc at the balanced point, and every bias node of the precharged start, set by balanced_point
        self.bias_levels = None
        self.start_levels = None
        # Text of the subcircuit orcite_analog_probe that every deck instantiates; None takes orcite_analog's
        self.probe = probe
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"missing {path}")

    @property
    def noise_seed(self):
        # Fixed per corner and sample, so a rerun draws the same noise
        return 1000 * self.seed + sum(map(ord, self.corner))

    def bank_node(self, name):
        """Path of a node of bank A: flat in an extracted core (xta_s0), hierarchical in the schematic (xta.s0)."""
        return bank_node(self.netlist.read_text(), name)

    def includes(self):
        probe = self.folder / "orcite_analog_probe.spice"
        probe.write_text(probe_subcircuit() if self.probe is None else self.probe)
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{probe}"'])

    def simulate(self, name, body):
        """Run one deck in the run folder and return its log text; any ngspice error raises."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* Orcite {name} at {self.corner}\n{self.includes()}\n{NEWTON_OPTION}\n{body}\n.end\n")
        say(f"{name}: ngspice at {self.corner}" + (f" sample {self.seed}" if self.seed else ""))
        before = os.times()
        with open(log, "w") as stream:
            done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = os.times()
        self.cpu_seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        text = log.read_text(errors="replace")
        problems = log_problems(text)
        if done.returncode != 0 or problems:
            raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}): "
                               f"{problems[0] if problems else 'see log'}; log {log}")
        return text


def log_problems(text):
    """Lines of an ngspice log that void its results: errors, aborted analyses, steps too small,
    and an operating point taken from ngspice's transient fallback."""
    return [line for line in text.splitlines()
            if re.search(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|"
                         r"Transient op started|doAnalyses: .*fail|cannot open|Unable to open", line)]


def bank_node(netlist, name):
    """Path from the bench's X1 to a node of orcite_core's bank A in the given netlist text."""
    match = re.search(r"(?ims)^\.subckt\s+orcite_core\b(.*?)^\.ends\b", netlist)
    if not match:
        raise RuntimeError("the netlist holds no subcircuit orcite_core")
    body = match.group(1)
    if re.search(rf"\sxta_{re.escape(name)}(\s|$)", body, re.IGNORECASE):
        return f"x1.xcore.xta_{name}"
    if re.search(r"(?im)^xta\s", body):
        return f"x1.xcore.xta.{name}"
    raise RuntimeError(f"orcite_core has neither a node xta_{name} nor an instance xta")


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

def balance_circuit(clock):
    """Deck lines of orcite_analog_probe with the forced difference VD, the test currents and the trim codes as parameters."""
    return [
        "VSUP vdd 0 {vdd}",
        f"VCLK clk 0 {clock}",
        "VRST rst_n 0 {vdd}",
        *[f"VTA{k} ta{k} 0 {{vdd*ba{k}}}" for k in range(BIT_COUNT)],
        *[f"VTB{k} tb{k} 0 {{vdd*bb{k}}}" for k in range(BIT_COUNT)],
        ".param " + " ".join([f"ba{k}=0 bb{k}=0" for k in range(BIT_COUNT)]),
        "VD out_a out_b 0",
        "ITESTA out_a 0 0",
        "ITESTB out_b 0 0",
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        NODE_TIES,
        SWEEP_OPTION,
    ]


def bias_nodes(vectors, with_bias=True):
    """{node: level} of vbias, vcasc and every node of orcite_bias's own level among the vectors of an operating point.

    with_bias is False for a probe in which bench sources stand in for orcite_bias, which has no node of its own.
    """
    levels = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\((x1\.(?:vbias|vcasc|xbias\.[^.#()]+))\)", name)
        if match:
            levels[match.group(1)] = float(numpy.ravel(values)[-1])
    missing = [node for node in ("x1.vbias", "x1.vcasc") if node not in levels]
    if missing:
        raise RuntimeError(f"the start operating point has no {', '.join(missing)}")
    has_bias = any(node.startswith("x1.xbias.") for node in levels)
    if with_bias and not has_bias:
        raise RuntimeError("the start operating point has no node of orcite_bias (instance x1.xbias)")
    if has_bias and not with_bias:
        raise RuntimeError("the start operating point has nodes of orcite_bias, which the probe should not hold")
    wrong = [node for node, level in levels.items() if not numpy.isfinite(level)]
    if wrong:
        raise RuntimeError(f"the start operating point has no finite level at {', '.join(wrong)}")
    return levels


def nodeset_lines(levels, per_line=6):
    """.nodeset lines for {node: level}, a few nodes a line."""
    if not levels:
        raise RuntimeError("no nodes to set")
    items = [f"v({node})={level:.9g}" for node, level in levels.items()]
    lines = [" ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
    return [".nodeset " + lines[0], *("+ " + line for line in lines[1:])]


def bias_start(run):
    """Levels of the bias nodes at code 0 with the clock high, where the precharged core has one DC solution."""
    lines = [*balance_circuit("{vdd}"), ".control", "set num_threads=1", "op", "write start.raw", ".endc"]
    run.simulate("start", "\n".join(lines))
    return bias_nodes(measure.read_raw(run.folder / "start.raw"), probe_has_bias(run.probe))


def probe_has_bias(probe):
    """True where the probe subcircuit, or orcite_analog's own for None, instantiates orcite_bias."""
    text = probe_subcircuit() if probe is None else probe
    return bool(re.search(r"(?im)^x\S*\s.*\borcite_bias\s*$", text))


def balanced_point(run):
    """Equilibria, step currents and noise of orcite_analog at the balanced point."""
    sweep_volts = 0.3
    sweep_step = 2e-3

    # Start every operating point from the bias levels of the precharged core
    # With rst_n high, 17 nodes of orcite_bias (follow_top, copy_pull and help_drain_a among them)
    # sit between transistors that are off, held by femtoamperes of leakage against the 1 TOhm ties.
    # From ngspice's all-zero start, Newton and gmin stepping can fail on them at ss_cold with mismatch.
    start = bias_start(run)
    run.start_levels = start
    lines = [*balance_circuit(0), *nodeset_lines(start), ".control", "set num_threads=1"]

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
                      f"write sweep_{label}_{side}.raw i(VD) v(out_a) v(out_b) v(x1.vbias) v(x1.vcasc)"]

    # Take each bit's current with the difference held at zero
    for bank in ("a", "b"):
        for k in range(BIT_COUNT):
            code = (1 << k) * (1 if bank == "a" else -1)
            lines += set_code(code)
            lines += ["op", f"let step_{bank}{k} = i(VD)", f"print step_{bank}{k}",
                      f"let bias_{bank}{k} = v(x1.vbias)", f"print bias_{bank}{k}"]
    lines += set_code(0) + ["op", "let step_zero = i(VD)", "print step_zero", "let bias_zero = v(x1.vbias)", "print bias_zero"]

    # Take the forcing source's share of a test current drawn from each node
    for side in ("a", "b"):
        lines += [f"alter ITEST{side.upper()} dc = {TEST_PROBE:g}", "op", f"let probe_{side} = i(VD)",
                  f"print probe_{side}", f"alter ITEST{side.upper()} dc = 0"]
    lines.append(".endc")
    text = run.simulate("balance", "\n".join(lines))

    result = {}
    for label in ("zero", "plus", "minus"):
        low = measure.read_raw(run.folder / f"sweep_{label}_low.raw")
        high = measure.read_raw(run.folder / f"sweep_{label}_high.raw")
        joined = {name: numpy.concatenate([low[name][::-1], high[name][1:]])
                  for name in ("i(vd)", "v(out_a)", "v(out_b)", "v(x1.vbias)", "v(x1.vcasc)")}
        check_sweep_bias(joined, label)
        difference = joined["v(out_a)"] - joined["v(out_b)"]
        result[label] = equilibrium(difference, joined["i(vd)"], joined["v(out_a)"] + joined["v(out_b)"])
        if label == "zero":
            result["curve"] = (difference, joined["i(vd)"])
            result["bias_levels"] = (float(numpy.median(joined["v(x1.vbias)"])), float(numpy.median(joined["v(x1.vcasc)"])))
            run.bias_levels = result["bias_levels"]
    names = [f"step_{bank}{k}" for bank in "ab" for k in range(BIT_COUNT)] + ["step_zero", "probe_a", "probe_b"]
    steps = measure.figures(text, names)
    biases = measure.figures(text, [f"bias_{bank}{k}" for bank in "ab" for k in range(BIT_COUNT)] + ["bias_zero"])
    check_bias_level(biases, result["bias_levels"][0], "the step operating points")
    check_bias_level({"bias_start": start["x1.vbias"]}, result["bias_levels"][0], "the start operating point")
    zero_current = steps["step_zero"]
    result["bank_a"] = numpy.array([steps[f"step_a{k}"] - zero_current for k in range(BIT_COUNT)])
    result["bank_b"] = numpy.array([steps[f"step_b{k}"] - zero_current for k in range(BIT_COUNT)])
    result["share"] = {side: (steps[f"probe_{side}"] - zero_current) / TEST_PROBE for side in "ab"}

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
        *nodeset_lines({**start, "out_a": high, "out_b": low, "x1.vbias": result["bias_levels"][0],
                        "x1.vcasc": result["bias_levels"][1]}),
        ".control",
        "set num_threads=1",
        "op",
        "let bp_diff = v(out_a)-v(out_b)",
        "print bp_diff",
        "let bias_noise = v(x1.vbias)",
        "print bias_noise",
        "let bp_common = (v(out_a)+v(out_b))/2",
        "print bp_common",
        "let bp_tail = v(x1.xcore.tail)",
        "print bp_tail",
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
    found = measure.figures(text, ["bp_diff", "sigma_total", "bias_noise", "bp_common", "bp_tail"])
    result["common"], result["tail"] = found["bp_common"], found["bp_tail"]
    check_bias_level({"bias_noise": found["bias_noise"]}, result["bias_levels"][0], "the noise operating point")
    if abs(found["bp_diff"] - v_eq) > 2e-3:
        raise RuntimeError(f"the operating point left the balanced point: {found['bp_diff']:.4g} V against {v_eq:.4g} V")
    transfer = numpy.loadtxt(run.folder / "transfer.txt")
    if transfer.ndim != 2 or transfer.shape[1] < 2:
        raise RuntimeError("transfer.txt holds no AC data")
    frequency, magnitude = transfer[:, 0], numpy.abs(transfer[:, 1])
    result["sigma_n"] = found["sigma_total"]
    result["tau"] = pole_time(frequency, magnitude)
    run.tau_bp = result["tau"]
    result["current_psd"] = measure.equivalent_current_psd(found["sigma_total"], frequency, magnitude, *NOISE_BAND)
    return summarise(result)


# A DC solution whose vbias lies this far from the level of the code-0 sweep is not a solution of the
# circuit. The one seen so far was ngspice's fallback to a transient operating point (NEWTON_OPTION
# above), which the log check now fails, so these checks are guards that find none.
FALSE_BIAS_VOLTS = 5e-3


def check_sweep_bias(joined, label):
    """Raise if any point of a forced sweep put vbias away from the sweep's median."""
    vbias = joined["v(x1.vbias)"]
    wrong = numpy.flatnonzero(~(numpy.abs(vbias - numpy.median(vbias)) <= FALSE_BIAS_VOLTS))
    if len(wrong):
        raise RuntimeError(f"the {label} sweep has {len(wrong)} point(s) with vbias away from its level "
                           f"(first {vbias[wrong[0]]:.4g} V)")


def check_bias_level(values, level, where):
    """Raise if any named vbias value lies away from the level of the forced sweep."""
    wrong = {name: value for name, value in values.items() if not abs(value - level) <= FALSE_BIAS_VOLTS}
    if wrong:
        name, value = next(iter(wrong.items()))
        raise RuntimeError(f"{where}: {len(wrong)} DC solution(s) put vbias away from {level:.4g} V "
                           f"({name} = {value:.4g} V)")


def equilibrium(difference, current, common):
    """(difference, common mode, slope) where the forcing source carries no current."""
    signs = numpy.sign(current)
    # Count a sweep point that carries exactly no current once, as the interval that it starts
    crossings = [k for k in range(len(current) - 1)
                 if signs[k] * signs[k + 1] < 0 or (signs[k] == 0 and (k == 0 or signs[k - 1] != 0))]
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
    share = result["share"]
    if share["a"] * share["b"] >= 0:
        raise RuntimeError(f"test currents at out_a and out_b move the forcing source the same way: {share}")
    # The bank's DC current per code, as a test current drawn from the node would carry it
    drawn = (result["bank_a"].sum() / share["a"] + result["bank_b"].sum() / share["b"]) / 510
    return {
        "curve": result["curve"],
        "share": share,
        "unit_current": drawn,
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
        "common": result.get("common"),
        "tail": result.get("tail"),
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


def noise_window(balance):
    """Length of the noise window after each release: ten time constants and 1 ns, at most 8 ns."""
    tau = balance["tau"]
    if not tau > 0:
        raise ValueError(f"the balanced point's time constant is {tau}")
    return min(NOISE_WINDOW_MOST, 10 * tau + 1e-9)


def recovery(run, balance):
    """Recovery time constant of each bit's cascode source with bank A at full code, in the precharge phase.

    A core node that resolves low pulls the sources of its enabled bits down, and
    each recovers through its cascode while the node is precharged. Returns the
    time constants in s, bit 0 first, from the pole of each source node's
    impedance at that operating point.
    """
    lines = [
        "VSUP vdd 0 {vdd}",
        "VCLK clk 0 {vdd}",
        "VRST rst_n 0 {vdd}",
        *[f"VT{k} {port} 0 {{vdd*{1 if port.startswith('ta') else 0}}}" for k, port in enumerate(trim_ports().split())],
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        *[f"IS{k} 0 {run.bank_node(f's{k}')} dc 0 ac 0" for k in range(BIT_COUNT)],
        NODE_TIES,
        ".control",
        "set num_threads=1",
        "op",
    ]
    for k in range(BIT_COUNT):
        lines += [f"alter @IS{k}[acmag] = 1", f"ac dec 20 1e5 {NOISE_BAND[1]:g}",
                  f"let source_{k} = mag(v({run.bank_node(f's{k}')}))", f"wrdata recovery_{k}.txt source_{k}",
                  f"alter @IS{k}[acmag] = 0"]
    lines.append(".endc")
    run.simulate("recovery", "\n".join(lines))
    taus = []
    for k in range(BIT_COUNT):
        table = numpy.loadtxt(run.folder / f"recovery_{k}.txt")
        if table.ndim != 2 or table.shape[1] < 2:
            raise RuntimeError(f"recovery_{k}.txt holds no AC data")
        taus.append(pole_time(table[:, 0], numpy.abs(table[:, 1])))
    return taus


def recovery_memory(taus, code, hold):
    """Units of current left unrecovered at release, the sum of 2^k exp(-hold / tau_k) over the enabled bits of code."""
    if len(taus) != BIT_COUNT:
        raise ValueError(f"{len(taus)} recovery time constants for {BIT_COUNT} bits")
    bits, _ = code_bits(abs(code))
    return sum(2 ** k * math.exp(-hold / tau) for k, (bit, tau) in enumerate(zip(bits, taus)) if bit)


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
FIRST_CYCLE = 0
TEST_EDGE = 20e-12
# A windowed current flows from the falling clock edge to 1.5 ns before the next precharge.
# A window as short as the noise's would end while a decision near the flip is still open, and
# the bank alone would then settle it, so the bits would not change monotonically with the current.
TEST_WINDOW = PERIOD / 2 - 1.5e-9
# A static test current stops this long before its test cycle ends, so that the next
# preset cycle starts from zero and the points of the waveform stay in order
STATIC_GAP = 1e-9
# The largest time step of a search: the clock and the current edges are breakpoints, and the
# solver takes its own fine steps through each release, so a quiet half-cycle needs few points
SEARCH_MAX_STEP = 1e-9


class Test(NamedTuple):
    """One decision of a search: its prior bit, its code and a test current.

    A positive current is drawn from out_a and a negative one from out_b, so a
    current acts on the decision as a positive or negative code does. A windowed
    current flows from the falling clock edge through the evaluation; a static one
    flows through the preset and the test cycle, as the bank's own current does.
    A preset code, where given, is applied in the preset cycle, and the code changes
    to the test's own early in the test cycle's precharge, as the calibration changes it.
    """
    prior: int
    code: int
    current: float = 0.0
    static: bool = False
    preset_code: Optional[int] = None


class Outcome(NamedTuple):
    test: Test
    bit: int
    resolve_ns: float


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text):
    """A SPICE number with its scale factor (1.5e-15, 2f, 3meg); units after the factor are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the SPICE number {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def node_capacitance(netlist, cell, node):
    """Sum in F of the capacitors on a node inside a subcircuit of the netlist text; None where it has none."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends\b", netlist)
    if not match:
        raise RuntimeError(f"the netlist holds no subcircuit {cell}")
    total, found = 0.0, False
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and node in (fields[1], fields[2]):
            total += spice_value(fields[3])
            found = True
    return total if found else None


def pair_gate_capacitance(run, balance):
    """Gate capacitance in F of the pair devices whose gates are on out_a, alone at the balanced point's levels."""
    sizes = {}
    for line in (ROOT / "spice" / "orcite_core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XMNB", "XMPB"):
            sizes[fields[0]] = " ".join(fields[5:])
    if set(sizes) != {"XMNB", "XMPB"}:
        raise RuntimeError("spice/orcite_core.spice holds no pair devices XMNB and XMPB")
    common, tail = balance["common"], balance["tail"]
    lines = [
        "VSUP vdd 0 {vdd}",
        f"VG g 0 dc {common:.9g} ac 1",
        f"VDN dn 0 {common:.9g}",
        f"VSN sn 0 {tail:.9g}",
        f"XN dn g sn 0 sg13_lv_nmos {sizes['XMNB']}",
        f"VDP dp 0 {common:.9g}",
        f"XP dp g vdd vdd sg13_lv_pmos {sizes['XMPB']}",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e8 1e8",
        "let gate_cap = -imag(i(VG))/(2*pi*1e8)",
        "print gate_cap",
        ".endc",
    ]
    text = run.simulate("pair_gate", "\n".join(lines))
    capacitance = measure.figures(text, ["gate_cap"])["gate_cap"]
    if not capacitance > 0:
        raise RuntimeError(f"the pair's gate capacitance came out as {capacitance:.4g} F")
    return capacitance


def dc_equivalent(balance, current):
    """Shift of the balanced-point difference, in V, that a DC test current causes.

    current is signed as in Test. With the test current drawn from its node, the
    forcing source of the code-0 sweep carries share times the current more, so
    the equilibrium moves to where the sweep's own current cancels that.
    """
    difference, forcing = balance["curve"]
    if current == 0:
        return 0.0
    share = balance["share"]["a" if current > 0 else "b"]
    point, _, _ = equilibrium(difference, forcing + share * abs(current), difference)
    zero, _, _ = equilibrium(difference, forcing, difference)
    return point - zero


def test_waves(tests, force):
    """PWL points of the test and preset currents at each node, for tests that follow one settling cycle.

    Each test takes a preset cycle and a test cycle. The preset draws its test current
    plus force from out_a for a prior 0, or from out_b for a prior 1, over the window,
    so the prior bit is set without a change of code.
    """
    spans = {"test_a": [], "test_b": [], "preset_a": [], "preset_b": []}
    for index, test in enumerate(tests):
        if test.prior not in (0, 1):
            raise ValueError(f"prior bit {test.prior!r} is not 0 or 1")
        preset_start = (FIRST_CYCLE + 2 * index) * PERIOD
        side = "a" if test.current > 0 else "b"
        if test.current and test.static:
            spans[f"test_{side}"].append((preset_start, preset_start + 2 * PERIOD - STATIC_GAP, abs(test.current)))
        elif test.current:
            start = preset_start + 1.5 * PERIOD
            spans[f"test_{side}"].append((start, start + TEST_WINDOW, abs(test.current)))
        start = preset_start + 0.5 * PERIOD
        spans["preset_a" if test.prior == 0 else "preset_b"].append((start, start + TEST_WINDOW, abs(test.current) + force))
    waves = {}
    for name, found in spans.items():
        points = [(0.0, 0.0)]
        for start, end, amplitude in found:
            points += [(start, 0.0), (start + TEST_EDGE, amplitude), (end, amplitude), (end + TEST_EDGE, 0.0)]
        if len(points) == 1:
            points.append((PERIOD, 0.0))
        waves[name] = points
    return waves


# Breakpoints every two time constants of the balanced point, from the falling clock edge
# to ten time constants after the release, which follows the edge by at most 0.5 ns (ss_cold)
GRID_TAUS = 2
GRID_LENGTH_TAUS = 10
GRID_LEAD = 0.6e-9


def step_grid(windows, spacing):
    """Breakpoints every spacing through each window, from a source on a node of its own.

    A gear step longer than about 1.5 time constants of the pair damps its
    growing mode. While the difference of the core nodes is a few millivolts,
    below the truncation-error tolerance, nothing else stops such a step, and
    a decision can then sit at the balanced point for nanoseconds. After each
    breakpoint the solver restarts at a tenth of the spacing and at most
    doubles its step, so no step through a window exceeds 0.4 spacings.
    """
    if not spacing > 0:
        raise ValueError(f"grid spacing {spacing} s is not positive")
    points = [(0.0, 0.0)]
    for start, end in windows:
        count = int((end - start) / spacing + 1e-9)
        # Alternate the level so that every corner is a breakpoint
        points += [(start + k * spacing, 1e-3 * ((len(points) + k) % 2)) for k in range(count + 1)]
    return measure.pwl_source_text("GRID", "step_grid", "0", points).replace("IGRID", "VGRID", 1)


# Clock edges of 100 ps, high for half a period
CLOCK_EDGE = 100e-12


def clock_source(start, stop, vdd):
    """Voltage source VCLK on clk_s: a clock that rises at start and every PERIOD after it until stop.

    The edges are listed one by one. ngspice's PULSE source reaches the rising edge of cycle k both
    as start + k * PERIOD and as the end of cycle k - 1; the two sums differ by a rounding step at
    some edges, and the solver, having stopped one rounding step short of the edge, stopped there
    with a step too small (top run of ss_cold sample 15 at 2.62 us, at the edge of cycle 108).
    """
    if not (stop > start >= 0 and vdd > 0):
        raise ValueError(f"clock from {start} s to {stop} s at {vdd} V")
    points = [(0.0, 0.0)] if start > 0 else []
    cycle = 0
    while start + cycle * PERIOD < stop:
        rise = start + cycle * PERIOD
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + CLOCK_EDGE, 0.0)]
        cycle += 1
    if start == 0:
        # A clock that starts at 0 is high at the operating point: the precharged core has one DC
        # solution, while with the foot on it is a bistable latch, where the operating point of a
        # search at ss_cold sample 1 fell back to a transient
        points[0] = (0.0, vdd)
    return measure.pwl_source_text("CLK", "clk_s", "0", points).replace("ICLK", "VCLK", 1)


# The calibration's code reaches the trim inputs about this long after the rising clock edge, with
# edges like those of the logic's driver
PRESET_STEP_DELAY = 100e-12
PRESET_STEP_EDGE = 50e-12


def preset_steps(code, preset_code, count, vdd):
    """PWL points of each trim input's step source for count tests of code after cycles at preset_code.

    The step is the preset code's level less the test code's in every preset cycle and zero in every
    test cycle, each change PRESET_STEP_DELAY after the cycle's rising clock edge. Without a preset
    code, or where it equals the code, every source stays at zero.
    """
    ports = trim_ports().split()
    if preset_code is None or preset_code == code:
        return [[(0.0, 0.0), (PERIOD, 0.0)] for _ in ports]
    test_bits = sum(code_bits(code), [])
    preset_bits = sum(code_bits(preset_code), [])
    waves = []
    for test_bit, preset_bit in zip(test_bits, preset_bits):
        step = (preset_bit - test_bit) * vdd
        if not step:
            waves.append([(0.0, 0.0), (PERIOD, 0.0)])
            continue
        points = [(0.0, step)]
        for position in range(count):
            test_start = (FIRST_CYCLE + 2 * position + 1) * PERIOD + PRESET_STEP_DELAY
            next_start = test_start + PERIOD
            points += [(test_start, step), (test_start + PRESET_STEP_EDGE, 0.0),
                       (next_start, 0.0), (next_start + PRESET_STEP_EDGE, step)]
        waves.append(points)
    return waves


def cycle_tests(run, name, tests, force):
    """Resolve each test once, after a preset cycle that gives its prior bit.

    Tests of one code share a transient that starts from the operating point at that
    code, so that no code change moves the bias during a search. Tests with a preset
    code share one of their own, which starts at the preset code. Returns one Outcome
    for each test, in order.
    """
    groups = {}
    for index, test in enumerate(tests):
        groups.setdefault((test.code, test.preset_code), []).append(index)
    bias_levels = getattr(run, "bias_levels", None)
    start_levels = getattr(run, "start_levels", None)
    tau = getattr(run, "tau_bp", None)
    if isinstance(run, Run) and (bias_levels is None or start_levels is None or tau is None):
        raise RuntimeError(f"{name}: no bias levels, start levels or time constant for the search; "
                           "take the balanced point first")
    cycles = max(FIRST_CYCLE + 2 * len(members) for members in groups.values())
    # The step grid of the top bench through every decision: the searches are noiseless, so a
    # decision starts from millivolts and a long gear step damps it (ss_cold sample 16 stopped with
    # a step too small in the middle of one, after steps of a whole time constant)
    grid = [step_grid([((cycle + 0.5) * PERIOD, (cycle + 0.5) * PERIOD + GRID_LEAD + GRID_LENGTH_TAUS * tau)
                       for cycle in range(cycles)], GRID_TAUS * tau)] if tau is not None else []
    lines = [
        "VSUP vdd 0 {vdd}",
        clock_source(0.0, cycles * PERIOD + 1e-9, run.vdd),
        *grid,
        "RCLK clk_s clk 1k",
        "VRST rst_s 0 {vdd}",
        "RRST rst_s rst_n 1k",
        # The driven inputs get the load of a short wire, as on the chip. With only a few fF of
        # gate on them, runs stopped now and then with a step too small at a clock or reset edge;
        # whether this load prevents that is shown only by the runs that follow it
        f"CCLK clk 0 {INPUT_LOAD}",
        f"CRST rst_n 0 {INPUT_LOAD}",
        ".param " + " ".join(f"b{port}=0" for port in trim_ports().split()),
        # Each trim input is the test code's level plus a step source that moves it to the preset code's
        # level in the preset cycles of a group that has one, and stays at zero otherwise
        *[f"VT{k} {port}_s {port}_p {{vdd*b{port}}}\nVP{k} {port}_p 0 PWL(0 0 1 0)\n"
          f"RT{k} {port}_s {port} 2k\nCT{k} {port} 0 {INPUT_LOAD}"
          for k, port in enumerate(trim_ports().split())],
        *[f"I{source.upper()} out_{source[-1]} 0 PWL(0 0 1 0)" for source in ("test_a", "test_b", "preset_a", "preset_b")],
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        "CBIT bit 0 2f",
        NODE_TIES,
        # Start each group's operating point from the bias nodes of the precharged start, the bias
        # levels of the balanced point and both core nodes at the supply, where the clock holds them;
        # from zero the leakage-held bias nodes fail gmin stepping, and without the core nodes the
        # group at code -1 of ss_cold sample 1 fell back to a transient operating point
        *(nodeset_lines({**(start_levels or {}), "x1.vbias": bias_levels[0], "x1.vcasc": bias_levels[1],
                         "out_a": run.vdd, "out_b": run.vdd})
          if bias_levels else []),
        ".control",
        "set num_threads=1",
        "save v(out_a) v(out_b) v(x1.foot)" + (" v(x1.vbias)" if bias_levels else ""),
    ]
    for group, ((code, preset_code), members) in enumerate(groups.items()):
        bank_a, bank_b = code_bits(code)
        levels = dict(zip(trim_ports().split(), bank_a + bank_b))
        lines += [f"alterparam b{port}={level}" for port, level in levels.items()]
        lines.append("reset")
        for k, points in enumerate(preset_steps(code, preset_code, len(members), run.vdd)):
            values = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
            lines.append(f"alter VP{k} pwl = [ {values} ]")
        for source, points in test_waves([tests[k] for k in members], force).items():
            values = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
            lines.append(f"alter I{source.upper()} pwl = [ {values} ]")
        stop = (FIRST_CYCLE + 2 * len(members)) * PERIOD + 1e-9
        lines += [f"tran 100p {stop:.6g} 0 {SEARCH_MAX_STEP:.6g}", f"write {name}_{group}.raw"]
    lines.append(".endc")
    run.simulate(name, "\n".join(lines))

    outcomes = [None] * len(tests)
    for group, members in enumerate(groups.values()):
        data = measure.read_raw(run.folder / f"{name}_{group}.raw")
        time_axis = data["time"]
        if bias_levels:
            check_bias_level({f"{name}_{group} at 0 s": float(data["v(x1.vbias)"][0])}, bias_levels[0],
                             "the search's operating point")
        releases = rising_edges(time_axis, data["v(x1.foot)"], run.vdd / 2)
        wanted = []
        for position in range(len(members)):
            cycle = FIRST_CYCLE + 2 * position + 1
            inside = [t for t in releases if cycle * PERIOD + PERIOD / 2 <= t < (cycle + 1) * PERIOD]
            if len(inside) != 1:
                raise RuntimeError(f"cycle {cycle} of {name}_{group} has {len(inside)} releases")
            wanted.append(inside[0])
        times, bits = measure.resolve_times(time_axis, data["v(out_a)"], data["v(out_b)"], wanted, run.vdd)
        for index, bit, resolve in zip(members, bits, times):
            outcomes[index] = Outcome(tests[index], int(bit), float(resolve))
    return outcomes


def rising_edges(time_axis, values, level):
    above = values >= level
    found = numpy.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for k in found:
        share = (level - values[k]) / (values[k + 1] - values[k])
        edges.append(time_axis[k] + share * (time_axis[k + 1] - time_axis[k]))
    return edges


def bracket(points):
    """(low, high) around the change of a noiseless sweep of (position, bit) pairs, or None with no change.

    Where the bit changes more than once, as across a step of the trim that goes the
    wrong way, the bracket spans every change: from the last position before the first
    change to the first one after the last. The bit must still fall from 1 to 0 overall.
    """
    chosen = sorted(set(points))
    positions = [position for position, _ in chosen]
    bits = [bit for _, bit in chosen]
    try:
        return measure.flip_code(positions, bits)
    except ValueError as error:
        if str(error).startswith("bit stays"):
            return None
        if not str(error).startswith("non-monotonic") or bits[0] != 1 or bits[-1] != 0:
            raise
    changes = [k for k in range(len(bits) - 1) if bits[k] != bits[k + 1]]
    return positions[changes[0]], positions[changes[-1] + 1]


def clamp(code):
    return max(-255, min(255, int(round(code))))


def interpolate_flip(samples, low, high, tau):
    """Flip between the bracketing positions low and high from their resolve times.

    samples maps position to resolve time in ns. tau, in ns, is refitted from the
    samples where at least three lie off the flip at two distances or more, and
    taken as given otherwise.
    """
    flip = (low + high) / 2
    for _ in range(4):
        try:
            tau = measure.fit_tau(list(samples), list(samples.values()), flip)
        except ValueError:
            pass
        flip = measure.interpolated_flip(low, samples[low], high, samples[high], tau)
    return flip, tau


def find_flips(run, centre, tau_guess, force):
    """Flip code after a 1 and after a 0, with tau, from a noiseless search around centre.

    Returns ({prior: flip}, {prior: tau}, outcomes), or None when the bit does not change
    anywhere in the trim range.
    """
    outcomes = []
    centre = clamp(centre)
    plan = sorted({clamp(centre + offset) for offset in (-2, -1, 0, 1, 2)})
    for run_index in range(1, 7):
        tests = [Test(prior, code) for prior in (1, 0) for code in plan]
        outcomes += cycle_tests(run, f"search{run_index}", tests, force)
        known = sorted({o.test.code for o in outcomes})
        try:
            brackets = {prior: bracket([(o.test.code, o.bit) for o in outcomes if o.test.prior == prior])
                        for prior in (1, 0)}
        except ValueError as error:
            # A step of the trim that goes the wrong way at an end of the codes tried so far:
            # widen the search on both sides until the bit falls from 1 to 0 overall
            if not str(error).startswith("non-monotonic"):
                raise
            plan = sorted({clamp(known[0] - k) for k in (1, 2, 4)} | {clamp(known[-1] + k) for k in (1, 2, 4)})
            continue
        lost = [prior for prior, found in brackets.items() if found is None]
        if lost:
            bits = [o.bit for o in outcomes if o.test.prior == lost[0]]
            # A bit that stays 1 needs higher codes, one that stays 0 lower codes
            edge = known[-1] if bits[0] == 1 else known[0]
            if edge == (255 if bits[0] == 1 else -255):
                return None
            step = 1 if bits[0] == 1 else -1
            plan = sorted({clamp(edge + step * 2 ** k) for k in range(2, 8)})
            continue
        # A bracket is narrowed until every code inside it has been decided
        wide = [found for found in brackets.values() if set(range(found[0] + 1, found[1])) - set(known)]
        if not wide:
            break
        plan = sorted({code for low, high in wide for code in range(low + 1, high)} - set(known))
        if len(plan) > 12:
            plan = sorted({clamp(low + (high - low) * share / 8) for low, high in wide for share in range(1, 8)})
    else:
        raise RuntimeError("the trim search did not narrow within 6 runs")

    flips, taus = {}, {}
    for prior in (1, 0):
        low, high = brackets[prior]
        samples = {o.test.code: o.resolve_ns for o in outcomes if o.test.prior == prior and abs(o.test.code - low) <= 8}
        flips[prior], taus[prior] = interpolate_flip(samples, low, high, tau_guess)
    return flips, taus, outcomes


# Flip test currents

class FlipRequest(NamedTuple):
    """A code and prior bit, and the code that precedes it if any, at which the flipping test current is wanted."""
    prior: int
    code: int
    static: bool = False
    preset_code: Optional[int] = None


def flip_currents(run, requests, guesses, spreads, tau, label, fine, force):
    """Test current at the flip for each request, in A, signed as in Test.

    guesses and spreads give each request's first currents, guess and guess plus or
    minus spread (more points where spreads holds a list of offsets). Every run tests
    all requests still open; a request without a change widens, one with a bracket
    wider than fine narrows. The flip is interpolated between the bracketing currents
    from their resolve times.
    """
    plans = []
    for guess, spread in zip(guesses, spreads):
        offsets = spread if isinstance(spread, (list, tuple)) else (-spread, 0.0, spread)
        plans.append(sorted({guess + offset for offset in offsets}))
    samples = [dict() for _ in requests]
    results = [None] * len(requests)
    for run_index in range(1, 7):
        tests, owners = [], []
        for index, request in enumerate(requests):
            if results[index] is None:
                for current in plans[index]:
                    tests.append(Test(request.prior, request.code, current, request.static, request.preset_code))
                    owners.append(index)
        if not tests:
            break
        for owner, outcome in zip(owners, cycle_tests(run, f"{label}{run_index}", tests, force)):
            samples[owner][outcome.test.current] = (outcome.bit, outcome.resolve_ns)
        for index, found in enumerate(samples):
            if results[index] is not None:
                continue
            currents = sorted(found)
            edges = bracket([(current, found[current][0]) for current in currents])
            width = currents[-1] - currents[0]
            if edges is None:
                # The bit stays 1 below the flip current and 0 above it
                step = max(width, fine)
                plans[index] = ([currents[-1] + step * k for k in (1, 3)] if found[currents[0]][0] == 1
                                else [currents[0] - step * k for k in (1, 3)])
                continue
            low, high = edges
            if high - low > fine:
                times = {current: found[current][1] for current in (low, high)}
                middle, _ = interpolate_flip(times, low, high, tau)
                middle = min(max(middle, low + fine / 4), high - fine / 4)
                plans[index] = [middle - fine / 4, middle + fine / 4]
                continue
            times = {current: time for current, (_, time) in found.items() if low - 4 * fine <= current <= high + 4 * fine}
            results[index], _ = interpolate_flip(times, low, high, tau)
            request = requests[index]
            origin = f" from {request.preset_code}" if request.preset_code is not None else ""
            say(f"{label}: code {request.code}{origin}, prior {request.prior}{', static' if request.static else ''}: "
                f"flip at {results[index] * 1e9:.2f} nA between {low * 1e9:.2f} and {high * 1e9:.2f} nA")
    if None in results:
        raise RuntimeError(f"{label}: the flip currents did not narrow within 6 runs")
    return results
