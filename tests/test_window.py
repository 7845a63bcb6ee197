"""Tests of benches/window.py's readers on synthetic sweeps."""

import numpy as np
import pytest

import measure
import window
from measure import MeasureError

VDD = 1.8
EDGE = 40e-12
STEP = window.STEP

# Piecewise-linear waveforms make every crossing exact, so a switching point read midway
# between two samples is off by half a sweep step at most.


def pwl(t, rises, falls, high=VDD):
    """A signal that ramps up at each of `rises` and down at each of `falls` (times of the
    ramps' middles), EDGE long, between 0 and `high`."""
    points = [(t[0], 0.0)]
    for r, f in zip(rises, falls):
        points += [(r - EDGE / 2, 0.0), (r + EDGE / 2, high), (f - EDGE / 2, high), (f + EDGE / 2, 0.0)]
    points.append((t[-1], 0.0))
    x, y = zip(*points)
    return np.interp(t, x, y)


def level(t, times, values):
    """A sampler output: steps to values[i] at times[i] (a clean EDGE ramp), starting low."""
    v = np.zeros_like(t)
    last = 0.0
    for when, value in zip(times, values):
        target = VDD * value
        if target != last:
            ramp = np.clip((t - when) / EDGE, 0.0, 1.0)
            v = np.where(t >= when, last + (target - last) * ramp, v)
            last = target
    return v


class Synthetic:
    """A sweep as the bench makes it, with known answers: m periods of latency, t_e from
    SWEEP_FROM up by STEP a cycle; early switches at Z, late at W, lag at LAG, lead at -LEAD;
    the PD's zero at PD_ZERO; td_c = TD."""

    Z, W, LAG, LEAD, PD_ZERO, TD = 3.1e-12, 372.4e-12, 138.7e-12, 142.2e-12, -4.3e-12, 263.0e-12
    RESET = 210e-12                    # the PD's reset pulse, the least width of up and dn
    LATENCY = 300e-12                  # PD input to output

    def __init__(self, m=2, order=+1, lead_sign=+1, drop=None):
        taps_D = 4.9e-9
        self.target, starts = window.targets(self.TD)
        rises, periods = window.schedule(m, taps_D, self.target)
        rises, periods = np.array(rises), np.array(periods)
        self.t = np.arange(0.0, rises[-1] + 4 * periods[-1], 2e-12)
        t = self.t
        self.times = window.stretches(list(rises), list(periods), starts, m)
        # int edge n comes D after ext edge n: t_e(n) = D - (T_n + ... + T_n+m-1)
        fb = rises + taps_D
        fb = fb[fb < rises[-1]]
        k = np.searchsorted(rises, fb)
        near = np.where(fb - rises[k - 1] < rises[k] - fb, k - 1, k)
        t_e = fb - rises[near]
        self.t_e = t_e
        half = periods[near] / 2
        w = {"time": t,
             "ext_clk": pwl(t, rises, rises + periods / 2),
             "int_clk": pwl(t, fb, fb + half)}
        # samplers: the bit for edge n appears 300 ps after it
        out = fb + 300e-12
        w["early"] = level(t, out, (t_e >= self.Z) if order > 0 else (t_e < self.Z))
        w["late"] = level(t, out, t_e >= self.W)
        w["lag"] = level(t, out, t_e >= self.LAG)
        w["lead"] = level(t, out, t_e < -lead_sign * self.LEAD)
        # the PD: the earlier edge's pulse is the wider by |t_e - PD_ZERO|
        lag = t_e - self.PD_ZERO
        start = np.minimum(rises[near], fb) + self.LATENCY
        up_w = self.RESET + np.maximum(lag, 0)
        dn_w = self.RESET + np.maximum(-lag, 0)
        up_start = np.where(lag >= 0, start, start - lag)
        dn_start = np.where(lag >= 0, start + lag, start)
        if drop is not None:
            dn_w[drop] = 0.0
        keep = dn_w > 0
        w["xcore.up"] = pwl(t, up_start, up_start + up_w)
        w["xcore.dn"] = pwl(t, dn_start[keep], dn_start[keep] + dn_w[keep])
        # taps 1 and 16: differential, one rising edge per ext edge, 15 TD apart
        tap1 = rises + 500e-12
        tap16 = tap1 + 15 * self.TD
        for name, e in (("t1", tap1), ("t16", tap16)):
            p = pwl(t, e, e + periods / 2, high=0.4)
            w[f"xcore.{name}_p"] = p
            w[f"xcore.{name}_n"] = 0.4 - p
        w["alive"] = level(t, [self.times["t_clr"] + 300e-12, self.times["t_end"] + periods[-1]],
                           [1, 0])
        self.w = measure.Waveforms(w, "synthetic")


@pytest.fixture(scope="module")
def sweep():
    return Synthetic()


# ---------------------------------------------------------------------------------------------
# switching_point

def test_switching_point_rising_and_falling():
    t_e = np.arange(-100, 101, 5) * 1e-12
    bits = (t_e >= 12e-12).astype(int)
    assert window.switching_point(t_e, bits, rising=True) == pytest.approx(12.5e-12, abs=1e-15)
    assert window.switching_point(t_e, 1 - bits, rising=False) == pytest.approx(12.5e-12, abs=1e-15)


@pytest.mark.parametrize("bits, rising", [
    ([0, 0, 1, 1, 0, 0], True),         # switches twice
    ([0, 0, 0, 0, 0, 0], True),         # never
    ([1, 1, 1, 0, 0, 0], True),         # the wrong way
    ([0, 0, 0, 1, 1, 1], False),
    ([0, 0, 2, 1, 1, 1], True),         # not a bit
])
def test_switching_point_garbled(bits, rising):
    with pytest.raises(MeasureError):
        window.switching_point(np.arange(6) * 5e-12, bits, rising)


def test_switching_point_ruffled_t_e():
    # t_e out of order by a few ps, as the PD's pulses leave it: read in order of t_e
    rng = np.random.default_rng(7)
    t_e = np.arange(-100, 101, 6) * 1e-12 + rng.uniform(-4e-12, 4e-12, 34)
    bits = (t_e >= 31e-12).astype(int)
    below, above = t_e[bits == 0].max(), t_e[bits == 1].min()
    assert window.switching_point(t_e, bits, True) == pytest.approx((below + above) / 2, abs=1e-16)
    assert window.switching_point(t_e[::-1], bits[::-1], True) == pytest.approx((below + above) / 2, abs=1e-16)
    # a sample that disagrees with its neighbours in t_e is an error, not averaged away
    bits[np.argsort(t_e)[5]] = 1
    with pytest.raises(MeasureError):
        window.switching_point(t_e, bits, True)


def test_switching_point_garbled_t_e():
    with pytest.raises(MeasureError):
        window.switching_point([0, 5e-12, np.nan, 10e-12], [0, 0, 1, 1], True)
    with pytest.raises(MeasureError):
        window.switching_point([0, 5e-12, 10e-12], [0, 1], True)


# ---------------------------------------------------------------------------------------------
# pd_zero, pulse_widths

def test_pd_zero_known():
    t_e = np.arange(-50, 51, 10) * 1e-12
    up = 200e-12 + np.maximum(t_e - 7e-12, 0) + 0.13 * (t_e - 7e-12)
    dn = 200e-12 + np.maximum(7e-12 - t_e, 0)
    assert window.pd_zero(t_e, up, dn) == pytest.approx(7e-12, abs=1e-15)


def test_pd_zero_rejects_swapped_outputs():
    t_e = np.arange(-50, 51, 10) * 1e-12
    up = 200e-12 + np.maximum(t_e, 0)
    dn = 200e-12 + np.maximum(-t_e, 0)
    with pytest.raises(MeasureError, match="from dn to up"):
        window.pd_zero(t_e, dn, up)


@pytest.mark.parametrize("gap", [[-1, -1, -1, -1], [-1, 1, -1, 1], [1, 1, 1, 1]])
def test_pd_zero_garbled(gap):
    t_e = np.arange(4) * 10e-12
    with pytest.raises(MeasureError):
        window.pd_zero(t_e, np.array(gap) * 1e-12 + 2e-10, np.full(4, 2e-10))


def test_pd_zero_ruffled_t_e():
    t_e = np.array([10, -20, 0, 20, -10, 30, -30]) * 1e-12
    up = 200e-12 + np.maximum(t_e - 4e-12, 0)
    dn = 200e-12 + np.maximum(4e-12 - t_e, 0)
    assert window.pd_zero(t_e, up, dn) == pytest.approx(4e-12, abs=1e-15)


def test_pd_zero_mismatched_lengths():
    with pytest.raises(MeasureError):
        window.pd_zero([0, 1e-12, 2e-12], [1, 2], [2, 1])


def test_pulse_widths():
    t = np.arange(0, 10e-9, 1e-12)
    v = pwl(t, [1e-9, 6e-9], [1.25e-9, 6.4e-9])
    widths = window.pulse_widths(t, v, VDD / 2, [0.5e-9, 3e-9, 5.5e-9], 2e-9, 0.36)
    assert widths == pytest.approx([250e-12, 0.0, 400e-12], abs=1e-15)
    stuck = pwl(t, [1e-9], [20e-9])
    with pytest.raises(MeasureError, match="never falls"):
        window.pulse_widths(t, stuck, VDD / 2, [0.5e-9], 2e-9, 0.36)


# ---------------------------------------------------------------------------------------------
# the whole sweep

def test_read_sweep_known_points(sweep):
    r = window.read_sweep(sweep.w, VDD, sweep.times)
    half = STEP / 2 + 1e-15
    assert r["z"] == pytest.approx(sweep.Z, abs=half)
    assert r["W"] == pytest.approx(sweep.W, abs=half)
    assert r["lag"] == pytest.approx(sweep.LAG, abs=half)
    assert r["lead"] == pytest.approx(-sweep.LEAD, abs=half)
    assert r["pd_zero"] == pytest.approx(sweep.PD_ZERO, abs=0.01e-12)
    assert r["pd_min_width"] == pytest.approx(sweep.RESET, abs=0.01e-12)
    assert r["td_c"] == pytest.approx(sweep.TD, abs=0.01e-12)
    assert r["alive"] == dict(cleared=True, set=True, stopped=True)


@pytest.mark.parametrize("m", [1, 2, 3])
def test_schedule_lands_on_targets(m):
    # int's edge from ext edge n, D later, against ext edge n + m: the mean of m targets
    D = 4.9e-9
    target, starts = window.targets(263e-12)
    rises, periods = map(np.array, window.schedule(m, D, target))
    n = np.arange(target.size)
    t_e = rises[n] + D - rises[n + m]
    want = np.array([target[i:i + m].mean() if i + m <= target.size else np.nan for i in n])
    ok = ~np.isnan(want)
    assert t_e[ok] == pytest.approx(want[ok], abs=1e-15)
    zero, late, pd = starts
    for a, b, step in ((late + window.SKIP, pd, STEP),
                       (pd + window.SKIP + window.ARM, target.size, window.PD_STEP)):
        steps = np.diff(t_e[a:b - m + 1])
        assert steps == pytest.approx(step, abs=1e-16)
    steps = np.diff(t_e[zero:late - m + 1])
    assert (steps > 0).all() and (steps <= window.GAP_STEP + 1e-16).all()


def test_zero_targets_step_across_every_band():
    t_e = window.zero_targets()
    steps = np.diff(t_e)
    assert (steps > 0).all() and steps.max() <= window.GAP_STEP + 1e-16
    for (low, high), step in zip(window.ZERO_WINDOWS, window.ZERO_STEPS):
        inside = (t_e >= low - 1e-16) & (t_e <= high + 1e-16)
        assert t_e[inside][0] == pytest.approx(low, abs=1e-16)
        assert high - step < t_e[inside][-1] <= high + 1e-16
        assert np.diff(t_e[inside]) == pytest.approx(step, abs=1e-16)
    # early's band, around zero, is read at the finer step
    assert window.ZERO_STEPS[1] < window.ZERO_STEPS[0] == window.ZERO_STEPS[2]
    # lead's and lag's bands, 120-160 ps, and early's around zero lie inside the windows
    for edge in (-160e-12, -120e-12, -20e-12, 20e-12, 120e-12, 160e-12):
        assert any(low < edge < high for low, high in window.ZERO_WINDOWS)


def test_read_sweep_m1():
    s = Synthetic(m=1)
    r = window.read_sweep(s.w, VDD, s.times)
    assert r["W"] == pytest.approx(s.W, abs=STEP / 2 + 1e-15)
    assert r["lead"] == pytest.approx(-s.LEAD, abs=STEP / 2 + 1e-15)
    assert r["period_W"] < r["period_lead"]


def test_read_sweep_lead_on_the_wrong_side():
    # lead switching at int 142 ps late, not early: the threshold keeps its sign
    s = Synthetic(lead_sign=-1)
    r = window.read_sweep(s.w, VDD, s.times)
    assert r["lead"] == pytest.approx(s.LEAD, abs=STEP / 2 + 1e-15)


def test_read_sweep_inverted_early():
    s = Synthetic(order=-1)
    with pytest.raises(MeasureError, match="early|once up"):
        window.read_sweep(s.w, VDD, s.times)


def test_read_sweep_missing_pd_pulse():
    s = Synthetic(drop=[-2])          # a cycle of the stretch with the PD on, int late
    r = window.read_sweep(s.w, VDD, s.times)
    assert r["pd_min_width"] == 0.0


def test_read_sweep_missing_column(sweep):
    w = measure.Waveforms({k: v for k, v in sweep.w.items() if k != "late"}, "cut")
    with pytest.raises(MeasureError, match="late"):
        window.read_sweep(w, VDD, sweep.times)


def test_alive_checks():
    t = np.arange(0, 10e-9, 1e-11)
    times = dict(t_clr=2e-9, t_end=6e-9, t_stop=9e-9)
    good = level(t, [3e-9, 7e-9], [1, 0])
    assert window.alive_checks(t, good, VDD / 2, times) == dict(cleared=True, set=True, stopped=True)
    stuck = level(t, [1e-9], [1])
    assert window.alive_checks(t, stuck, VDD / 2, times) == dict(cleared=False, set=True, stopped=False)


# ---------------------------------------------------------------------------------------------
# pre-run and plan

def test_delays_and_plan():
    td, d0 = 270e-12, 700e-12
    ext = np.array([2.5e-9, 5e-9])
    tap = {k: ext + d0 - 450e-12 + k * td for k in window.TAPS}
    out = tap[16] + 450e-12
    D, td_c = window.delays(ext, out, tap)
    assert D == pytest.approx(d0 + np.arange(1, 17) * td, abs=1e-15)
    assert td_c == pytest.approx(td, abs=1e-15)
    taps, m = window.plan(D, 130e-12)
    mean = (D[taps - 1] - 130e-12) / m
    assert window.PERIOD_BAND[0] <= mean <= window.PERIOD_BAND[1]
    assert m == 2 and taps == 16            # 4.98 ns: two periods of 2.43 ns
    taps, m = window.plan(D * 0.85, 130e-12)
    assert m == 1 and taps == 9             # 16 taps give 2.05 ns a period: one period, 2.53 ns


def test_delays_from_a_middle_tap():
    # int_clk from tap 11: the mux and buffer's delay is int_clk's edge less tap 11's
    td, d0, after = 230e-12, 1.9e-9, 1.4e-9
    ext = np.array([2.5e-9, 5e-9, 7.5e-9])
    tap = {k: ext + d0 - after + k * td for k in window.TAPS}
    out = tap[11] + after
    D, td_c = window.delays(ext, out, tap, n=2, selected=11)
    assert D == pytest.approx(d0 + np.arange(1, 17) * td, abs=1e-15)
    assert td_c == pytest.approx(td, abs=1e-15)
    # read against tap 16 instead, the same edges give every delay 5 cells short
    D16, _ = window.delays(ext, out, tap, n=2, selected=16)
    assert D16 == pytest.approx(D - 5 * td, abs=1e-15)


def test_plan_no_fit():
    with pytest.raises(MeasureError):
        window.plan(np.linspace(0.1e-9, 0.4e-9, 16), 130e-12)


def test_delays_reject_a_line_that_does_not_grow():
    ext = np.array([2.5e-9, 5e-9])
    tap = {k: ext + 1e-9 for k in window.TAPS}
    with pytest.raises(MeasureError):
        window.delays(ext, tap[16] + 1e-10, tap)
    with pytest.raises(MeasureError, match="rising edges"):
        window.delays(ext[:1], ext[:1], {k: ext[:1] for k in window.TAPS})
