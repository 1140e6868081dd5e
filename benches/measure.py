"""Bench measurements"""

import math
import re

import numpy

EDGE_S = 1e-12
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
LINE_LIMIT = 200


# Simulator output files

def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, with real data.

    Returns {vector name lower-cased: numpy array}. A file holding several
    plots (written with appendwrite) gives the last plot only. Raises
    ValueError on a missing, truncated or garbled file, on complex data, on
    a plot without points and on values that are not finite.
    """
    data = _read_bytes(path)
    plot = None
    position = _skip_space(data, 0)
    while position < len(data):
        plot, position = _raw_plot(data, position, path)
        position = _skip_space(data, position)
    if plot is None:
        raise ValueError(f"{path}: empty raw file")
    return plot


def _read_bytes(path):
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error}") from error


def _skip_space(data, position):
    while position < len(data) and data[position:position + 1].isspace():
        position += 1
    return position


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise ValueError(f"{path}: truncated raw header")
    return data[position:end].decode("latin-1").strip(), end + 1


def _header_count(fields, key, path):
    if key not in fields:
        raise ValueError(f"{path}: raw header has no '{key}' line")
    try:
        count = int(fields[key])
    except ValueError:
        raise ValueError(f"{path}: garbled '{key}': {fields[key]!r}") from None
    if count < 1:
        raise ValueError(f"{path}: '{key}' is {count}")
    return count


def _raw_plot(data, position, path):
    # Parse the header
    fields = {}
    names = []
    while True:
        line, position = _header_line(data, position, path)
        if not line:
            continue
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_count(fields, "no. variables", path)
            for index in range(count):
                line, position = _header_line(data, position, path)
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise ValueError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not separator:
            raise ValueError(f"{path}: garbled raw header line {line!r}")
        fields[key] = value.strip()

    # Check the header
    count = _header_count(fields, "no. variables", path)
    points = _header_count(fields, "no. points", path)
    if len(names) != count:
        raise ValueError(f"{path}: raw header lists no variables")
    if len(set(names)) != count:
        raise ValueError(f"{path}: repeated vector names")
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data is not supported")

    # Read the values
    if key == "binary":
        # ngspice writes doubles in host byte order, little-endian on x86 and ARM.
        size = points * count * 8
        if position + size > len(data):
            raise ValueError(f"{path}: truncated binary data")
        table = numpy.frombuffer(data, "<f8", points * count, position)
        table = table.reshape(points, count)
        position += size
    else:
        table, position = _ascii_values(data, position, points, count, path)
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    plot = {name: table[:, i].copy() for i, name in enumerate(names)}
    return plot, position


def _ascii_values(data, position, points, count, path):
    # Each point is its index followed by one value per vector.
    wanted = points * (count + 1)
    tokens = []
    while len(tokens) < wanted:
        if position >= len(data):
            raise ValueError(f"{path}: truncated ASCII data")
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        tokens.extend(data[position:end].decode("latin-1").split())
        position = end + 1
    if len(tokens) != wanted:
        raise ValueError(f"{path}: garbled ASCII data")
    table = numpy.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} has index {row[0]!r}")
        try:
            table[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise ValueError(f"{path}: garbled values at point {point}") from None
    return table, position


def read_wrdata(path, names):
    """Read ngspice wrdata text output.

    Columns are time, value, time, value, ... (one pair per name). The
    wr_singlescale layout time, value, value, ... is taken only with its
    wr_vecnames header, since without one it can pass for pairs of fewer
    names. A header must match the names. Returns {'time': ..., name
    lower-cased: ...}. Raises ValueError on a missing, empty, ragged or
    garbled file.
    """
    names = [str(name).lower() for name in names]
    if not names:
        raise ValueError("no vector names given")
    try:
        with open(path, encoding="latin-1") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error}") from error
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    # Check the header
    width = 2 * len(names)
    if not _is_number(lines[0][0]):
        header = [token.lower() for token in lines[0]]
        paired = [token for name in names for token in ("time", name)]
        if header == ["time"] + names:
            width = len(names) + 1
        elif header != paired:
            raise ValueError(f"{path}: header {lines[0]} does not match {names}")
        lines = lines[1:]
        if not lines:
            raise ValueError(f"{path}: no data below the header")

    # Parse the table
    if len(lines[0]) != width:
        raise ValueError(f"{path}: {len(lines[0])} columns for {len(names)} names")
    table = numpy.empty((len(lines), width))
    for row, tokens in enumerate(lines):
        if len(tokens) != width:
            raise ValueError(f"{path}: row {row + 1} has {len(tokens)} columns")
        try:
            table[row] = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}: garbled row {row + 1}") from None
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")

    # Split the columns
    if width == 2 * len(names):
        for i in range(1, len(names)):
            if not numpy.array_equal(table[:, 0], table[:, 2 * i]):
                raise ValueError(f"{path}: time columns differ")
        columns = table[:, 1::2]
    else:
        columns = table[:, 1:]
    result = {"time": table[:, 0].copy()}
    for i, name in enumerate(names):
        result[name] = columns[:, i].copy()
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def figures(text, names):
    """Parse 'name = number' lines of ngspice print, meas or echo output.

    The last occurrence of each name wins, including an ngspice line that
    reports the measurement as failed. Returns {name: float}. Raises
    ValueError if a name is missing, failed, not finite or garbled.
    """
    if not names:
        raise ValueError("no figure names given")
    wanted = {str(name).lower(): name for name in names}
    found = {}
    assignment = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*)$")
    failure = re.compile(
        r"^\s*(?:error:\s*measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed\b)",
        re.IGNORECASE)
    for line in text.splitlines():
        match = assignment.match(line)
        if match and match.group(1).lower() in wanted:
            tokens = match.group(2).split()
            found[match.group(1).lower()] = tokens[0] if tokens else ""
            continue
        match = failure.match(line)
        if match:
            failed = (match.group(1) or match.group(2)).lower()
            if failed in wanted:
                found[failed] = "failed"

    # Convert the values
    result = {}
    for key, name in wanted.items():
        if key not in found:
            raise ValueError(f"figure {name!r} is missing")
        token = found[key]
        if token.lower().startswith("failed"):
            raise ValueError(f"figure {name!r} failed")
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"figure {name!r} is garbled: {token!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name!r} is {token}")
        result[name] = value
    return result


def worst(values, key="max"):
    """Return the (value, where) pair with the largest or smallest value.

    key is 'max' or 'min'; a tie goes to the first pair. Raises ValueError
    on an empty list, a garbled pair or a value that is not finite.
    """
    if key not in ("max", "min"):
        raise ValueError(f"key must be 'max' or 'min', not {key!r}")
    pairs = list(values)
    if not pairs:
        raise ValueError("no values to pick from")
    best = None
    for pair in pairs:
        try:
            value, where = pair
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"garbled pair {pair!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"value at {where!r} is {value}")
        if best is None or (value > best[0] if key == "max" else value < best[0]):
            best = (value, where)
    return best


# Resolve time and trim

def _vector(values, label):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty 1-D array")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{label} has values that are not finite")
    return array


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive, not {value}")
    return value


def resolve_times(time, v_a, v_b, releases, vdd, window_ns=10.0):
    """Resolve time of the core after each release.

    time in s, node voltages in V, release times in s. The resolve time is
    the first moment, found by linear interpolation between samples, at
    which one node is at or above 0.9*vdd and the other at or below
    0.1*vdd. A release not resolved by release + window_ns counts as
    exactly window_ns, with its bit the sign of v_a - v_b at the window
    end. Returns (times_ns float array, bits int array, 1 where out_a is
    high). Raises ValueError on unequal, empty or non-finite arrays, a
    release outside the data, nodes already resolved at release, an
    unresolved window that runs past the data and a tie at the window end.
    """
    time = _vector(time, "time")
    v_a = _vector(v_a, "v_a")
    v_b = _vector(v_b, "v_b")
    releases = _vector(releases, "releases")
    vdd = _positive(vdd, "vdd")
    window_ns = _positive(window_ns, "window_ns")
    if not time.size == v_a.size == v_b.size:
        raise ValueError("time, v_a and v_b differ in length")
    if time.size < 2 or numpy.any(numpy.diff(time) < 0):
        raise ValueError("time must hold at least 2 non-decreasing samples")
    high = HIGH_FRACTION * vdd
    low = LOW_FRACTION * vdd

    times_ns = numpy.empty(releases.size)
    bits = numpy.empty(releases.size, dtype=int)
    for n, release in enumerate(releases):
        if release < time[0] or release >= time[-1]:
            raise ValueError(f"release at {release} s lies outside the data")

        # Cut the window
        end = release + window_ns * 1e-9
        inside = (time > release) & (time < end)
        t = numpy.concatenate(([release], time[inside], [min(end, time[-1])]))
        a = numpy.interp(t, time, v_a)
        b = numpy.interp(t, time, v_b)
        a_high = (a >= high) & (b <= low)
        b_high = (b >= high) & (a <= low)
        resolved = a_high | b_high
        if resolved[0]:
            raise ValueError(f"nodes already resolved at release {release} s")

        # Count an unresolved window
        if not resolved.any():
            if end > time[-1]:
                raise ValueError(f"release at {release} s runs past the data")
            if a[-1] == b[-1]:
                raise ValueError(f"nodes tie at the window end after {release} s")
            times_ns[n] = window_ns
            bits[n] = int(a[-1] > b[-1])
            continue

        # Interpolate the later crossing
        k = int(numpy.argmax(resolved))
        upper, lower = (a, b) if a_high[k] else (b, a)
        t_up = _crossing(t, upper, k, high) if upper[k - 1] < high else t[k - 1]
        t_down = _crossing(t, lower, k, low) if lower[k - 1] > low else t[k - 1]
        times_ns[n] = (max(t_up, t_down) - release) * 1e9
        bits[n] = int(a_high[k])
    return times_ns, bits


def _crossing(t, v, k, level):
    if v[k] == v[k - 1]:
        return t[k]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def flip_code(codes, bits):
    """Find where the bit changes in a noiseless trim sweep.

    With a positive code the bank pulls out_a down, so the bits are 1 at low
    codes and 0 at high codes. Returns (low_code, high_code), the adjacent
    pair of swept codes around the change. Raises ValueError with no
    change, with more than one change (naming where), with a change from 0
    to 1 (reversed polarity), on repeated codes and on bits other than 0/1.
    """
    codes = _vector(codes, "codes")
    bits = _bits(bits)
    if codes.size != bits.size:
        raise ValueError("codes and bits differ in length")
    order = numpy.argsort(codes, kind="stable")
    codes = codes[order]
    bits = bits[order]
    if numpy.any(numpy.diff(codes) == 0):
        raise ValueError("repeated codes in the sweep")

    changes = numpy.nonzero(numpy.diff(bits))[0]
    if changes.size == 0:
        raise ValueError(f"bit stays {bits[0]} over codes {codes[0]:g}..{codes[-1]:g}")
    if changes.size > 1:
        where = ", ".join(f"{codes[i]:g}->{codes[i + 1]:g}" for i in changes)
        raise ValueError(f"non-monotonic sweep: bit changes at {where}")
    i = changes[0]
    if bits[i] == 0:
        raise ValueError(
            f"bit rises from 0 to 1 at {codes[i]:g}->{codes[i + 1]:g}: polarity reversed")
    return _code(codes[i]), _code(codes[i + 1])


def _code(value):
    return int(value) if float(value).is_integer() else float(value)


def interpolated_flip(code_low, t_low, code_high, t_high, tau_ns):
    """Flip code k between two bracketing codes, from their resolve times.

    Near the flip t = t0 - tau*ln|c - k|, so exp(-(t_low - t_high)/tau)
    = (k - code_low)/(code_high - k). Times and tau in ns. The codes need
    not differ by one, but code_low must be below code_high. Raises
    ValueError on tau <= 0, unordered codes and non-finite inputs.
    """
    tau_ns = _positive(tau_ns, "tau_ns")
    values = [float(v) for v in (code_low, t_low, code_high, t_high)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"inputs that are not finite: {values}")
    code_low, t_low, code_high, t_high = values
    if not code_low < code_high:
        raise ValueError(f"code_low {code_low:g} is not below code_high {code_high:g}")
    ratio = math.exp(-(t_low - t_high) / tau_ns)
    return (code_low + ratio * code_high) / (1.0 + ratio)


def fit_tau(codes, times_ns, flip):
    """Regeneration time constant tau in ns from a trim sweep.

    Least-squares slope of resolve time against ln|c - flip| over codes not
    equal to flip; tau = -slope. Raises ValueError with fewer than 3 usable
    points, a single distance from the flip, or a slope that is not
    negative.
    """
    codes = _vector(codes, "codes")
    times_ns = _vector(times_ns, "times_ns")
    flip = float(flip)
    if not math.isfinite(flip):
        raise ValueError(f"flip is {flip}")
    if codes.size != times_ns.size:
        raise ValueError("codes and times_ns differ in length")
    usable = codes != flip
    if numpy.count_nonzero(usable) < 3:
        raise ValueError("fewer than 3 codes away from the flip")
    x = numpy.log(numpy.abs(codes[usable] - flip))
    y = times_ns[usable]
    spread = x - x.mean()
    if not numpy.any(spread != 0):
        raise ValueError("all codes sit at one distance from the flip")
    slope = numpy.sum(spread * (y - y.mean())) / numpy.sum(spread ** 2)
    if not slope < 0:
        raise ValueError(f"resolve time does not fall away from the flip (slope {slope:g})")
    return float(-slope)


# Bit quality

def _bits(bits):
    array = numpy.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty 1-D array")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"bits of type {array.dtype} are not 0/1")
    if not numpy.all((array == 0) | (array == 1)):
        raise ValueError("bits hold values other than 0 and 1")
    return array.astype(int)


def binary_entropy(p):
    """Binary Shannon entropy in bits; 0 at p = 0 or 1."""
    p = float(p)
    if not 0.0 <= p <= 1.0:
        raise ValueError(f"probability {p} is outside [0, 1]")
    if p in (0.0, 1.0):
        return 0.0
    return float(-p * math.log2(p) - (1 - p) * math.log2(1 - p))


def bit_statistics(bits):
    """Statistics of a bit sequence.

    Returns a dict of ones_fraction, lag1_correlation (Pearson of b[n] and
    b[n+1]), entropy (binary entropy of the ones fraction, bits),
    conditional_entropy (H(b[n] | b[n-1]) from the transition counts, bits)
    and repeat_probability (P(b[n] = b[n-1])). A constant sequence gets a
    correlation of 1.0. Raises ValueError on fewer than 2 bits, values
    other than 0/1, and when only one of b[:-1] and b[1:] is constant,
    where the correlation is undefined.
    """
    bits = _bits(bits)
    if bits.size < 2:
        raise ValueError("fewer than 2 bits")
    previous = bits[:-1]
    following = bits[1:]

    # Correlate neighbours
    if numpy.all(bits == bits[0]):
        correlation = 1.0
    elif numpy.all(previous == previous[0]) or numpy.all(following == following[0]):
        raise ValueError("lag-1 correlation undefined: one side is constant")
    else:
        correlation = float(numpy.corrcoef(previous, following)[0, 1])

    # Count transitions
    counts = numpy.zeros((2, 2))
    numpy.add.at(counts, (previous, following), 1)
    conditional = 0.0
    for state in (0, 1):
        total = counts[state].sum()
        if total:
            weight = total / counts.sum()
            conditional += weight * binary_entropy(counts[state, 1] / total)

    ones = float(bits.mean())
    return {
        "ones_fraction": ones,
        "lag1_correlation": correlation,
        "entropy": binary_entropy(ones),
        "conditional_entropy": float(conditional),
        "repeat_probability": float(numpy.trace(counts) / counts.sum()),
    }


# Noise

def integrate_psd(freqs, psd, f_low, f_high):
    """Integral of a one-sided PSD over [f_low, f_high].

    Trapezoid rule on the given grid, with the band-edge values interpolated
    in log-log. Raises ValueError if the band is outside the grid, the grid
    is not increasing and positive, or the PSD is negative or not finite.
    """
    freqs = _vector(freqs, "freqs")
    psd = _vector(psd, "psd")
    f_low = float(f_low)
    f_high = float(f_high)
    if freqs.size != psd.size or freqs.size < 2:
        raise ValueError("freqs and psd must match in length, at least 2")
    if freqs[0] <= 0 or numpy.any(numpy.diff(freqs) <= 0):
        raise ValueError("freqs must be positive and increasing")
    if numpy.any(psd < 0):
        raise ValueError("psd has negative values")
    if not freqs[0] <= f_low < f_high <= freqs[-1]:
        raise ValueError(
            f"band {f_low:g}..{f_high:g} Hz is not inside the grid "
            f"{freqs[0]:g}..{freqs[-1]:g} Hz")

    inside = (freqs > f_low) & (freqs < f_high)
    f = numpy.concatenate(([f_low], freqs[inside], [f_high]))
    edges = [_loglog(freqs, psd, f_low), _loglog(freqs, psd, f_high)]
    p = numpy.concatenate((edges[:1], psd[inside], edges[1:]))
    return float(numpy.sum((p[1:] + p[:-1]) * numpy.diff(f)) / 2)


def _loglog(freqs, psd, f):
    i = int(numpy.searchsorted(freqs, f))
    if freqs[i] == f:
        return psd[i]
    f0, f1 = freqs[i - 1], freqs[i]
    p0, p1 = psd[i - 1], psd[i]

    # A zero PSD value has no logarithm, so that interval falls back to linear.
    if p0 <= 0 or p1 <= 0:
        return p0 + (p1 - p0) * (f - f0) / (f1 - f0)
    fraction = math.log(f / f0) / math.log(f1 / f0)
    return math.exp(math.log(p0) + fraction * math.log(p1 / p0))


def equivalent_current_psd(sigma_v, freqs, h_mag, f_low, f_high):
    """White one-sided current PSD S_i in A^2/Hz matching a differential rms.

    S_i is injected independently at each of the two core nodes, each seen
    through |H(f)| (ohms) at the differential output, so sigma_v^2 =
    2 * S_i * integral of |H|^2 over the band. Raises ValueError on
    sigma_v <= 0, a negative |H|, a zero integral and bad band or grid.
    """
    sigma_v = _positive(sigma_v, "sigma_v")
    h_mag = _vector(h_mag, "h_mag")
    if numpy.any(h_mag < 0):
        raise ValueError("h_mag has negative values")
    gain = integrate_psd(freqs, h_mag ** 2, f_low, f_high)
    if gain <= 0:
        raise ValueError("|H|^2 integrates to zero over the band")
    return sigma_v ** 2 / (2 * gain)


def noise_pwl(seed, psd, step_s, windows, node_count=2):
    """Piecewise-constant noise currents for independent nodes.

    Inside each (start, end) window in seconds the current steps every
    step_s through independent Gaussian values with sigma =
    sqrt(psd / (2 * step_s)), so the low-frequency one-sided PSD of the
    staircase is psd (A^2/Hz). Each step edge is two points 1 ps apart, and
    the current is 0 outside the windows and before the first edge at
    time 0. A window holds as many whole steps as fit. Returns one list of
    (time, value) points per node, drawn in node order from
    numpy.random.default_rng(seed). Raises ValueError on overlapping or
    empty windows, a window shorter than a step, psd <= 0 and step_s not
    above the edge time.
    """
    psd = _positive(psd, "psd")
    step_s = _positive(step_s, "step_s")
    if step_s <= EDGE_S:
        raise ValueError(f"step_s {step_s:g} s is not above the {EDGE_S:g} s edge")
    if int(node_count) != node_count or node_count < 1:
        raise ValueError(f"node_count must be a positive integer, not {node_count}")
    sigma = math.sqrt(psd / (2 * step_s))

    # Plan the windows
    try:
        spans = sorted((float(start), float(end)) for start, end in windows)
    except (TypeError, ValueError):
        raise ValueError(f"windows {windows!r} are not (start, end) pairs") from None
    plan = []
    for window in spans:
        start, end = window
        if not (math.isfinite(start) and math.isfinite(end)) or start < 0:
            raise ValueError(f"window {window} is not a valid time span")
        steps = math.floor((end - start) / step_s + 1e-9)
        if steps < 1:
            raise ValueError(f"window {window} is shorter than one step")
        if plan and start < plan[-1][2]:
            raise ValueError(f"window {window} overlaps the one before")
        plan.append((start, steps, end))
    if not plan:
        raise ValueError("no windows")

    rng = numpy.random.default_rng(seed)
    waveforms = []
    for _ in range(int(node_count)):
        # List the step edges
        edges = []
        for start, steps, _end in plan:
            # A window starting within an edge time of the last one's close
            # drops that return to zero, stretching the last step slightly.
            if edges and start - edges[-1][0] < EDGE_S:
                edges.pop()
            values = rng.normal(0.0, sigma, steps)
            edges.extend(zip(start + step_s * numpy.arange(steps), values))
            edges.append((start + step_s * steps, 0.0))

        # Draw two points per edge
        points = [(0.0, 0.0)]
        level = 0.0
        for time, value in edges:
            if time > points[-1][0]:
                points.append((float(time), level))
            points.append((float(time + EDGE_S), float(value)))
            level = float(value)
        waveforms.append(points)
    return waveforms


def _check_points(points):
    points = list(points)
    if not points:
        raise ValueError("no PWL points")
    table = numpy.array(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError("PWL points must be (time, value) pairs")
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError("PWL points that are not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ValueError("PWL times must increase")
    return table


def write_pwl(points, path):
    """Write (time, value) points as a two-column text file."""
    table = _check_points(points)
    with open(path, "w") as handle:
        for time, value in table:
            handle.write(f"{time:.15g} {value:.9g}\n")


def pwl_source_text(name, node_plus, node_minus, points):
    """ngspice current source 'I<name> n+ n- PWL(t1 v1 ...)'.

    Long point lists continue on '+' lines of at most 200 characters. The
    text has no trailing newline.
    """
    for label, word in (("name", name), ("node_plus", node_plus), ("node_minus", node_minus)):
        if not str(word) or any(letter.isspace() or letter in "()=" for letter in str(word)):
            raise ValueError(f"{label} {word!r} is not a single netlist word")
    table = _check_points(points)
    lines = [f"I{name} {node_plus} {node_minus} PWL("]
    for time, value in table:
        pair = f"{time:.15g} {value:.9g}"
        if len(lines[-1]) + 1 + len(pair) > LINE_LIMIT:
            lines.append("+")
        lines[-1] += pair if lines[-1].endswith("(") else " " + pair
    if len(lines[-1]) + 1 > LINE_LIMIT:
        lines.append("+ )")
    else:
        lines[-1] += ")"
    return "\n".join(lines)
