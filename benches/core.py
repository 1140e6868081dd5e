"""Orcite core bench"""

import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import orcite_bench  # noqa: E402
from orcite_bench import NODE_TIES, PERIOD, ROOT, say, trim_ports  # noqa: E402
from trim import decision_lsb, lsb_over_noise  # noqa: E402

# Blocks around the core that its decks need and the configuration may not list
NEIGHBOURS = ("orcite_bias", "orcite_clkbuf", "orcite_latch")
# Edges of pre_n and foot are searched this long after each clock edge
EDGE_WINDOW = 2e-9
LEVELS_MAX_STEP = 50e-12
# Source impedance of the bench's pre_n and foot, as the project's other bench inputs
PHASE_SOURCE = "1k"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")


# Netlist text

def joined_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nets, model) of a subcircuit instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise ValueError(f"instance without nets or model: '{line}'")
    return words[0], plain[:-1], plain[-1]


def subcircuit_body(text, name):
    """Joined lines between '.subckt name' and its '.ends'."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise RuntimeError(f"no subcircuit {name}")
    return joined_lines(match[1])


def missing_cells(netlist, names):
    """Those of names that the netlist text defines no subcircuit for, in order."""
    return [name for name in names if not re.search(rf"(?im)^\s*\.subckt\s+{name}\s", netlist)]


def neighbour_includes(run, names):
    """.include lines of the project's schematics for those of names that the run's netlist does not hold."""
    absent = missing_cells(run.netlist.read_text(errors="replace"), names)
    return "".join(f'.include "{ROOT / "spice" / f"{name}.spice"}"\n' for name in absent)


def decoupling(text, node):
    """Lines of orcite_bias that decouple node: kit capacitors to a rail and MOS capacitors on a rail."""
    found = []
    for line in subcircuit_body(text, "orcite_bias"):
        parts = instance(line)
        if parts is None:
            continue
        _, nets, model = parts
        others = [net for net in nets if net != node]
        if model.startswith("cap_") and len(nets) == 2 and len(others) == 1 and others[0] in SUPPLIES:
            found.append(line)
        elif model in MOS_MODELS and len(nets) == 4 and nets[1] == node and nets[0] == nets[2] == nets[3] in SUPPLIES:
            found.append(line)
    if not found:
        raise RuntimeError(f"orcite_bias holds no decoupling on {node}")
    return found


# Clock phases

def edge_crossings(time_axis, values, start, vdd, rising, window=EDGE_WINDOW):
    """Times after start of the first edge's 10, 50 and 90% crossings, in the order that the edge passes them.

    The edge is sought within window after start, each crossing after the one
    before it, and each time is interpolated between samples.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != values.shape or time_axis.size < 2:
        raise ValueError("time and values must be matching vectors of at least two samples")
    if numpy.any(numpy.diff(time_axis) < 0) or not numpy.all(numpy.isfinite(values)):
        raise ValueError("a time axis that runs backwards or values that are not finite")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    inside = numpy.nonzero((time_axis >= start) & (time_axis <= start + window))[0]
    fractions = (0.1, 0.5, 0.9) if rising else (0.9, 0.5, 0.1)
    found = []
    position = inside[0] if len(inside) else None
    for fraction in fractions:
        level = fraction * vdd
        crossed = None
        for k in (range(position, inside[-1]) if position is not None else []):
            low, high = values[k], values[k + 1]
            if (low < level <= high) if rising else (low > level >= high):
                crossed = k
                break
        if crossed is None:
            direction = "rising" if rising else "falling"
            raise RuntimeError(f"no {direction} crossing of {fraction:.0%} of the supply within {window * 1e9:g} ns "
                               f"after {start * 1e9:g} ns")
        share = (level - values[crossed]) / (values[crossed + 1] - values[crossed])
        found.append(float(time_axis[crossed] + share * (time_axis[crossed + 1] - time_axis[crossed]) - start))
        position = crossed
    return tuple(found)


def edge_points(start, crossings, vdd, rising):
    """PWL points of an edge through its crossings, carried on to both rails at the slopes of its two halves."""
    first, middle, last = (start + crossing for crossing in crossings)
    if not first <= middle <= last:
        raise ValueError(f"edge crossings {crossings} are out of order")
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    fractions = (0.1, 0.5, 0.9) if rising else (0.9, 0.5, 0.1)
    return [(first - (middle - first) / 4, low), (first, fractions[0] * vdd), (middle, 0.5 * vdd),
            (last, fractions[2] * vdd), (last + (last - middle) / 4, high)]


def phase_points(rise, fall, vdd):
    """One period of pre_n or foot from its edges after the falling and the rising clock edge.

    Follows the clock of orcite_bench.clock_source started at 0: high until
    PERIOD / 2, falling every PERIOD / 2 + k PERIOD and rising every PERIOD + k
    PERIOD. The points run from 0 to 1.5 PERIOD, low at both ends, and repeat
    from the point at PERIOD / 2.
    """
    return [(0.0, 0.0), (PERIOD / 2, 0.0), *edge_points(PERIOD / 2, rise, vdd, True), *edge_points(PERIOD, fall, vdd, False),
            (1.5 * PERIOD, 0.0)]


def phase_source(node, rise, fall, vdd):
    """Bench source of pre_n or foot: its phase waveform in transient, the release level at DC, through PHASE_SOURCE."""
    name = node.upper().replace("_", "")
    text = measure.pwl_source_text(name, f"{node}_source", "VSS", phase_points(rise, fall, vdd))
    text = text.replace(f"I{name} {node}_source VSS PWL(", f"V{name} {node}_source VSS dc {vdd:.6g} PWL(", 1)
    return f"{text} r={PERIOD / 2:.15g}\nR{name} {node}_source {node} {PHASE_SOURCE}"


# Probe subcircuits

def probe_parts():
    """orcite_analog_probe split into its header, its orcite_clkbuf and orcite_bias instances and its other lines.

    The instances come as {model: (name, nets, parameters)}, the other lines
    with their continuations joined.
    """
    lines = joined_lines(orcite_bench.probe_subcircuit())
    header, body = lines[0], lines[1:-1]
    blocks, others = {}, []
    for line in body:
        parts = instance(line)
        if parts and parts[2] in ("orcite_clkbuf", "orcite_bias"):
            if parts[2] in blocks:
                raise RuntimeError(f"orcite_analog holds more than one {parts[2]}")
            blocks[parts[2]] = (parts[0], parts[1], [word for word in line.split() if "=" in word])
        else:
            others.append(line)
    if blocks.get("orcite_clkbuf", (None, []))[1][-2:] != ["pre_n", "foot"]:
        raise RuntimeError("orcite_analog holds no orcite_clkbuf that drives pre_n and foot")
    if blocks.get("orcite_bias", (None, []))[1][-2:] != ["vbias", "vcasc"]:
        raise RuntimeError("orcite_analog holds no orcite_bias that drives vbias and vcasc")
    return header, blocks, others


def neighbour_probe():
    """orcite_analog_probe with a zero-volt source from orcite_bias to each of vbias and vcasc, to read their load."""
    header, blocks, others = probe_parts()
    name, nets, parameters = blocks["orcite_bias"]
    lines = [header, " ".join([name, *nets[:-2], "vbias_out", "vcasc_out", "orcite_bias", *parameters]),
             "VLOADVBIAS vbias_out vbias 0", "VLOADVCASC vcasc_out vcasc 0"]
    name, nets, parameters = blocks["orcite_clkbuf"]
    lines.append(" ".join([name, *nets, "orcite_clkbuf", *parameters]))
    return "\n".join([*lines, *others, ".ends orcite_analog_probe"]) + "\n"


def core_probe(levels, vdd, bias_text):
    """orcite_analog_probe with bench sources in place of orcite_clkbuf and orcite_bias.

    levels holds the edges of pre_n and foot and the open-circuit levels and
    source resistances of vbias and vcasc. Everything else of orcite_analog
    stays: the core, the latch and the wire loads between the blocks.
    """
    header, _, others = probe_parts()
    lines = [
        header,
        "* Bench clock phases",
        phase_source("pre_n", levels["pre_n_rise"], levels["pre_n_fall"], vdd),
        phase_source("foot", levels["foot_rise"], levels["foot_fall"], vdd),
        "* Bench bias",
    ]
    # vbias and vcasc come from the open-circuit levels of orcite_bias at this corner, behind its
    # own output resistance and decoupling, so the bank's unit current is the design's at every
    # corner and supply. A fixed level or current would lose the bias's tracking, over which the
    # unit moves 6 times.
    for node in ("vbias", "vcasc"):
        lines += [f"V{node.upper()} {node}_source VSS dc {levels[node]:.9g}",
                  f"R{node.upper()} {node}_source {node} {levels[node + '_source']:.6g}"]
        lines += [f"XD{line.split(None, 1)[0][1:]} {line.split(None, 1)[1]}" for line in decoupling(bias_text, node)]
    return "\n".join([*lines, *others, ".ends orcite_analog_probe"]) + "\n"


# Neighbour levels

def clock_deck(vdd, extra, control):
    """Deck of orcite_analog_probe at code 0 for one clock cycle from the precharge, with extra lines and control steps."""
    stop = PERIOD + EDGE_WINDOW
    return "\n".join([
        "VSUP vdd 0 {vdd}",
        orcite_bench.clock_source(0.0, stop, vdd),
        "RCLK clk_s clk 1k",
        f"CCLK clk 0 {orcite_bench.INPUT_LOAD}",
        "VRST rst_n 0 {vdd}",
        *[f"VT{k} {port} 0 0" for k, port in enumerate(trim_ports().split())],
        f"X1 vdd 0 clk rst_n {trim_ports()} bit out_a out_b orcite_analog_probe",
        "CBIT bit 0 2f",
        *extra,
        NODE_TIES,
        ".control",
        "set num_threads=1",
        *control,
        "save v(x1.pre_n) v(x1.foot)",
        f"tran 100p {stop:.6g} 0 {LEVELS_MAX_STEP:.6g}",
        "write edges.raw",
        ".endc",
    ])


def phase_edges(run):
    """Edges of pre_n and foot in the last run's edges.raw, as 10, 50 and 90% crossings after the clock's edges."""
    data = measure.read_raw(run.folder / "edges.raw")
    edges = {}
    for node in ("pre_n", "foot"):
        values = data[f"v(x1.{node})"]
        edges[f"{node}_rise"] = edge_crossings(data["time"], values, PERIOD / 2, run.vdd, True)
        edges[f"{node}_fall"] = edge_crossings(data["time"], values, PERIOD, run.vdd, False)
    return edges


def bias_source(level, load, impedance, vdd):
    """Open-circuit level of a bias node in V from its loaded level, the load current that it delivers and its resistance."""
    if not (0 < level < vdd and impedance > 0 and numpy.isfinite(load)):
        raise RuntimeError(f"bias level {level:.4g} V, load {load:.4g} A and source resistance {impedance:.4g} Ohm")
    return level + load * impedance


def neighbour_levels(run):
    """Levels of vbias and vcasc and the edges of pre_n and foot that the neighbours give the core at this corner.

    Runs orcite_analog at code 0: an operating point with the clock high, the
    low-frequency output resistance of the bias at vbias and vcasc, and one
    cycle of the clock. A bias node's bench source is the open-circuit level
    behind that resistance, so that with the core on it the node sits where
    orcite_bias holds it.
    """
    run.probe = neighbour_includes(run, NEIGHBOURS) + neighbour_probe()
    control = ["op"]
    for node in ("vbias", "vcasc"):
        control += [f"let {node}_level = v(x1.{node})", f"print {node}_level",
                    f"let {node}_load = i(v.x1.vload{node})", f"print {node}_load"]
    for node in ("vbias", "vcasc"):
        control += [f"alter @I{node.upper()}[acmag] = 1", "ac lin 1 1 1",
                    f"let {node}_impedance = mag(v(x1.{node}))", f"print {node}_impedance",
                    f"alter @I{node.upper()}[acmag] = 0"]
    extra = [f"I{node.upper()} 0 x1.{node} dc 0 ac 0" for node in ("vbias", "vcasc")]
    text = run.simulate("levels", clock_deck(run.vdd, extra, control))
    names = [f"{node}_{part}" for node in ("vbias", "vcasc") for part in ("level", "load", "impedance")]
    found = measure.figures(text, names)
    levels = phase_edges(run)
    for node in ("vbias", "vcasc"):
        levels[f"{node}_loaded"] = found[f"{node}_level"]
        levels[f"{node}_source"] = found[f"{node}_impedance"]
        levels[node] = bias_source(found[f"{node}_level"], found[f"{node}_load"], found[f"{node}_impedance"], run.vdd)
    return levels


def shifted_edges(wanted, found):
    """Edges moved back by the lag of their 50% crossing at the pins behind the source resistance.

    wanted and found map each edge to its crossings, as edge_crossings gives them.
    """
    moved = {}
    for key, crossings in wanted.items():
        lag = found[key][1] - crossings[1]
        if not abs(lag) < EDGE_WINDOW / 4:
            raise RuntimeError(f"the {key} edge lags by {lag * 1e12:.4g} ps at the core's pin")
        moved[key] = tuple(crossing - lag for crossing in crossings)
    return moved


def core_sources(run, levels):
    """Give run the probe with bench sources, whose edges are moved once so that the core's pins see the neighbours'."""
    bias_text = (ROOT / "spice" / "orcite_bias.spice").read_text()
    includes = neighbour_includes(run, ["orcite_latch"])
    run.probe = includes + core_probe(levels, run.vdd, bias_text)
    run.simulate("pins", clock_deck(run.vdd, [], []))
    wanted = {key: levels[key] for key in ("pre_n_rise", "pre_n_fall", "foot_rise", "foot_fall")}
    found = phase_edges(run)
    moved = shifted_edges(wanted, found)
    run.probe = includes + core_probe({**levels, **moved}, run.vdd, bias_text)
    return max(abs(found[key][1] - wanted[key][1]) for key in wanted)


def main():
    run = orcite_bench.Run()

    # Measure what the neighbours give the core
    say("core: bias levels and clock edges of orcite_bias and orcite_clkbuf")
    levels = neighbour_levels(run)
    for node in ("vbias", "vcasc"):
        print(f"{node}_mv = {levels[node + '_loaded'] * 1e3:.6g}")
        print(f"{node}_source_kohm = {levels[node + '_source'] * 1e-3:.6g}")
    print(f"release_gap_ps = {(levels['foot_rise'][1] - levels['pre_n_rise'][1]) * 1e12:.6g}")

    # Hold the core alone with the bench sources
    # The orcite_latch cell itself loads the core nodes: its input inverters' Miller capacitance
    # depends on the NOR latch that their outputs drive, which kit devices alone would leave out
    say("core: bench sources")
    lag = core_sources(run, levels)
    print(f"source_lag_ps = {lag * 1e12:.6g}")

    # Measure the balanced point
    say("core: balanced point")
    balance = orcite_bench.balanced_point(run)
    print(f"vbias_at_balance_mv = {run.bias_levels[0] * 1e3:.6g}")
    say(f"core: decision LSB around predicted code {balance['predicted_flip']:.1f}")
    decision, _, _ = decision_lsb(run, balance)

    # Report
    print(f"sigma_n_mv = {balance['sigma_n'] * 1e3:.6g}")
    print(f"unit_current_na = {balance['unit_current'] * 1e9:.6g}")
    print(f"lsb_mv = {balance['lsb'] * 1e3:.6g}")
    print(f"decision_lsb_mv = {decision * 1e3:.6g}")
    print(f"decision_over_nominal = {decision / balance['lsb']:.6g}")
    print(f"nominal_lsb_over_noise = {balance['lsb_over_noise']:.6g}")
    print(f"lsb_over_noise = {lsb_over_noise(balance, decision):.6g}")
    print(f"core_cpu_s = {run.cpu_seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
