"""Bench measurement tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

DECK = """\
orcite measure reader check
Vsin in 0 SIN(0 1 1G)
Vstep step 0 PULSE(0 1 1n 1p 1p 100n 200n)
R1 step out 1k
C1 out 0 1p
.control
set num_threads=1
tran 5p 4n 0 5p
write tran_binary.raw
wrdata paired.txt v(in) v(out)
op
write op_then_tran.raw
setplot tran1
write tran_then_op.raw
set appendwrite
write op_then_tran.raw
setplot op1
write tran_then_op.raw
unset appendwrite
dc Vstep 0 1 0.25
write dc_binary.raw
setplot tran1
set filetype=ascii
write tran_ascii.raw
set wr_vecnames
set wr_singlescale
wrdata single.txt v(in) v(out)
meas tran t_half when v(out)=0.5 rise=1
meas tran t_never when v(out)=2 rise=1
.endc
.end
"""


def run_ngspice(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = folder / "deck.cir"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
        text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def approx(expected, rel=1e-6, abs=0.0):
    # Drop pytest's 1e-12 absolute floor, which hides errors in A^2/Hz and ps figures.
    return pytest.approx(expected, rel=rel, abs=abs)


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    log = run_ngspice(folder, DECK)
    return folder, log


def rc_step(time):
    # Delay by half the 1 ps rise, the ramp's centre
    lag = numpy.clip(time - 1e-9 - 0.5e-12, 0, None)
    return 1 - numpy.exp(-lag / 1e-9)


def check_rc_plot(plot):
    time = plot["time"]
    assert time.size > 100
    assert time[-1] == approx(4e-9)
    assert numpy.max(numpy.abs(plot["v(in)"] - numpy.sin(2 * math.pi * 1e9 * time))) < 1e-9
    assert numpy.max(numpy.abs(plot["v(out)"] - rc_step(time))) < 2e-3
    assert numpy.interp(2e-9, time, plot["v(out)"]) == approx(1 - math.exp(-1), abs=2e-3)


# read_raw

def test_read_raw_binary_known_values(spice):
    folder, _ = spice
    plot = measure.read_raw(folder / "tran_binary.raw")
    assert set(plot) == {"time", "v(in)", "v(step)", "v(out)", "i(vsin)", "i(vstep)"}
    check_rc_plot(plot)


def test_read_raw_ascii_matches_binary(spice):
    folder, _ = spice
    text = measure.read_raw(folder / "tran_ascii.raw")
    binary = measure.read_raw(folder / "tran_binary.raw")
    check_rc_plot(text)
    for name in binary:
        assert numpy.allclose(text[name], binary[name], rtol=1e-12, atol=1e-20)


def test_read_raw_dc_sweep(spice):
    folder, _ = spice
    plot = measure.read_raw(folder / "dc_binary.raw")
    sweep = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert numpy.allclose(plot["v(v-sweep)"], sweep, rtol=0, atol=1e-12)
    assert numpy.allclose(plot["v(out)"], sweep, rtol=0, atol=1e-9)
    assert "time" not in plot


@pytest.mark.parametrize("name,has_time", [("op_then_tran.raw", True), ("tran_then_op.raw", False)])
def test_read_raw_takes_last_plot(spice, name, has_time):
    folder, _ = spice
    plot = measure.read_raw(folder / name)
    assert ("time" in plot) == has_time
    if has_time:
        check_rc_plot(plot)
    else:
        assert plot["v(out)"].size == 1
        assert plot["v(in)"][0] == approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_read_raw_truncated_fails(spice, tmp_path, name):
    folder, _ = spice
    data = (folder / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(ValueError):
        measure.read_raw(cut)


def test_read_raw_garbled_count_fails(spice, tmp_path):
    folder, _ = spice
    data = (folder / "tran_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    start = data.index(b"No. Points:")
    end = data.index(b"\n", start)
    garbled.write_bytes(data[:start] + b"No. Points: many" + data[end:])
    with pytest.raises(ValueError, match="(?i)no. points"):
        measure.read_raw(garbled)


def test_read_raw_trailing_junk_fails(spice, tmp_path):
    folder, _ = spice
    junk = tmp_path / "junk.raw"
    junk.write_bytes((folder / "tran_binary.raw").read_bytes() + b"\x01\x02junk")
    with pytest.raises(ValueError):
        measure.read_raw(junk)


def test_read_raw_garbled_case_and_missing_fail(tmp_path):
    with pytest.raises(ValueError, match="variable line"):
        measure.read_raw(CASES / "raw_garbled_header.txt")
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_raw(empty)


# read_wrdata

def test_read_wrdata_paired(spice):
    folder, _ = spice
    data = measure.read_wrdata(folder / "paired.txt", ["v(in)", "V(out)"])
    assert set(data) == {"time", "v(in)", "v(out)"}
    check_rc_plot(data)


def test_read_wrdata_single_scale_with_header(spice):
    folder, _ = spice
    data = measure.read_wrdata(folder / "single.txt", ["v(in)", "v(out)"])
    check_rc_plot(data)
    with pytest.raises(ValueError, match="header"):
        measure.read_wrdata(folder / "single.txt", ["v(out)", "v(in)"])


def test_read_wrdata_single_scale_without_header_fails(spice, tmp_path):
    folder, _ = spice
    bare = tmp_path / "bare.txt"
    bare.write_text("".join((folder / "single.txt").read_text().splitlines(True)[1:]))
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(bare, ["v(in)", "v(out)"])


@pytest.mark.parametrize("name,message", [
    ("wrdata_ragged.txt", "columns"),
    ("wrdata_time_mismatch.txt", "time columns"),
    ("wrdata_text_cell.txt", "garbled"),
])
def test_read_wrdata_bad_cases_fail(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(out_a)", "v(out_b)"])


def test_read_wrdata_wrong_names_missing_and_empty_fail(spice, tmp_path):
    folder, _ = spice
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(folder / "paired.txt", ["v(in)", "v(out)", "v(step)"])
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(in)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(empty, ["v(in)"])


# figures

def test_figures_from_ngspice(spice):
    _, log = spice
    values = measure.figures(log, ["t_half"])
    assert values["t_half"] == approx(1e-9 + math.log(2) * 1e-9, rel=1e-3)
    with pytest.raises(ValueError, match="t_never"):
        measure.figures(log, ["t_half", "t_never"])


def test_figures_case_file():
    text = (CASES / "figures_log.txt").read_text()
    values = measure.figures(text, ["t_resolve", "i_avg", "v(out_a)"])
    assert values == {"t_resolve": 2.95e-10, "i_avg": -2.5e-5, "v(out_a)": 1.2}


def test_figures_last_wins_in_both_orders():
    assert measure.figures("x = 1\nx = 2\n", ["x"]) == {"x": 2.0}
    assert measure.figures("x = 2\nx = 1\n", ["x"]) == {"x": 1.0}
    assert measure.figures("x = failed\nx = 3\n", ["x"]) == {"x": 3.0}
    with pytest.raises(ValueError, match="failed"):
        measure.figures("x = 3\nx = failed\n", ["x"])


def test_figures_ignores_listed_meas_lines():
    text = ".meas tran x when v(a)=0.5 rise=1\nx = 4e-9\n.meas tran x when v(a)=0.5 rise=1\n"
    assert measure.figures(text, ["x"]) == {"x": 4e-9}


@pytest.mark.parametrize("name,message", [
    ("t_late", "failed"),
    ("t_none", "failed"),
    ("t_nan", "nan"),
    ("t_garbled", "garbled"),
    ("t_empty", "garbled"),
    ("t_absent", "missing"),
])
def test_figures_bad_names_fail(name, message):
    text = (CASES / "figures_log.txt").read_text()
    with pytest.raises(ValueError, match=message):
        measure.figures(text, ["t_resolve", name])


# worst

def test_worst_both_orders():
    pairs = [(1.5, "ss"), (3.25, "ff"), (-2.0, "tt")]
    for order in (pairs, pairs[::-1]):
        assert measure.worst(order) == (3.25, "ff")
        assert measure.worst(order, key="min") == (-2.0, "tt")


def test_worst_bad_inputs_fail():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([(1.0, "a")], key="mean")
    with pytest.raises(ValueError):
        measure.worst([(1.0, "a"), (float("nan"), "b")])
    with pytest.raises(ValueError):
        measure.worst([(1.0, "a"), (2.0,)])
    with pytest.raises(ValueError):
        measure.worst([(1.0, "a"), ("high", "b")])


# resolve_times

VDD = 1.2
STEP = 0.25e-9


def ramp(t, t0, t1, v0, v1):
    return numpy.interp(t, [t0, t1], [v0, v1])


def core_waveforms():
    """Four 20 ns cycles with releases at 5, 25, 45 and 65 ns.

    Cycle 1: out_a up 0.6->1.2 over 1..3 ns (0.9 vdd at 2.6 ns), out_b down
    0.6->0 over 0..4 ns (0.1 vdd at 3.2 ns): resolves at 3.2 ns, bit 1.
    Cycle 2: out_a down 0.6->0 over 0..2 ns (1.6 ns), out_b up over
    0.5..3.5 ns (2.9 ns): resolves at 2.9 ns, bit 0. Cycle 3 stays
    metastable with out_a 20 mV higher, cycle 4 with out_b higher.
    """
    time = numpy.arange(0, 80e-9 + STEP / 2, STEP)
    v_a = numpy.full(time.size, 0.6)
    v_b = numpy.full(time.size, 0.6)
    for release, a, b in (
        (5e-9, (1e-9, 3e-9, 0.6, 1.2), (0.0, 4e-9, 0.6, 0.0)),
        (25e-9, (0.0, 2e-9, 0.6, 0.0), (0.5e-9, 3.5e-9, 0.6, 1.2)),
    ):
        cycle = (time >= release) & (time < release + 15e-9)
        local = time[cycle] - release
        v_a[cycle] = ramp(local, *a)
        v_b[cycle] = ramp(local, *b)
    v_a[(time >= 45e-9) & (time < 60e-9)] = 0.61
    v_b[(time >= 65e-9) & (time < 80e-9)] = 0.61
    return time, v_a, v_b


RELEASES = [5e-9, 25e-9, 45e-9, 65e-9]


def test_resolve_times_known_answer():
    time, v_a, v_b = core_waveforms()
    times_ns, bits = measure.resolve_times(time, v_a, v_b, RELEASES, VDD)
    assert numpy.allclose(times_ns, [3.2, 2.9, 10.0, 10.0], atol=1e-9)
    assert list(bits) == [1, 0, 1, 0]
    assert bits.dtype.kind == "i"


def test_resolve_times_swapped_nodes_flip_bits():
    time, v_a, v_b = core_waveforms()
    times_ns, bits = measure.resolve_times(time, v_b, v_a, RELEASES, VDD)
    assert numpy.allclose(times_ns, [3.2, 2.9, 10.0, 10.0], atol=1e-9)
    assert list(bits) == [0, 1, 0, 1]


def test_resolve_times_short_window_caps():
    time, v_a, v_b = core_waveforms()
    times_ns, bits = measure.resolve_times(time, v_a, v_b, RELEASES[:2], VDD, window_ns=3.0)
    assert numpy.allclose(times_ns, [3.0, 2.9], atol=1e-9)
    assert list(bits) == [1, 0]


def test_resolve_times_vdd_scale():
    time, v_a, v_b = core_waveforms()
    times_ns, _ = measure.resolve_times(time, v_a, v_b, RELEASES[:1], 2 * VDD)
    assert times_ns[0] == approx(10.0)


def test_resolve_times_bad_inputs_fail():
    time, v_a, v_b = core_waveforms()
    with pytest.raises(ValueError, match="outside"):
        measure.resolve_times(time, v_a, v_b, [90e-9], VDD)
    with pytest.raises(ValueError, match="outside"):
        measure.resolve_times(time, v_a, v_b, [-1e-9], VDD)
    with pytest.raises(ValueError, match="length"):
        measure.resolve_times(time, v_a[:-1], v_b, RELEASES, VDD)
    with pytest.raises(ValueError, match="non-empty"):
        measure.resolve_times(time, v_a, v_b, [], VDD)
    with pytest.raises(ValueError, match="non-empty"):
        measure.resolve_times([], [], [], RELEASES, VDD)
    with pytest.raises(ValueError, match="past the data"):
        measure.resolve_times(time, v_a, v_b, [75e-9], VDD)
    with pytest.raises(ValueError, match="already resolved"):
        measure.resolve_times(time, v_a, v_b, [12e-9], VDD)
    broken = v_a.copy()
    broken[30] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        measure.resolve_times(time, broken, v_b, RELEASES, VDD)
    with pytest.raises(ValueError, match="vdd"):
        measure.resolve_times(time, v_a, v_b, RELEASES, 0.0)


# flip_code

def test_flip_code_known_answer():
    codes = numpy.arange(-30, 31, 3)
    bits = (codes <= 12).astype(int)
    order = numpy.random.default_rng(4).permutation(codes.size)
    assert measure.flip_code(codes[order], bits[order]) == (12, 15)
    assert measure.flip_code(codes, (codes < -27).astype(int)) == (-30, -27)


def test_flip_code_bad_sweeps_fail():
    codes = numpy.arange(-5, 6)
    with pytest.raises(ValueError, match="stays 1"):
        measure.flip_code(codes, numpy.ones(codes.size, dtype=int))
    with pytest.raises(ValueError, match=r"-2->-1, 1->2, 3->4"):
        measure.flip_code(codes, [1, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0])
    with pytest.raises(ValueError, match="polarity"):
        measure.flip_code(codes, (codes > 0).astype(int))
    with pytest.raises(ValueError, match="0 and 1"):
        measure.flip_code(codes, (codes <= 0).astype(int) * 2)
    with pytest.raises(ValueError, match="length"):
        measure.flip_code(codes, [1, 0])
    with pytest.raises(ValueError, match="repeated"):
        measure.flip_code([1, 1, 2], [1, 1, 0])


# interpolated_flip and fit_tau

TAU = 0.05
FLIP = 17.3


def resolve_model(codes, tau=TAU, flip=FLIP):
    distance = numpy.abs(numpy.asarray(codes, dtype=float) - flip)
    return 1.0 - tau * numpy.log(numpy.where(distance > 0, distance, 1.0))


def test_interpolated_flip_known_answer():
    t_low, t_high = resolve_model([17, 18])
    assert measure.interpolated_flip(17, t_low, 18, t_high, TAU) == approx(FLIP, abs=1e-9)
    t_low, t_high = resolve_model([17, 18], flip=17.8)
    assert measure.interpolated_flip(17, t_low, 18, t_high, TAU) == approx(17.8, abs=1e-9)
    assert measure.interpolated_flip(17, t_low, 18, t_high, 2 * TAU) != approx(17.8, abs=0.05)


def test_interpolated_flip_bad_inputs_fail():
    t_low, t_high = resolve_model([17, 18])
    with pytest.raises(ValueError, match="below"):
        measure.interpolated_flip(18, t_high, 17, t_low, TAU)
    with pytest.raises(ValueError, match="below"):
        measure.interpolated_flip(17, t_low, 17, t_high, TAU)
    with pytest.raises(ValueError, match="tau"):
        measure.interpolated_flip(17, t_low, 18, t_high, 0.0)
    with pytest.raises(ValueError, match="tau"):
        measure.interpolated_flip(17, t_low, 18, t_high, -TAU)
    with pytest.raises(ValueError, match="finite"):
        measure.interpolated_flip(17, float("nan"), 18, t_high, TAU)


def test_fit_tau_known_answer():
    codes = numpy.array([10, 14, 16, 17, 18, 19, 22, 30])
    assert measure.fit_tau(codes, resolve_model(codes), FLIP) == approx(TAU, rel=1e-9)
    codes = numpy.array([5, 9, 11, 12, 13, 15, 20])
    times = resolve_model(codes, tau=0.02, flip=12)
    times[codes == 12] = 99.0
    assert measure.fit_tau(codes, times, 12) == approx(0.02, rel=1e-9)


def test_fit_tau_bad_inputs_fail():
    codes = numpy.array([10, 14, 16, 17, 18, 19, 22, 30])
    times = resolve_model(codes)
    with pytest.raises(ValueError, match="fewer than 3"):
        measure.fit_tau([16, 12, 18], [1.0, 1.0, 1.0], 12)
    with pytest.raises(ValueError, match="slope"):
        measure.fit_tau(codes, 2.0 - times, FLIP)
    with pytest.raises(ValueError, match="one distance"):
        measure.fit_tau([11, 13, 11, 13], [1.0, 1.0, 1.1, 1.1], 12)
    with pytest.raises(ValueError, match="length"):
        measure.fit_tau(codes, times[:-1], FLIP)
    broken = times.copy()
    broken[2] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        measure.fit_tau(codes, broken, FLIP)


# binary_entropy and bit_statistics

def test_binary_entropy_known_values():
    assert measure.binary_entropy(0.5) == approx(1.0)
    assert measure.binary_entropy(0.0) == 0.0
    assert measure.binary_entropy(1.0) == 0.0
    assert measure.binary_entropy(0.11) == approx(0.4999157, abs=1e-6)
    assert measure.binary_entropy(0.25) == approx(0.8112781, abs=1e-6)
    assert measure.binary_entropy(0.75) == approx(0.8112781, abs=1e-6)
    for bad in (-0.1, 1.1, float("nan")):
        with pytest.raises(ValueError):
            measure.binary_entropy(bad)


def test_bit_statistics_hand_counted():
    # Transitions 00 x2, 01 x2, 11 x2, 10 x1
    result = measure.bit_statistics([0, 0, 0, 1, 1, 0, 1, 1])
    assert result["ones_fraction"] == approx(0.5)
    assert result["lag1_correlation"] == approx(1 / 6)
    assert result["entropy"] == approx(1.0)
    expected = 4 / 7 + 3 / 7 * measure.binary_entropy(2 / 3)
    assert result["conditional_entropy"] == approx(expected)
    assert result["conditional_entropy"] == approx(0.964984, abs=1e-6)
    assert result["repeat_probability"] == approx(4 / 7)


def test_bit_statistics_alternating_and_biased():
    result = measure.bit_statistics([0, 1] * 50)
    assert result["lag1_correlation"] == approx(-1.0)
    assert result["conditional_entropy"] == approx(0.0, abs=1e-12)
    assert result["repeat_probability"] == 0.0
    result = measure.bit_statistics([1, 1, 1, 0] * 25)
    assert result["ones_fraction"] == approx(0.75)
    assert result["entropy"] == approx(0.8112781, abs=1e-6)
    result = measure.bit_statistics([0, 0, 0, 1] * 25)
    assert result["ones_fraction"] == approx(0.25)


def test_bit_statistics_constant_sequence():
    for value in (0, 1):
        result = measure.bit_statistics([value] * 10)
        assert result["ones_fraction"] == value
        assert result["lag1_correlation"] == 1.0
        assert result["entropy"] == 0.0
        assert result["conditional_entropy"] == 0.0
        assert result["repeat_probability"] == 1.0


def test_bit_statistics_bad_inputs_fail():
    for bad in ([1], [], [0, 1, 2], [0, 1, numpy.nan], ["0", "1", "1"], [0, 1, -1]):
        with pytest.raises(ValueError):
            measure.bit_statistics(bad)
    with pytest.raises(ValueError, match="undefined"):
        measure.bit_statistics([1, 0, 0, 0])


# integrate_psd and equivalent_current_psd

def test_integrate_psd_white_and_flicker():
    freqs = numpy.logspace(3, 9, 1201)
    white = numpy.full(freqs.size, 1e-20)
    assert measure.integrate_psd(freqs, white, 2e3, 5e8) == approx(1e-20 * (5e8 - 2e3), rel=1e-12)
    flicker = 1e-14 / freqs
    expected = 1e-14 * math.log(5e8 / 2e3)
    assert measure.integrate_psd(freqs, flicker, 2e3, 5e8) == approx(expected, rel=1e-4)


def test_integrate_psd_log_log_edges():
    freqs = numpy.array([1.0, 10.0, 100.0])
    edge = 10 ** 1.5
    expected = (100.0 + edge ** 2) / 2 * (edge - 10.0)
    assert measure.integrate_psd(freqs, freqs ** 2, 10.0, edge) == approx(expected, rel=1e-12)
    expected = (edge ** 2 + 1e4) / 2 * (100.0 - edge)
    assert measure.integrate_psd(freqs, freqs ** 2, edge, 100.0) == approx(expected, rel=1e-12)


def test_integrate_psd_bad_inputs_fail():
    freqs = numpy.logspace(3, 9, 61)
    psd = numpy.full(freqs.size, 1e-20)
    with pytest.raises(ValueError, match="inside the grid"):
        measure.integrate_psd(freqs, psd, 1e2, 1e6)
    with pytest.raises(ValueError, match="inside the grid"):
        measure.integrate_psd(freqs, psd, 1e4, 2e9)
    with pytest.raises(ValueError, match="inside the grid"):
        measure.integrate_psd(freqs, psd, 1e6, 1e4)
    with pytest.raises(ValueError, match="increasing"):
        measure.integrate_psd(freqs[::-1], psd, 1e4, 1e6)
    with pytest.raises(ValueError, match="negative"):
        measure.integrate_psd(freqs, -psd, 1e4, 1e6)
    with pytest.raises(ValueError, match="length"):
        measure.integrate_psd(freqs, psd[:-1], 1e4, 1e6)
    broken = psd.copy()
    broken[10] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        measure.integrate_psd(freqs, broken, 1e4, 1e6)


def test_equivalent_current_psd_flat_and_single_pole():
    freqs = numpy.logspace(3, 11, 4001)
    flat = numpy.full(freqs.size, 1e3)
    expected = 1e-3 ** 2 / (2 * 1e6 * (1e9 - 1e4))
    assert measure.equivalent_current_psd(1e-3, freqs, flat, 1e4, 1e9) == approx(expected, rel=1e-12)

    # Integrate a 1 kohm, 1 GHz pole analytically
    pole = 1e9
    h_mag = 1e3 / numpy.sqrt(1 + (freqs / pole) ** 2)
    gain = 1e6 * pole * (math.atan(1e11 / pole) - math.atan(1e3 / pole))
    s_i = measure.equivalent_current_psd(2e-3, freqs, h_mag, 1e3, 1e11)
    assert s_i == approx(2e-3 ** 2 / (2 * gain), rel=1e-4)
    assert 2 * s_i * gain == approx(2e-3 ** 2, rel=1e-4)


def test_equivalent_current_psd_bad_inputs_fail():
    freqs = numpy.logspace(3, 9, 61)
    flat = numpy.full(freqs.size, 1e3)
    for sigma in (0.0, -1e-3, float("nan")):
        with pytest.raises(ValueError, match="sigma_v"):
            measure.equivalent_current_psd(sigma, freqs, flat, 1e4, 1e8)
    with pytest.raises(ValueError, match="negative"):
        measure.equivalent_current_psd(1e-3, freqs, -flat, 1e4, 1e8)
    with pytest.raises(ValueError, match="zero"):
        measure.equivalent_current_psd(1e-3, freqs, 0 * flat, 1e4, 1e8)
    with pytest.raises(ValueError, match="inside the grid"):
        measure.equivalent_current_psd(1e-3, freqs, flat, 1e2, 1e8)


# noise_pwl, write_pwl and pwl_source_text

PSD = 1e-22
STEP_S = 10e-12


def plateau_values(points, starts):
    """Sample each step in its middle, away from the 1 ps edges."""
    table = numpy.array(points)
    return numpy.interp(starts + STEP_S / 2, table[:, 0], table[:, 1])


def test_noise_pwl_layout():
    (points,) = measure.noise_pwl(3, PSD, STEP_S, [(100e-12, 130e-12)], node_count=1)
    times = [t for t, _ in points]
    values = [v for _, v in points]
    assert len(points) == 9
    assert numpy.allclose(times, [0, 100e-12, 101e-12, 110e-12, 111e-12, 120e-12, 121e-12, 130e-12, 131e-12],
                          rtol=0, atol=1e-18)
    assert values[0] == values[1] == values[-1] == 0.0
    assert values[2] == values[3] and values[4] == values[5] and values[6] == values[7]
    assert len({values[2], values[4], values[6]}) == 3


def test_noise_pwl_sigma_and_independence():
    steps = 20000
    window = (1e-9, 1e-9 + steps * STEP_S)
    node_a, node_b = measure.noise_pwl(7, PSD, STEP_S, [window])
    starts = window[0] + STEP_S * numpy.arange(steps)
    values_a = plateau_values(node_a, starts)
    values_b = plateau_values(node_b, starts)
    sigma = math.sqrt(PSD / (2 * STEP_S))
    assert numpy.std(values_a) == approx(sigma, rel=0.03)
    assert numpy.std(values_b) == approx(sigma, rel=0.03)
    assert abs(numpy.mean(values_a)) < 0.05 * sigma
    assert abs(numpy.corrcoef(values_a, values_b)[0, 1]) < 0.05


def test_noise_pwl_low_frequency_psd():
    steps = 16384
    (points,) = measure.noise_pwl(11, PSD, STEP_S, [(0.0, steps * STEP_S)], node_count=1)
    table = numpy.array(points)

    # Sample the waveform four times per step
    spacing = STEP_S / 4
    time = numpy.arange(4 * steps) * spacing
    current = numpy.interp(time, table[:, 0], table[:, 1])
    spectrum = 2 * spacing / time.size * numpy.abs(numpy.fft.rfft(current)) ** 2
    freqs = numpy.fft.rfftfreq(time.size, spacing)
    low = (freqs > 0) & (freqs < 0.05 / STEP_S)
    assert numpy.count_nonzero(low) > 500
    assert numpy.mean(spectrum[low]) == approx(PSD, rel=0.1)


def test_noise_pwl_seeds():
    windows = [(0.0, 1e-9), (2e-9, 3e-9)]
    first = measure.noise_pwl(5, PSD, STEP_S, windows)
    assert first == measure.noise_pwl(5, PSD, STEP_S, windows)
    assert first != measure.noise_pwl(6, PSD, STEP_S, windows)
    assert first[0] != first[1]


def test_noise_pwl_windows():
    # Give windows out of order and touching
    (points,) = measure.noise_pwl(1, PSD, STEP_S, [(2e-9, 2.1e-9), (1e-9, 1.1e-9), (1.1e-9, 1.2e-9)],
                                  node_count=1)
    table = numpy.array(points)
    assert numpy.all(numpy.diff(table[:, 0]) > 0)
    assert numpy.interp(0.5e-9, table[:, 0], table[:, 1]) == 0.0
    assert numpy.interp(1.5e-9, table[:, 0], table[:, 1]) == 0.0
    assert numpy.interp(2.5e-9, table[:, 0], table[:, 1]) == 0.0
    middles = 1e-9 + STEP_S * (numpy.arange(20) + 0.5)
    assert numpy.all(numpy.interp(middles, table[:, 0], table[:, 1]) != 0.0)
    assert table[-1, 0] == approx(2.1e-9 + 1e-12)


def test_noise_pwl_bad_inputs_fail():
    with pytest.raises(ValueError, match="overlaps"):
        measure.noise_pwl(1, PSD, STEP_S, [(0.0, 1e-9), (0.5e-9, 2e-9)])
    with pytest.raises(ValueError, match="overlaps"):
        measure.noise_pwl(1, PSD, STEP_S, [(0.5e-9, 2e-9), (0.0, 1e-9)])
    with pytest.raises(ValueError, match="no windows"):
        measure.noise_pwl(1, PSD, STEP_S, [])
    with pytest.raises(ValueError, match="shorter"):
        measure.noise_pwl(1, PSD, STEP_S, [(0.0, 5e-12)])
    with pytest.raises(ValueError, match="psd"):
        measure.noise_pwl(1, 0.0, STEP_S, [(0.0, 1e-9)])
    with pytest.raises(ValueError, match="edge"):
        measure.noise_pwl(1, PSD, 1e-12, [(0.0, 1e-9)])
    with pytest.raises(ValueError, match="node_count"):
        measure.noise_pwl(1, PSD, STEP_S, [(0.0, 1e-9)], node_count=0)
    with pytest.raises(ValueError, match="valid"):
        measure.noise_pwl(1, PSD, STEP_S, [(-1e-9, 1e-9)])
    with pytest.raises(ValueError, match="pairs"):
        measure.noise_pwl(1, PSD, STEP_S, [(0.0, 1e-9, 2e-9)])
    with pytest.raises(ValueError, match="pairs"):
        measure.noise_pwl(1, PSD, STEP_S, [("start", 1e-9)])


def test_write_pwl_round_trip(tmp_path):
    (points,) = measure.noise_pwl(2, PSD, STEP_S, [(1e-6, 1e-6 + 1e-9)], node_count=1)
    path = tmp_path / "noise_a.txt"
    measure.write_pwl(points, path)
    table = numpy.loadtxt(path)
    assert table.shape == (len(points), 2)
    assert numpy.allclose(table, points, rtol=1e-8, atol=0)
    assert numpy.all(numpy.diff(table[:, 0]) > 0)
    with pytest.raises(ValueError):
        measure.write_pwl([], path)
    with pytest.raises(ValueError, match="increase"):
        measure.write_pwl([(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)], path)
    with pytest.raises(ValueError, match="pairs"):
        measure.write_pwl([(0.0, 0.0, 1.0)], path)


def test_pwl_source_text_format():
    (points,) = measure.noise_pwl(2, PSD, STEP_S, [(0.0, 0.5e-9)], node_count=1)
    text = measure.pwl_source_text("noise_a", "out_a", "0", points)
    lines = text.split("\n")
    assert len(lines) > 5
    assert lines[0].startswith("Inoise_a out_a 0 PWL(")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 200 for line in lines)
    assert text.endswith(")")
    body = text.split("PWL(", 1)[1].rstrip(")").replace("\n+", " ")
    numbers = numpy.array([float(token) for token in body.split()]).reshape(-1, 2)
    assert numpy.allclose(numbers, points, rtol=1e-8, atol=0)
    with pytest.raises(ValueError, match="netlist word"):
        measure.pwl_source_text("noise a", "out_a", "0", points)
    with pytest.raises(ValueError):
        measure.pwl_source_text("noise_a", "out_a", "0", [])


def test_pwl_source_runs_in_ngspice(tmp_path):
    (points,) = measure.noise_pwl(9, 1e-18, 100e-12, [(0.2e-9, 5.2e-9)], node_count=1)
    source = measure.pwl_source_text("noise", "0", "sense", points)
    run_ngspice(tmp_path, "\n".join([
        "pwl source check",
        source,
        "Rload sense 0 1k",
        ".control",
        "set num_threads=1",
        "tran 10p 6n 0 10p",
        "write noise.raw",
        ".endc",
        ".end",
        "",
    ]))
    plot = measure.read_raw(tmp_path / "noise.raw")
    table = numpy.array(points)
    middles = 0.2e-9 + 100e-12 * (numpy.arange(50) + 0.5)
    expected = 1e3 * numpy.interp(middles, table[:, 0], table[:, 1])
    simulated = numpy.interp(middles, plot["time"], plot["v(sense)"])
    assert numpy.std(expected) > 0
    assert numpy.allclose(simulated, expected, rtol=1e-6, atol=1e-9 * numpy.std(expected))
