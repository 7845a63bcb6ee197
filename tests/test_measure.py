"""Tests of benches/measure.py and benches/plot_lock.py."""

import argparse
import math
import re
import struct
from pathlib import Path

import numpy as np
import pytest

import measure
import plot_lock
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
LEVEL = VDD / 2
T = 2.5e-9                   # 400 MHz, the lock and jitter rows' frequency
TAU = 20e-12                 # tanh edge: 10-90 % in 2 atanh(0.8) TAU = 44 ps, a CMOS port's edge
H_MIN, H_MAX = 0.5e-12, 6e-12  # non-uniform steps, under the jitter bench's T/200 = 12.5 ps
HYST = 0.2                   # Schmitt band 0.8..1.0 V


def interp_bound(h=H_MAX, tau=TAU):
    """Largest error of a crossing time found by linear interpolation on a tanh edge, steps <= h.

    For f = A (1 + tanh(t / tau)) the linear interpolant p on a step h is off by at most
    M h^2 / 8, with M = max |f''| = 4 A / (3 sqrt(3) tau^2). Where p crosses the level, f is
    within that of it, and f's slope within h of its centre is at least (A / tau) sech^2(h / tau),
    so the time error is at most (4 / (3 sqrt 3)) h^2 cosh^2(h / tau) / (8 tau): 0.19 ps here.
    """
    return 4 / (3 * math.sqrt(3)) * h ** 2 * math.cosh(h / tau) ** 2 / (8 * tau)


B = interp_bound()


def sample_times(stop, seed):
    """Time points 0..stop with steps drawn uniformly from H_MIN..H_MAX (fixed seed)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(H_MIN, H_MAX, int(stop / H_MIN * 0.3) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    assert t[-1] > stop
    return t[t <= stop]


def clock(t, rises, falls):
    """0..VDD clock whose level crossings are exactly the given rising and falling edge times.

    Each sample follows the tanh of its nearest edge; edges are hundreds of TAU apart, so where the
    nearest edge changes both tanh are 1 to within double precision and the waveform is smooth.
    """
    times = np.concatenate([rises, falls])
    sign = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times)
    times, sign = times[order], sign[order]
    i = np.clip(np.searchsorted(times, t), 1, len(times) - 1)
    near = np.where(t - times[i - 1] < times[i] - t, i - 1, i)
    return LEVEL * (1 + sign[near] * np.tanh((t - times[near]) / TAU))


T0 = 1.5e-9   # first reference edge: leaves room for fb edges up to 1.25 ns early
N = 60        # cycles


def ref_rises():
    return T0 + T * np.arange(N)


def two_clocks(fb_rises, high=T / 2, seed=1):
    """Sampled ext_clk (edges ref_rises) and int_clk (rising edges fb_rises), both high `high`."""
    t = sample_times(T0 + N * T + 1.5e-9, seed)
    ext = clock(t, ref_rises(), ref_rises() + high)
    fb = clock(t, fb_rises, fb_rises + high)
    return t, ext, fb


def write_wrdata(path, names, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter="  ",
               header="".join(f" {name:<15}" for name in names), comments="")


# ---------------------------------------------------------------------------------------------
# Reading wrdata


def test_read_good_file_and_names():
    waves = measure.read_wrdata(CASES / "good.txt")
    assert list(waves) == ["time", "v(ext_clk)", "v(int_clk)"]
    assert np.array_equal(waves.time, [0, 10e-12, 20e-12, 25e-12])
    assert np.array_equal(waves["v(ext_clk)"], [0, 0.9, 1.8, 1.8])
    assert waves["ext_clk"] is waves["v(ext_clk)"]   # ngspice's v(...) may be left out
    assert waves["V(INT_CLK)"] is waves["v(int_clk)"]
    with pytest.raises(MeasureError, match=r"no column 'vcp_p'; the file has time, v\(ext_clk\), v\(int_clk\)"):
        waves["vcp_p"]


def test_read_round_trip_of_generated_clock(tmp_path):
    t, ext, fb = two_clocks(ref_rises() + 37e-12)
    path = tmp_path / "run.txt"
    write_wrdata(path, ["time", "v(ext_clk)", "v(int_clk)"], [t, ext, fb])
    waves = measure.read_wrdata(path)
    assert waves.time.size == t.size
    # %.8e keeps 9 digits: times to 1e-8 relative (2 fs at 200 ns), voltages to 2e-8 V.
    assert np.allclose(waves.time, t, rtol=1e-8, atol=0)
    assert np.allclose(waves["int_clk"], fb, rtol=0, atol=2e-8)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", r"empty file"),
    ("header_only.txt", r"header only, no data rows"),
    ("no_header.txt", r"missing header: line 1 is numbers"),
    ("ragged.txt", r"ragged row: line 3 has 2 values, the header has 3 names"),
    ("nan.txt", r"line 3, column 'v\(ext_clk\)': nan \(not a finite number\)"),
    ("inf.txt", r"line 3, column 'v\(int_clk\)': -inf \(not a finite number\)"),
    ("non_number.txt", r"line 3, column 'v\(int_clk\)': '1.8O000000e\+00' is not a number"),
    ("decreasing.txt", r"time does not increase at line 4 \(t = 1e-11 after 2e-11\)"),
    ("repeated_time.txt", r"time does not increase at line 4 \(t = 1e-11 after 1e-11\)"),
    ("no_singlescale.txt", r"header repeats time \(written without 'set wr_singlescale'\?\)"),
    ("appended.txt", r"line 4, column 'time': 'time' is not a number"),
])
def test_read_garbled_files(case, message):
    with pytest.raises(MeasureError, match=message) as raised:
        measure.read_wrdata(CASES / case)
    assert case in str(raised.value)   # every message names the file
    assert isinstance(raised.value, ValueError)


def test_read_missing_file_is_os_error(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------------------------
# Edges and phase error


@pytest.mark.parametrize("offset", [37e-12, -53e-12, 1.2e-9, -1.2e-9, 0.0])
def test_phase_error_known_offsets_both_orders(offset):
    """fb late (+37 ps, +1.2 ns) and early (-53 ps, -1.2 ns): each error is the offset, with the
    sign fb late = positive, within one interpolation bound for each of the two edges."""
    t, ext, fb = two_clocks(ref_rises() + offset)
    ref_edges = measure.edges(t, ext, LEVEL, "rise", HYST)
    fb_edges = measure.edges(t, fb, LEVEL, "rise", HYST)
    assert np.allclose(ref_edges, ref_rises(), rtol=0, atol=B)
    for period in (None, T):
        error = measure.phase_error(ref_edges, fb_edges, period)
        assert error.size == N
        assert np.abs(error - offset).max() <= 2 * B


def test_falling_edges_and_extra_fb_edges():
    """Falling edges carry the offset too; fb edges outside the reference run are left unpaired."""
    fb_rises = T0 + T * np.arange(-1, N + 1) - 53e-12
    t, ext, fb = two_clocks(fb_rises)
    ref_edges = measure.edges(t, ext, LEVEL, "fall", HYST)
    fb_edges = measure.edges(t, fb, LEVEL, "fall", HYST)
    assert fb_edges.size == N + 2
    assert np.abs(measure.phase_error(ref_edges, fb_edges) + 53e-12).max() <= 2 * B


def test_phase_error_pairs_the_nearest_edge():
    """An fb edge 0.7 T after each ref edge is 0.3 T before the next: the error is -0.3 T, and the
    first ref edge (its fb edge would be 0.3 T before it) has none within half a period."""
    ref = ref_rises()
    fb = ref + 0.7 * T
    assert np.allclose(measure.phase_error(ref[1:], fb), -0.3 * T, rtol=0, atol=1e-21)
    with pytest.raises(MeasureError, match=r"no feedback edge within half a period \(1.25e-09\) of reference "
                                           r"edge 0 at t = 1.5e-09 \(the nearest is \+1.75e-09 away\)"):
        measure.phase_error(ref, fb)


def test_needed_delay_reads_start_error_above_pi():
    """int_clk 0.3 T after ext_clk needs 0.7 T more delay: a phase error of 252 degrees (> pi)."""
    ref = ref_rises()
    needed = measure.needed_delay(ref, ref[:-1] + 0.3 * T)
    assert np.allclose(needed / T * 360, 252, rtol=0, atol=1e-9)


def test_jitter_of_known_peak_to_peak():
    """fb edges jittered by a seeded sequence rescaled to exactly 12 ps pk-pk around +20 ps: the
    measured pk-pk is 12 ps within 4 bounds (two edges at each of the two extremes)."""
    rng = np.random.default_rng(7)
    u = rng.uniform(size=N)
    jitter = 12e-12 * (u - u.min()) / (u.max() - u.min()) - 6e-12
    t, ext, fb = two_clocks(ref_rises() + 20e-12 + jitter)
    error = measure.phase_error(measure.edges(t, ext, LEVEL), measure.edges(t, fb, LEVEL))
    assert abs(measure.peak_to_peak(error) - 12e-12) <= 4 * B
    last = measure.window(error, 32)
    assert np.array_equal(last, error[-32:])
    # A mean is off by no more than its worst term: 2 bounds.
    assert abs(measure.window_mean(error, 32, start=10) - (20e-12 + jitter[10:42].mean())) <= 2 * B


def test_missing_fb_edge():
    """One int_clk pulse dropped: strict pairing names the reference edge; strict=False gives NaN there."""
    fb_rises = np.delete(ref_rises() + 37e-12, 25)
    t, ext, fb = two_clocks(fb_rises)
    ref_edges, fb_edges = measure.edges(t, ext, LEVEL), measure.edges(t, fb, LEVEL)
    assert fb_edges.size == N - 1
    with pytest.raises(MeasureError, match=r"within half a period .* of reference edge 25 at t = 6.400\d*e-08 .*missing edges"):
        measure.phase_error(ref_edges, fb_edges)
    loose = measure.phase_error(ref_edges, fb_edges, strict=False)
    assert np.flatnonzero(np.isnan(loose)).tolist() == [25]
    assert np.nanmax(np.abs(loose - 37e-12)) <= 2 * B


def test_missing_reference_edge():
    ref = np.delete(ref_rises(), 10)
    with pytest.raises(MeasureError, match=r"reference edges 9 and 10 are 5e-09 apart, not about one period "
                                           r"\(2.5e-09\): a reference edge is missing"):
        measure.phase_error(ref, ref_rises())


@pytest.mark.parametrize("ref, fb, period, message", [
    ([], [1e-9], None, r"no reference edges"),
    ([1e-9], [], None, r"no feedback edges"),
    ([1e-9], [1e-9], None, r"one reference edge: give the period"),
    ([1e-9, 3.5e-9], [1e-9], -1.0, r"period must be positive"),
    ([3.5e-9, 1e-9], [1e-9], None, r"reference edges do not increase at index 1"),
    ([1e-9, np.nan], [1e-9], None, r"reference edges hold NaN or inf"),
])
def test_phase_error_bad_input(ref, fb, period, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_error(ref, fb, period)


def pwl(points, extra_seed=3):
    """A piecewise-linear waveform (times in ps) sampled non-uniformly, its corners among the
    samples, so that every sampled segment lies on one line and interpolation is exact."""
    times = np.array([p[0] for p in points]) * 1e-12
    t = np.union1d(sample_times(times[-1], extra_seed), times)
    return t, np.interp(t, times, [p[1] for p in points])


RUNT = [(0, 0), (100, 0), (200, 1.8), (1000, 1.8), (1100, 0),          # edge pair: rise 150, fall 1050
        (1500, 0), (1550, 0.95), (1600, 0),                              # runt: past the level, short of 1.0 V
        (2000, 0), (2100, 0.95), (2150, 0.85), (2250, 1.8),              # stalled rise: last crossing counts
        (2300, 0.85), (2350, 1.8),                                       # ringing dip to 0.85 V, above 0.8 V
        (3000, 1.8), (3100, 0), (3500, 0)]                               # fall 3050


def test_runt_and_ringing_give_no_edge():
    t, v = pwl(RUNT)
    # Exact up to rounding: the crossing lies on one linear segment (1e-20 s for times of 1e-9 s).
    rises = measure.edges(t, v, LEVEL, "rise", HYST)
    assert np.allclose(rises, [150e-12, 2150e-12 + 100e-12 * 0.05 / 0.95], rtol=0, atol=1e-20)
    falls = measure.edges(t, v, LEVEL, "fall", HYST)
    assert np.allclose(falls, [1050e-12, 3050e-12], rtol=0, atol=1e-20)
    # With no hysteresis worth the name the runt, the stall and the dip each count: 5 rises, 5 falls.
    assert measure.edges(t, v, LEVEL, "rise", 1e-6).size == 5
    assert measure.edges(t, v, LEVEL, "fall", 1e-6).size == 5


def test_no_edge_from_the_starting_level():
    """A signal that starts high has no rising edge at t = 0; one that starts between the bounds none either."""
    t, v = pwl([(0, 1.8), (100, 1.8), (200, 0), (400, 0.95), (500, 0.95)])
    assert measure.edges(t, v, LEVEL, "rise", HYST).size == 0
    assert np.allclose(measure.edges(t, v, LEVEL, "fall", HYST), [150e-12], rtol=0, atol=1e-20)


@pytest.mark.parametrize("kwargs, message", [
    (dict(kind="up"), r"kind must be 'rise' or 'fall', not 'up'"),
    (dict(hysteresis=0), r"hysteresis positive"),
    (dict(hysteresis=-0.1), r"hysteresis positive"),
])
def test_edges_bad_arguments(kwargs, message):
    t, v = pwl(RUNT)
    with pytest.raises(MeasureError, match=message):
        measure.edges(t, v, LEVEL, **kwargs)


def test_edges_bad_waveform():
    with pytest.raises(MeasureError, match=r"time does not increase at sample 2"):
        measure.edges([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError, match=r"NaN or inf"):
        measure.edges([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasureError, match=r"one length"):
        measure.edges([0, 1, 2], [0, 1], 0.5)


# ---------------------------------------------------------------------------------------------
# Duty cycle, periods, frequency


def test_duty_cycle_period_frequency():
    """A 40 % clock: each high time and period is off by at most 2 bounds, so each duty cycle by at
    most (2 B + 0.4 * 2 B) / T < 3 B / T (2e-4 here)."""
    t, ext, _ = two_clocks(ref_rises(), high=0.4 * T)
    duties = measure.duty_cycles(t, ext, LEVEL, HYST)
    assert duties.size == N - 1
    assert np.abs(duties - 0.4).max() <= 3 * B / T
    assert abs(measure.duty_cycle(t, ext, LEVEL, HYST) - 0.4) <= 3 * B / T
    rises = measure.edges(t, ext, LEVEL)
    assert np.abs(measure.periods(rises) - T).max() <= 2 * B
    # Frequency over N-1 periods: relative error at most 2 B / ((N - 1) T).
    assert abs(measure.frequency(rises) / 400e6 - 1) <= 2 * B / ((N - 1) * T)


def test_duty_cycle_ignores_runts_and_needs_whole_cycles():
    t, v = pwl(RUNT)
    # One cycle, rise 150 ps to rise 2155.26 ps, high until 1050 ps: exact on linear segments.
    rise2 = 2150e-12 + 100e-12 * 0.05 / 0.95
    assert measure.duty_cycle(t, v, LEVEL, HYST) == pytest.approx(900e-12 / (rise2 - 150e-12), abs=1e-9)
    t, v = pwl([(0, 0), (100, 0), (200, 1.8), (300, 1.8)])
    with pytest.raises(MeasureError, match=r"two rising edges \(found 1\)"):
        measure.duty_cycle(t, v, LEVEL, HYST)
    with pytest.raises(MeasureError, match=r"a period needs two edges"):
        measure.periods([1e-9])
    with pytest.raises(MeasureError, match=r"no edges"):
        measure.frequency([])


def test_windows_and_peak_to_peak_refuse_bad_input():
    with pytest.raises(MeasureError, match=r"window of 64 from index -14 does not fit in 50 values"):
        measure.window(np.zeros(50), 64)
    with pytest.raises(MeasureError, match=r"window of 32 from index 30 does not fit in 50 values"):
        measure.window_mean(np.zeros(50), 32, start=30)
    with pytest.raises(MeasureError, match=r"no values"):
        measure.peak_to_peak([])
    with pytest.raises(MeasureError, match=r"values hold NaN or inf \(at index 1\)"):
        measure.peak_to_peak([1.0, np.nan])


# ---------------------------------------------------------------------------------------------
# Lock and settling


def decaying_errors(n):
    """500 ps e^(-k/20) plus a 3 ps alternation: |e_k| <= 80 ps first holds for good at k = 37.
    Odd k: 500 e^(-k/20) - 3 <= 80 from k >= 20 ln(500/83) = 35.9, so k = 37 (e_37 = 75.6 ps);
    even k: 500 e^(-k/20) + 3 <= 80 from k >= 20 ln(500/77) = 37.4, so k = 38; e_36 = 85.6 ps."""
    k = np.arange(n)
    return (500 * np.exp(-k / 20) + 3 * (-1.0) ** k) * 1e-12


def test_lock_from_known_cycle():
    assert measure.lock(decaying_errors(200), 80e-12, 64) == (True, 37)
    glitched = decaying_errors(200)
    glitched[150] = -120e-12                 # one cycle out at 150: holds only from 151, 49 cycles
    assert measure.lock(glitched, 80e-12, 64) == (False, 151)
    longer = np.concatenate([glitched, np.zeros(20)])
    assert measure.lock(longer, 80e-12, 64) == (True, 151)     # 69 cycles >= 64
    out_at_end = decaying_errors(200)
    out_at_end[-1] = 81e-12
    assert measure.lock(out_at_end, 80e-12, 64) == (False, None)
    with pytest.raises(MeasureError, match=r"lock over the last 64 cycles needs 64 errors \(got 40\)"):
        measure.lock(decaying_errors(40), 80e-12, 64)


def test_settle_on_exponential():
    """e_k = 12 ps + 300 ps e^(-k/15): the means of the 32-cycle windows at k and k+32 differ by
    A S e^(-k/tau) (1 - q), S = (1 - q) / (32 (1 - e^(-1/tau))), q = e^(-32/tau); that is below
    1 ps first at k = ceil(tau ln(A S (1 - q) / 1 ps)), and the bench measures from k + 64."""
    tau, amplitude, tol = 15.0, 300e-12, 1e-12
    k = np.arange(300)
    errors = 12e-12 + amplitude * np.exp(-k / tau)
    q = math.exp(-32 / tau)
    s = (1 - q) / (32 * (1 - math.exp(-1 / tau)))
    first = math.ceil(tau * math.log(amplitude * s * (1 - q) / tol))
    assert first == 71   # 15 ln(112.96) = 70.9
    found = measure.settle(errors, tol)
    assert found.settled and found.cycle == first + 64
    assert found.diff == pytest.approx(amplitude * s * (1 - q) * math.exp(-first / tau), rel=1e-9)
    assert 0 < found.diff <= tol
    later = measure.settle(errors, tol, min_cycles=100)       # at least 5 / beta cycles first
    assert later.cycle == 100 + 64 and later.diff < found.diff


def test_settle_refuses_or_reports():
    k = np.arange(200)
    drift = 0.1e-12 * k   # 0.1 ps a cycle: successive 32-cycle means always 3.2 ps apart
    result = measure.settle(drift, 1e-12)
    assert not result.settled and result.cycle is None
    assert result.diff == pytest.approx(3.2e-12, rel=1e-9)
    with pytest.raises(MeasureError, match=r"settling needs 10 \+ 2 x 32 errors \(got 70\)"):
        measure.settle(np.zeros(70), 1e-12, min_cycles=10)


# ---------------------------------------------------------------------------------------------
# Printed figures

# The project's figure form, "name = number", as the benches print it.
FIGURE_FORM = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@pytest.mark.parametrize("value, text", [
    (-12.5, "-12.5"), (True, "1"), (0, "0"), (np.float64(1.23456789e-5), "1.23457e-05"), (400.0, "400"),
    (-0.0, "0"),
])
def test_figure_line(capsys, value, text):
    measure.figure("offset_ps", value)
    line = capsys.readouterr().out
    assert line == f"offset_ps = {text}\n"
    match = FIGURE_FORM.match(line)
    assert match[1] == "offset_ps" and NUMBER.fullmatch(match[2]) and not match[3].strip()


@pytest.mark.parametrize("name, value, message", [
    ("offset_ps", float("nan"), r"figure offset_ps is nan: not measured"),
    ("offset_ps", float("inf"), r"figure offset_ps is inf: not measured"),
    ("offset ps", 1.0, r"figure name 'offset ps' is not a word"),
    ("offset_ps", "fast", r"'fast' is not a number"),
])
def test_figure_refuses(capsys, name, value, message):
    with pytest.raises(MeasureError, match=message):
        measure.figure(name, value)
    assert capsys.readouterr().out == ""


def test_note_never_reads_as_figure(capsys):
    measure.note("vdd = 1.8\ncorner tt\n  plot1.offset_ps = 3")
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["# vdd = 1.8", "# corner tt", "#   plot1.offset_ps = 3"]
    assert not any(FIGURE_FORM.match(line) for line in lines)


# ---------------------------------------------------------------------------------------------
# plot_lock


LOCK_NAMES = ["time", "v(ext_clk)", "v(int_clk)", "v(vcp_p)", "v(vcp_n)",
              "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)", "v(inv)", "v(locked)"]


def lock_run(path, cycles=80):
    """A made-up lock run: int_clk 400 ps late decaying to 10 ps, taps 4 then 7, inv from cycle 5,
    locked from cycle 50; returns the int_clk errors it was built with."""
    k = np.arange(cycles)
    late = 10e-12 + 390e-12 * np.exp(-k / 8)
    t = np.arange(0, 1.5e-9 + cycles * T, 10e-12)
    ref = 1.5e-9 + T * k
    x = (t - 1.5e-9) / T
    vd = 0.3 * (1 - np.exp(-np.clip(x, 0, None) / 8))
    taps = np.where(x < 20, 4, 7)
    bits = [VDD * (((taps - 1) >> b) & 1) for b in range(4)]
    columns = [t, clock(t, ref, ref + T / 2), clock(t, ref + late, ref + late + T / 2),
               0.8 + vd / 2, 0.8 - vd / 2, *bits, VDD * (x >= 5), VDD * (x >= 50)]
    write_wrdata(path, LOCK_NAMES, columns)
    return late


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plot_lock_writes_small_png(tmp_path, capsys):
    late = lock_run(tmp_path / "lock.txt")
    data = plot_lock.lock_data(measure.read_wrdata(tmp_path / "lock.txt"),
                               argparse.Namespace(
                                   ext="ext_clk", int="int_clk", vcp_p="vcp_p", vcp_n="vcp_n",
                                   sel="sel0,sel1,sel2,sel3", inv="inv", locked="locked"))
    cycles, error_ps, _, vd, taps, inv, locked, period = data
    # 10 ps uniform steps: interp_bound(10 ps) = 0.54 ps an edge, two edges a cycle.
    assert np.abs(error_ps - late * 1e12).max() <= 2 * interp_bound(10e-12) * 1e12
    assert period == pytest.approx(T, abs=2 * interp_bound(10e-12))
    assert set(np.unique(taps)) == {4, 7} and inv.max() == 1 and locked.max() == 1
    out = tmp_path / "lock.png"
    assert plot_lock.main([str(tmp_path / "lock.txt"), "-o", str(out)]) == 0
    width, height = png_size(out)
    assert width <= 800 and height <= 600
    assert out.stat().st_size < 150_000
    assert not any(FIGURE_FORM.match(line) for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("case, message", [
    ("ragged.txt", r"ragged row: line 3"),
    ("empty.txt", r"empty file"),
    ("nan.txt", r"not a finite number"),
])
def test_plot_lock_garbled(tmp_path, capsys, case, message):
    out = tmp_path / "out.png"
    assert plot_lock.main([str(CASES / case), "-o", str(out)]) == 2
    assert re.search(r"^plot_lock: .*" + message, capsys.readouterr().err)
    assert not out.exists()


def test_plot_lock_missing_column_and_no_clock(tmp_path, capsys):
    lock_run(tmp_path / "lock.txt")
    assert plot_lock.main([str(tmp_path / "lock.txt"), "--locked", "lock_flag", "-o", str(tmp_path / "a.png")]) == 2
    assert "no column 'lock_flag'" in capsys.readouterr().err
    assert plot_lock.main([str(CASES / "good.txt"), "-o", str(tmp_path / "b.png")]) == 2
    assert "ext_clk has 1 rising edges: not a clock" in capsys.readouterr().err


def test_held_high_reads_the_logic_flag():
    t, flag = pwl([(0, 0), (1000, 0), (1010, 1.8), (2000, 1.8), (2005, 1.0), (2010, 1.8), (3000, 1.8)])
    assert measure.held_high(t, flag, LEVEL, 1.01e-9)          # the dip to 1.0 V stays above 0.9 V
    assert not measure.held_high(t, flag, LEVEL, 1.0e-9)       # at 1000 ps the flag is still low
    with pytest.raises(MeasureError, match=r"no sample at or after t = 4e-09 \(the run ends at 3e-09\)"):
        measure.held_high(t, flag, LEVEL, 4e-9)


RUSAGE = """Transient iterations = {iterations}
Circuit Equations = 4483
Transient timepoints = {points}
Accepted timepoints = 944
Rejected timepoints = 180
Transient iterations for the last time point = 0
Transient analysis time = 81.5286
"""


@pytest.mark.parametrize("first, last", [((900, 4100), (1125, 5786)), ((1125, 5786), (900, 4100))])
def test_solver_work_reads_the_last_report(first, last):
    log = ("progress 1e-07 locked 0 cal_fail 0\n"
           + RUSAGE.format(points=first[0], iterations=first[1])
           + "echo checkpoint\n"
           + RUSAGE.format(points=last[0], iterations=last[1]) + "bench_done\n")
    work = measure.solver_work(log)
    assert work == measure.Work(timepoints=last[0], iterations=last[1])


@pytest.mark.parametrize("log, message", [
    ("Transient analysis time = 81.5\nbench_done\n", "rusage all"),
    (RUSAGE.format(points=1125, iterations=5786).replace("Transient iterations = 5786\n", ""),
     "Transient iterations"),
    (RUSAGE.format(points="1.1e3", iterations=5786), "not a count"),
    (RUSAGE.format(points=1125, iterations=""), "not a count"),
])
def test_solver_work_garbled(log, message):
    with pytest.raises(MeasureError, match=message):
        measure.solver_work(log)
