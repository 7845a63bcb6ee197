"""Tests of benches/coarse.py on synthetic delay tables."""

import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

import coarse
from coarse import LineTable, coarse_lock, fallback_lock, frequency_grid, overlap_min
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
P = [10.0 * i for i in range(11)]   # 11 control points, 0..100 %

# Delays are linear in p, so the module's interpolation is exact on them. The working below
# writes T for the period, t_e = (D + inv T/2) mod T and (e, l) for (early, late).


def table(td, d0=500.0, p_c=50.0, W=None, z=0.0, shift1=0.0, td1=None, lag=140.0):
    """A table dict: D[inv][k](p) = d0 + k td(p) (+ shift1 for inv 1; td1 instead of td for inv 1
    if given), W = 1.35 td(p_c) unless given, z and lag's threshold at p_c, vd falling 6 mV a %
    from +0.3 V."""
    cell = {0: td, 1: td1 or td}
    return {
        "p": list(P),
        "vd": [0.3 - 0.006 * p for p in P],
        "D": {inv: {k: [d0 + k * cell[inv](p) + inv * shift1 for p in P] for k in range(1, 17)}
              for inv in (0, 1)},
        "W": 1.35 * td(p_c) if W is None else W,
        "z": z,
        "p_c": p_c,
        "lag": lag,
    }


def line(**kw):
    return LineTable(**table(**kw))


def pct(td, td0, slope):
    """p where td0 + slope p = td (a line whose td is linear in p)."""
    return (td - td0) / slope


# The ideal line: td(p) = 300 (0.55 + 0.95 p/100) = 165 + 2.85 p ps; td_c = td(50) = 307.5 ps,
# td(20) = 222, td(80) = 393, td(100) = 450; W(p_c) = 1.35 * 307.5 = 415.125 ps, z = 0.
# At the centre D(k) = 500 + 307.5 k: 4 taps 1730, 5: 2037.5, 6: 2345, 7: 2652.5, 8: 2960 ps.
IDEAL_TD = lambda p: 300 * (0.55 + 0.95 * p / 100)   # noqa: E731


def ideal_pct(td):
    return pct(td, 165.0, 2.85)


@pytest.fixture
def ideal():
    return line(td=IDEAL_TD)


# ---------------------------------------------------------------------------------------------
# Wide mode on the ideal line

@pytest.mark.parametrize("f, taps, inv, lag, lock_td, back", [
    # 250 MHz, T = 4000: t_e(4,0) = 1730 < T/2 -> early -> inv 1; t_e(4,1) = 3730: (0,0);
    # t_e(5,1) = 4037.5 mod T = 37.5: (1,0), lag 37.5 under 140 -> FINE; 500 + 5 td = 2000:
    # td = 300.
    (250, 5, 1, 37.5, 300.0, False),
    # 375 MHz, T = 2666.67: t_e(4,0) = 1730 >= T/2: inv 0; (4) 1730 - 415 < T/2: (0,1);
    # (5) 2037.5, (6) 2345, (7) 2652.5: (0,0); (8) 2960 - T = 293.33: (1,0) with lag past 140:
    # back to 7 taps, 14.17 ps early; 500 + 7 td = T.
    (375, 7, 0, 2652.5 - 1e6 / 375, (1e6 / 375 - 500) / 7, True),
    # 400 MHz, T = 2500: inv 0; (4) 1730, (5) 2037.5, (6) 2345: (0,0); (7) 152.5: (1,0) with
    # lag past 140: back to 6 taps, 155 ps early; 500 + 6 td = 2500: td = 333.33.
    (400, 6, 0, -155.0, 2000 / 6, True),
    # 500 MHz, T = 2000: inv 0; (4) 1730: (0,0) (1730 - 415 = 1315 >= T/2); (5) 37.5: (1,0);
    # 500 + 5 td = 2000: td = 300.
    (500, 5, 0, 37.5, 300.0, False),
])
def test_ideal_line_taps_inv_and_lock_points(ideal, f, taps, inv, lag, lock_td, back):
    r = coarse_lock(ideal, f)
    assert (r.state, r.taps, r.inv, r.stepped_back) == ("FINE", taps, inv, back)
    assert r.lag_ps == pytest.approx(lag, abs=1e-9)
    assert r.lock_pct == pytest.approx(ideal_pct(lock_td), abs=1e-9)
    assert r.locks_in_band
    # At 250 and 500 MHz: td = 300 -> p = 135 / 2.85 = 47.368 %; 375 MHz: 309.52 ps, 50.710 %;
    # 400 MHz: 59.064 %.
    assert {250: 47.368, 375: 50.710, 400: 59.064, 500: 47.368}[f] == pytest.approx(r.lock_pct, abs=1e-3)


def test_step_back_follows_lags_threshold(ideal):
    # 400 MHz reads (1,0) at 7 taps with t_e = 152.5 ps: a threshold just above it keeps 7 taps
    r = coarse_lock(line(td=IDEAL_TD, lag=153.0), 400)
    assert (r.taps, r.stepped_back) == (7, False) and r.lag_ps == pytest.approx(152.5)
    assert r.lock_pct == pytest.approx(ideal_pct(2000 / 7), abs=1e-9)
    r = coarse_lock(line(td=IDEAL_TD, lag=152.5), 400)           # on the threshold: lag = 1
    assert (r.taps, r.stepped_back) == (6, True)
    assert "taps 6 (one tap back)" in r.describe()


def test_no_step_back_below_four_taps():
    # shift1 = -1000 ps at 500 MHz cancels the inversion's T/2, so 4 taps read the same edge
    # either way: t_e(4) = 970 + 4 * 307.5 = 2200 mod 2000 = 200 ps, early -> inv 1, then (1,0)
    # with lag past 140 at the first count: FINE at 4 taps, 200 ps late.
    r = coarse_lock(line(td=IDEAL_TD, d0=970.0, shift1=-1000.0), 500)
    assert (r.state, r.taps, r.inv, r.stepped_back) == ("FINE", 4, 1, False)
    assert r.lag_ps == pytest.approx(200.0, abs=1e-9)


def test_lag_from_a_negative_zero_is_negative(ideal):
    # z = -50 ps, 335.57 MHz (T = 2980): t_e(4,0) = 1730, (1780 mod T) >= T/2: inv 0; taps 4..7
    # are (0,x); t_e(8,0) = 2960 = T - 20: early (2960 + 50 - T = 30 < T/2), not late: FINE with
    # int 20 ps early, so the loop raises the delay: 500 + 8 td = 2980, td = 310, p = 50.877 %.
    r = coarse_lock(line(td=IDEAL_TD, z=-50.0), 1e6 / 2980)
    assert (r.state, r.taps, r.inv) == ("FINE", 8, 0)
    assert r.lag_ps == pytest.approx(-20.0, abs=1e-9)
    assert r.lock_pct == pytest.approx(ideal_pct(310.0), abs=1e-9)
    assert r.lock_pct > 50.0


def test_too_fast_ends_in_fail_too_fast():
    # A window of 1100 ps >= T/2 = 1000 at 500 MHz (R8's case). t_e(4,0) = 1730 >= T/2: inv 0;
    # late: 1730 - 1100 = 630 < T/2: (0,1), step; t_e(5,0) = 37.5: early, and late
    # ((37.5 - 1100) mod 2000 = 937.5 < T/2): (1,1) after a step -> FAIL (too fast) at 5 taps.
    r = coarse_lock(line(td=IDEAL_TD, W=1100.0), 500)
    assert (r.state, r.reason, r.taps, r.inv) == ("FAIL", "too fast", 5, 0)
    assert math.isnan(r.lock_pct)


def test_one_one_before_any_step_adds_a_tap():
    # inv 1 adds exactly T/2 at 250 MHz (shift1 = 2000 ps: an inversion that does not invert).
    # t_e(4,0) = 1730: early -> inv 1; t_e(4,1) = (3730 + 2000) mod 4000 = 1730: (1,1) at the
    # first count: not a failure, add a tap (as the logic does). (5) 2037.5, (6) 2345: (0,1);
    # (7)..(11) 2652.5..3882.5: (0,0); (12) 4190 mod 4000 = 190: (1,0) with lag past 140 ->
    # FINE one tap back at 11 taps, inv 1, 117.5 ps early. Lock: 2500 + 11 td + 2000 = 8000:
    # td = 318.18 ps, p = 53.75 %.
    r = coarse_lock(line(td=IDEAL_TD, shift1=2000.0), 250)
    assert (r.state, r.taps, r.inv, r.stepped_back) == ("FINE", 11, 1, True)
    assert r.lag_ps == pytest.approx(-117.5, abs=1e-9)
    assert r.lock_pct == pytest.approx(ideal_pct(3500 / 11), abs=1e-9)


# A short (fast) line: td(p) = 50 (0.55 + 0.95 p/100), D = 300 + k td: td_c = 51.25,
# D(4) = 505, D(16) = 1120 ps at the centre, W(p_c) = 69.19 ps, lag's threshold 30 ps.
SHORT = dict(td=lambda p: 50 * (0.55 + 0.95 * p / 100), d0=300.0, lag=30.0)


def test_too_slow_ends_in_fail_range():
    # 250 MHz: t_e(4,0) = 505 < T/2: inv 1; t_e(k,1) = D(k) + 2000 runs 2505..3120 < T: always
    # (0,0) (late: t_e - 69 >= T/2) -> no (1,0) at 16 taps -> FAIL (range).
    r = coarse_lock(line(**SHORT), 250)
    assert (r.state, r.reason, r.taps, r.inv) == ("FAIL", "range", 16, 1)
    # The ideal line too, below its reach: 80 MHz, T/2 = 6250: inv 1, t_e(16,1) = 5420 + 6250 < T.
    r = coarse_lock(line(td=IDEAL_TD), 80)
    assert (r.state, r.reason, r.taps, r.inv) == ("FAIL", "range", 16, 1)


# ---------------------------------------------------------------------------------------------
# Overlap and fallback

def test_overlap_ideal(ideal):
    # D(k, 80 %) - D(k+1, 20 %) = 393 k - 222 (k + 1) = 171 k - 222: least at k = 4, 462 ps.
    assert overlap_min(ideal) == (pytest.approx(462.0, abs=1e-9), 4, 0)


@pytest.mark.parametrize("slow_inv", [0, 1])
def test_overlap_reads_both_inversions(slow_inv):
    # Unequal inversions: one as the ideal line (least overlap 462 ps at k = 4), the other with a
    # narrower tuning, td(p) = 280 + 0.5 p: td(20) = 290, td(80) = 320: 320 k - 290 (k + 1) =
    # 30 k - 290, least at k = 4: -170 ps. The least must come from that one, in both orders.
    narrow = lambda p: 280 + 0.5 * p   # noqa: E731
    td, td1 = (narrow, IDEAL_TD) if slow_inv == 0 else (IDEAL_TD, narrow)
    overlap, k, inv = overlap_min(line(td=td, td1=td1))
    assert (overlap, k, inv) == (pytest.approx(-170.0, abs=1e-9), 4, slow_inv)


def test_sampler_ties():
    # t_e exactly at z reads early = 1 and exactly at W reads late = 1: each window is closed at
    # its start. 500 MHz, T = 2000; td(p) = 290 + 0.4 p, td_c = 310, D(4) = d0 + 1240 at p_c.
    td = lambda p: 290 + 0.4 * p   # noqa: E731
    assert coarse.samplers(line(td=td, d0=760.0, W=300.0), 4, 0, 2000.0) == (1, 0, 0)    # t_e = 0
    assert coarse.samplers(line(td=td, d0=759.0, W=300.0), 4, 0, 2000.0) == (0, 0, 0)    # T - 1
    assert coarse.samplers(line(td=td, d0=1360.0, W=600.0), 4, 0, 2000.0) == (1, 1, 1)   # t_e = W
    assert coarse.samplers(line(td=td, d0=1359.0, W=600.0), 4, 0, 2000.0) == (1, 0, 1)   # W - 1
    # with z = 20 ps the early window starts there
    assert coarse.samplers(line(td=td, d0=780.0, W=300.0, z=20.0), 4, 0, 2000.0) == (1, 0, 0)
    assert coarse.samplers(line(td=td, d0=779.0, W=300.0, z=20.0), 4, 0, 2000.0) == (0, 0, 0)
    # lag reads 1 from its threshold (140 ps) to T/2 past it
    assert coarse.samplers(line(td=td, d0=900.0, W=300.0), 4, 0, 2000.0) == (1, 0, 1)    # t_e = 140
    assert coarse.samplers(line(td=td, d0=899.0, W=300.0), 4, 0, 2000.0) == (1, 0, 0)
    assert coarse.samplers(line(td=td, d0=1899.0, W=300.0), 4, 0, 2000.0) == (0, 1, 1)   # 1139
    assert coarse.samplers(line(td=td, d0=1900.0, W=300.0), 4, 0, 2000.0) == (0, 1, 0)   # 1140


def test_nearest_edge_tie_reads_early():
    # An edge exactly T/2 after ext_clk's is read against the next ext_clk edge (int early, -T/2).
    assert coarse.nearest_edge_error(1000.0, 2000.0) == -1000.0
    assert coarse.nearest_edge_error(999.0, 2000.0) == 999.0
    assert coarse.nearest_edge_error(2001.0, 2000.0) == 1.0


def test_overlap_gap_is_negative():
    # td(p) = 300 + 0.5 p: td(20) = 310, td(80) = 340: 340 k - 310 (k + 1) = 30 k - 310: -190 at k 4.
    overlap, k, _ = overlap_min(line(td=lambda p: 300 + 0.5 * p))
    assert (overlap, k) == (pytest.approx(-190.0, abs=1e-9), 4)


def test_fallback_ideal(ideal):
    # 250 MHz: D(16, p_c) = 500 + 16 * 307.5 = 5420; e = ((5420 + 2000) mod 4000) - 2000 = 1420
    # (int late): target 4000 = 500 + 16 td: td = 218.75, p_f = 18.86 %; margin min(p_f, 100 - p_f).
    p_f, margin = fallback_lock(ideal)
    assert p_f == pytest.approx(ideal_pct(218.75), abs=1e-9)
    assert margin == pytest.approx(p_f, abs=1e-12)
    assert p_f == pytest.approx(18.860, abs=1e-3)


def test_fallback_nearest_edge_outside_while_another_multiple_inside():
    # td(p) = 250 + 2.3 p, D = 400 + k td, p_c = 30 %: D(16) runs 4400..8080 ps over the span,
    # D(16, p_c) = 400 + 16 * 319 = 5504: nearest ext edge 4000 (e = +1504), unreachable (below
    # 4400): 16 td = 3600, td = 225, p_f = (225 - 250) / 2.3 = -10.87 %, so the margin is -10.87.
    # 8000 (2 T) lies inside the span at p = 97.83 %, but the loop clamps at 0 % instead.
    tbl = line(td=lambda p: 250 + 2.3 * p, d0=400.0, p_c=30.0)
    p_f, margin = fallback_lock(tbl)
    assert p_f == pytest.approx(-25 / 2.3, abs=1e-9)
    assert margin == pytest.approx(-25 / 2.3, abs=1e-9)
    assert tbl.position(0, 16, 8000.0) == pytest.approx(225 / 2.3, abs=1e-9)


def test_fallback_above_the_span():
    # The ideal line, p_c = 90 %: td = 421.5, D(16) = 7244, e = ((7244 + 2000) mod 4000) - 2000 =
    # -756 (int early): target 8000, td = 468.75 > td(100) = 450: p_f = (468.75 - 165) / 2.85 =
    # 106.58 %, extrapolated; margin 100 - p_f = -6.58 %.
    p_f, margin = fallback_lock(line(td=IDEAL_TD, p_c=90.0))
    assert p_f == pytest.approx(ideal_pct(468.75), abs=1e-9)
    assert margin == pytest.approx(100 - ideal_pct(468.75), abs=1e-9)


# The fallback range: grid points near 250 MHz whose lock, on 250 MHz's multiple, lies in the span

def test_fallback_range_ideal(ideal):
    # D(16) runs 3140..7700 ps over the span, 5420 at p_c. At 250 MHz the loop goes for T (e =
    # +1420). On T it locks inside the span while 3140 <= T <= 7700, so from 129.87 MHz up; the
    # nearest multiple becomes 2 T once T < 5420 / 1.5 = 3613.3 ps (above 276.75 MHz), where the
    # lock on 2 T (7226 ps, 89.9 %) is a harmonic lock and ends the run.
    grid = frequency_grid()
    low, high, why_low, why_high = coarse.fallback_range(ideal)
    assert low == min(f for f in grid if f >= 1e6 / 7700)
    assert high == max(f for f in grid if f <= 1e6 / (5420 / 1.5))
    assert "leaves the span" in why_low and "goes for 2 T" in why_high


def test_fallback_range_both_ends_at_the_span():
    # td(p) = 200 + 0.5 p, D = 500 + k td: D(16) = 3700..4500 ps, 4100 at p_c. On T from 250 MHz
    # on, inside the span for 3700 <= T <= 4500 ps: 222.22..270.27 MHz; the multiple stays 1 from
    # 97.6 to 365.9 MHz, so both ends are the span's.
    grid = frequency_grid()
    low, high, why_low, why_high = coarse.fallback_range(line(td=lambda p: 200 + 0.5 * p))
    assert (low, high) == (min(f for f in grid if f >= 1e6 / 4500), max(f for f in grid if f <= 1e6 / 3700))
    assert 222.22 < low < 224.5 and 267.6 < high < 270.27
    assert "leaves the span" in why_low and "leaves the span" in why_high
    # the same line shifted 300 ps later: 4000..4800 ps, 208.33..250 MHz, the ends move with it
    low, high, _, _ = coarse.fallback_range(line(td=lambda p: 200 + 0.5 * p, d0=800.0))
    assert (low, high) == (min(f for f in grid if f >= 1e6 / 4800), max(f for f in grid if f <= 250.0))


@pytest.mark.parametrize("grid_mhz, side", [((150.0, 260.0, 1.01), "high"), ((230.0, 800.0, 1.01), "low")])
def test_fallback_range_on_the_grid_end_is_an_error(monkeypatch, grid_mhz, side):
    # The run of test_fallback_range_both_ends_at_the_span, 222..270 MHz, on a grid that stops
    # inside it on one side.
    monkeypatch.setattr(coarse, "GRID_MHZ", grid_mhz)
    with pytest.raises(MeasureError, match=r"fallback range reaches the end of the .* MHz grid"):
        coarse.fallback_range(line(td=lambda p: 200 + 0.5 * p))


@pytest.mark.parametrize("kw", [
    # D(16) = 4980..5780, 5380 at p_c: the loop goes for T = 4000, below the span
    dict(td=lambda p: 280 + 0.5 * p),
    # the short line, D(16) = 1120 at p_c: the nearest multiple of 4000 ps is 0
    SHORT,
])
def test_fallback_range_failing_at_250(kw, capsys):
    assert coarse.fallback_range(line(**kw)) is None
    coarse.report(line(**kw))
    out = capsys.readouterr().out
    got = figures(out)
    assert got["fallback_fmin_mhz"] == 250 and got["fallback_fmax_mhz"] == 250
    assert "# fallback fails at 250 MHz" in out


# ---------------------------------------------------------------------------------------------
# Wide range and the printed figures

def figures(text):
    """{name: value} of the 'name = number' lines; every other line must be a note."""
    found = {}
    for row in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", row)
        if match:
            found[match[1]] = float(match[2])
        else:
            assert row.startswith("# "), row
    return found


def test_grid():
    grid = frequency_grid()
    # 150 * 1.01**j over 50..5000 MHz: j from ceil(ln(1/3) / ln(1.01)) = -110 to
    # floor(ln(33.33) / ln(1.01)) = 352, 463 points; 150 MHz itself is one of them.
    assert len(grid) == 463 and 150.0 in grid
    assert grid[0] == pytest.approx(150 * 1.01 ** -110) and grid[0] / 1.01 < 50 < grid[0]
    assert grid[-1] == pytest.approx(150 * 1.01 ** 352) and grid[-1] < 5000 < grid[-1] * 1.01


def test_range_on_the_grid_end_is_an_error(monkeypatch, ideal):
    # On the first loop's grid (150-800 MHz) the ideal line locks in 20..80 % at every point
    # (test_report_ideal's working), so its range would be the grid itself: an error, not a figure.
    monkeypatch.setattr(coarse, "GRID_MHZ", (150.0, 800.0, 1.01))
    assert frequency_grid()[0] == 150.0 and frequency_grid()[-1] < 800
    with pytest.raises(MeasureError, match=r"reaches the end of the 150.0-798.1 MHz grid"):
        coarse.report(ideal)
    # A range that stops short of the low end only is still an error at the high end.
    monkeypatch.setattr(coarse, "GRID_MHZ", (50.0, 800.0, 1.01))
    with pytest.raises(MeasureError, match=r"93.0-798.1 MHz reaches the end of the 50.2-798.1 MHz grid"):
        coarse.report(ideal)


def ideal_lock_pct(f):
    """The ideal line's lock point over 250..500 MHz, by hand (see test_report_ideal)."""
    T = 1e6 / f
    target = T / 2 if T > 3460 else T          # D(4) = 1730 < T/2: inv 1, D = T/2
    k = math.ceil((target - 500) / 307.5)      # the first k with D(k) >= target
    if 500 + 307.5 * k - target >= 140:        # lag past its threshold: one tap back
        k -= 1
    return ideal_pct((target - 500) / k)


def test_report_ideal(ideal, capsys):
    # With inv 0 (T <= 3460), the first k with 500 + 307.5 k >= T gives td = (T - 500)/k in
    # (307.5 (k - 1)/k, 307.5], >= 256 for k >= 6 (p >= 32 %) and for k = 5 at T >= 2000
    # (td >= 300); above T = 3460 inv 1, the first k with D(k) >= T/2, td = (T/2 - 500)/k above
    # 307.5 (k - 1)/k >= 230.6 ps (k >= 4), inside 20..80 % (222..393 ps), as long as 16 taps
    # reach T/2: 500 + 16 * 307.5 = 5420 >= T/2, f >= 92.25 MHz. Below that FAIL (range), so the
    # range starts at the first grid point above 92.25 MHz. The extremes over 250..500 MHz follow
    # ideal_lock_pct on the grid. With the step back a lock point lies within 140 ps late or
    # 167.5 ps early of the centre's delay: td in [307.5 - 140/k, 307.5 + 167.5/(k - 1)].
    coarse.report(ideal)
    got = figures(capsys.readouterr().out)
    grid = frequency_grid()
    row = [ideal_lock_pct(f) for f in grid if 250 <= f <= 500]
    expected = {
        "wide_fmin_mhz": min(f for f in grid if f >= 92.25),
        "lock_vctrl_min_pct": min(row), "lock_vctrl_max_pct": max(row), "wide_fail_count": 0,
        "overlap_min_ps": 462,
        "fallback_lock_pct": ideal_pct(218.75), "fallback_margin_pct": ideal_pct(218.75),
        "fallback_fmin_mhz": min(f for f in grid if f >= 1e6 / 7700),
        "fallback_fmax_mhz": max(f for f in grid if f <= 1e6 / (5420 / 1.5)),
        "taps_400": 6, "inv_400": 0, "lock_pct_400": ideal_pct(2000 / 6),
    }
    assert set(got) == set(expected) | {"wide_fmax_mhz"}
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=1e-5), name   # figure() prints 6 digits
    assert ideal_pct(307.5 - 140 / 5) < min(row) < 50 < max(row) < ideal_pct(307.5 + 167.5 / 4)
    assert 500 < got["wide_fmax_mhz"] < grid[-1]
    assert coarse_lock(ideal, grid[grid.index(min(f for f in grid if f >= 92.25)) - 1]).reason == "range"


def test_wide_range_ends_inside_the_grid(capsys):
    # td(p) = 250 + 1.25 p (td_c = 312.5, td(20) = 275, td(80) = 350), D = 500 + k td, and the
    # target delay T (inv 0) or T/2 (inv 1, T > 3500). The first k with D(k) >= target reads
    # (1,0); with lag = D(k) - target under 140 it locks at td = (target - 500)/k >= 312.5 - 140/4,
    # inside the band; past 140 one tap back at td = (target - 500)/(k - 1), up to
    # 312.5 + 172.5/(k - 1), which leaves the band (350) only at k - 1 = 4: targets in
    # (1900, 1922.5]. So the band breaks at T in (1900, 1922.5] (520.16..526.32 MHz) and at
    # T/2 in (1900, 1922.5] (260.08..263.16 MHz). Figures: the grid points nearest inside
    # 263.16..520.16 MHz.
    coarse.report(line(td=lambda p: 250 + 1.25 * p))
    got = figures(capsys.readouterr().out)
    grid = frequency_grid()
    assert got["wide_fmin_mhz"] == pytest.approx(min(f for f in grid if f > 1e6 / 3800), rel=1e-5)
    assert got["wide_fmax_mhz"] == pytest.approx(max(f for f in grid if f < 1e6 / 1922.5), rel=1e-5)


def test_375_failing_prints_375(capsys):
    # td(p) = 300 + 0.1 p, a span of 10 ps a cell: at the grid point 374.68 MHz (T = 2668.9)
    # k = 8 (D(8) = 2940) reads lag 271.1 ps and steps back to 7 taps (D(7) = 2635, 33.9 ps
    # early), which lock at td = (T - 500)/7 = 309.8 ps: p = 98.4 %, outside 20..80.
    coarse.report(line(td=lambda p: 300 + 0.1 * p))
    out = capsys.readouterr().out
    got = figures(out)
    assert got["wide_fmin_mhz"] == 375 and got["wide_fmax_mhz"] == 375
    assert "# 375 MHz fails" in out
    assert got["lock_vctrl_min_pct"] < 0          # extrapolated below the span


def test_fails_counted_and_left_out_of_the_extremes(capsys):
    # The short line: inv 1 for all of 250..500 MHz (D(4) = 505 < T/2); FINE needs D(16) = 1120
    # >= T/2 (first k with D(k) >= T/2 has a lag under td < W), i.e. f >= 446.43 MHz; below that
    # FAIL (range). Fails: the grid points in 250..446.43 MHz, j = 52..109: 58 of them.
    coarse.report(line(**SHORT))
    out = capsys.readouterr().out
    got = figures(out)
    grid = frequency_grid()
    assert got["wide_fail_count"] == 58 == sum(250 <= f < 1e6 / 2240 for f in grid)
    assert out.count("FAIL (range)") >= 58
    assert "lock_vctrl_min_pct" in got and "lock_vctrl_max_pct" in got


# ---------------------------------------------------------------------------------------------
# The JSON file and the command

def test_json_case_is_the_ideal_line():
    # tests/cases/coarse_ideal.json is the ideal line written with 4 decimals: the same table.
    data = json.loads((CASES / "coarse_ideal.json").read_text())
    ref = table(td=IDEAL_TD)
    assert data["p"] == ref["p"] and data["p_c"] == ref["p_c"]
    for inv in (0, 1):
        for k in range(1, 17):
            assert data["D"][str(inv)][str(k)] == pytest.approx(ref["D"][inv][k], abs=1e-4)
    assert data["W"] == pytest.approx(ref["W"], abs=1e-4) and data["z"] == ref["z"]


def test_command(capsys):
    assert coarse.main([str(CASES / "coarse_ideal.json")]) == 0
    got = figures(capsys.readouterr().out)
    assert (got["taps_400"], got["inv_400"], got["overlap_min_ps"]) == (6, 0, 462)


def test_command_as_a_script():
    # As the line bench calls it: its own process, measure found beside it.
    run = subprocess.run([sys.executable, str(BENCHES / "coarse.py"), str(CASES / "coarse_ideal.json")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "lock_pct_400 = 59.0643" in run.stdout


@pytest.mark.parametrize("text, message", [
    ("{", r"not JSON: .* at line 1, column 2"),
    ("[]", r"not a JSON object"),
    ('{"p": []}', r"no 'vd', 'D', 'W', 'z', 'p_c', 'lag'"),
])
def test_command_bad_files(tmp_path, capsys, text, message):
    path = tmp_path / "table.json"
    path.write_text(text)
    assert coarse.main([str(path)]) == 1
    err = capsys.readouterr().err
    assert re.search(message, err) and str(path) in err


def test_command_unknown_key_and_missing_file(tmp_path, capsys):
    data = json.loads((CASES / "coarse_ideal.json").read_text())
    data["Wx"] = 1
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match=r"unknown 'Wx'"):
        coarse.read_table(path)
    with pytest.raises(MeasureError, match=r"absent.json: cannot read"):
        coarse.read_table(tmp_path / "absent.json")
    assert coarse.main([]) == 2


# ---------------------------------------------------------------------------------------------
# Bad input

def spoil(change):
    data = copy.deepcopy(table(td=IDEAL_TD))
    change(data)
    return data


def _drop_tap(d):
    del d["D"][1][9]


def _repeat_point(d):
    d["p"][5] = d["p"][4]


def _nan_window(d):
    d["W"] = float("nan")


def _nan_delay(d):
    d["D"][0][7][2] = float("nan")


def _k_not_increasing(d):
    d["D"][0][8][3] = d["D"][0][7][3] - 1.0   # tap 8 below tap 7 at 30 %


def _p_not_increasing(d):
    d["D"][1][1][6] = d["D"][1][1][5]         # tap 1 flat between 50 and 60 % (still below tap 2)


def _ten_points(d):
    for key in ("p", "vd"):
        d[key] = d[key][:10]


def _short_span(d):
    d["p"] = [9.0 * i for i in range(11)]


def _wide_span(d):
    d["p"] = [-5.0 + 10.5 * i for i in range(11)]


def _centre_outside(d):
    d["p_c"] = 120.0


def _short_vd(d):
    d["vd"] = d["vd"][:-1]


def _window_list(d):
    d["W"] = [d["W"]] * 11


def _negative_window(d):
    d["W"] = -5.0


def _no_inv_1(d):
    del d["D"][1]


def _tap_17(d):
    d["D"][0][17] = d["D"][0][16]


def _word_for_number(d):
    d["z"] = "zero"


def _nan_lag(d):
    d["lag"] = float("nan")


def _lag_past_window(d):
    d["lag"] = 500.0


def _lag_before_zero(d):
    d["z"] = 20.0
    d["lag"] = 10.0


@pytest.mark.parametrize("change, message", [
    (_drop_tap, r"D\[inv=1\] has no tap 9 \(taps 1..16 are all needed\)"),
    (_repeat_point, r"control points do not increase at p\[5\] \(40 % after 40 %\)"),
    (_nan_window, r"W is nan \(not a finite number\)"),
    (_nan_delay, r"D\[inv=0\]\[tap 7\]\[2\] is nan \(not a finite number\)"),
    (_k_not_increasing, r"D not increasing in k: D\[inv=0\] at p = 30 %: "
                        r"tap 8's 2252.5 ps is not above tap 7's 2253.5 ps"),
    (_p_not_increasing, r"D not increasing in p: D\[inv=1\]\[tap 1\] "
                        r"goes from 807.5 to 807.5 ps between 50 and 60 %"),
    (_ten_points, r"only 10 control points: the line bench needs 11 or more"),
    (_short_span, r"control points run from 0 to 90 %: they must cover the span, from 0 to 100 %"),
    (_wide_span, r"control points run from -5 to 100 %"),
    (_centre_outside, r"p_c = 120 % lies outside the span 0..100 %"),
    (_short_vd, r"vd has 10 values for 11 control points"),
    (_window_list, r"W: \[.*\] is not a number"),
    (_negative_window, r"W = -5 ps: the window must be positive"),
    (_no_inv_1, r"D: inv 1 is missing"),
    (_tap_17, r"D\[inv=0\] has tap 17: taps run 1..16"),
    (_word_for_number, r"z: 'zero' is not a number"),
    (_nan_lag, r"lag is nan \(not a finite number\)"),
    (_lag_past_window, r"lag's threshold 500 ps does not lie between early's zero 0 ps and W = 415.125 ps"),
    (_lag_before_zero, r"lag's threshold 10 ps does not lie between early's zero 20 ps"),
])
def test_bad_input(change, message):
    with pytest.raises(MeasureError, match=message):
        LineTable(**spoil(change))
    with pytest.raises(MeasureError, match=r"bench.json: " + message):
        LineTable.from_dict(spoil(change), "bench.json")
