"""Tests of the sign and vbuf benches' readers on synthetic runs."""

import numpy as np
import pytest

import sign
import vbuf
from measure import MeasureError, Waveforms


def test_sign_period_puts_the_edge_a_third_late():
    for delay in (3.1e-9, 4.4e-9, 6.0e-9):
        period = sign.sign_period(delay)
        assert 2.0e-9 <= period <= 3.6e-9
        assert (delay / period) % 1 == pytest.approx(sign.LAG)


def test_sign_period_short_path():
    assert sign.sign_period(0.6e-9) == pytest.approx(0.6e-9 / 0.3)


def run(vd_end, delay_end, t_on=25e-9, period=2.5e-9, cycles=34):
    """A sign run: path 4 ns until pd_en, then moving linearly to delay_end; vd from 0 to vd_end."""
    ext = 1e-9 + period * np.arange(cycles)
    delays = np.where(ext < t_on, 4e-9, 4e-9 + (delay_end - 4e-9) * (ext - t_on) / (ext[-1] - t_on))
    t = np.linspace(0, ext[-1] + 5e-9, 2000)
    vd = np.where(t < t_on, 0.0, vd_end * (t - t_on) / (t[-1] - t_on))
    w = Waveforms({"time": t, "v(xcore.vcp_p)": 0.8 + vd / 2, "v(xcore.vcp_n)": 0.8 - vd / 2}, "synthetic")
    return ext, delays, w, t_on


def test_read_sign_right_way():
    d_start, d_end, vd_start, vd_end = sign.read_sign(*run(0.15, 3.3e-9))
    assert d_start == pytest.approx(4e-9)
    assert d_end == pytest.approx(3.3e-9)
    assert vd_start == pytest.approx(0.0, abs=1e-3)
    assert vd_end == pytest.approx(0.15)


def test_read_sign_wrong_way_keeps_its_sign():
    d_start, d_end, vd_start, vd_end = sign.read_sign(*run(-0.15, 4.6e-9))
    assert d_end > d_start and vd_end < vd_start


def test_read_sign_without_edges_before_raises():
    ext, delays, w, t_on = run(0.15, 3.3e-9)
    with pytest.raises(MeasureError, match="before"):
        sign.read_sign(ext, delays, w, 0.5e-9)


def test_cm_ratio_picks_the_worst_inside_the_span():
    # I1 falls 80 uA/V; the common mode moves it 4 uA/V above vd = 0.3 V and 1 uA/V below
    vd = np.linspace(-0.9, 0.9, 181)
    i1 = 50e-6 - 80e-6 * vd
    cm = np.where(vd > 0.3, 4e-6, 1e-6)
    up, down = i1 + cm * vbuf.CM_STEP, i1 - cm * vbuf.CM_STEP
    ratio, where = vbuf.cm_ratio(vd, i1, up, down, 0.5, -0.5)
    assert ratio == pytest.approx(4e-6 / 80e-6, rel=1e-6)
    assert where > 0.3
    ratio, where = vbuf.cm_ratio(vd, i1, up, down, 0.25, -0.5)
    assert ratio == pytest.approx(1e-6 / 80e-6, rel=1e-6)


def test_cm_ratio_sign_does_not_matter():
    vd = np.linspace(-0.9, 0.9, 181)
    i1 = 50e-6 - 80e-6 * vd
    up = vbuf.cm_ratio(vd, i1, i1 + 2e-6 * vbuf.CM_STEP, i1 - 2e-6 * vbuf.CM_STEP, 0.5, -0.5)[0]
    down = vbuf.cm_ratio(vd, i1, i1 - 2e-6 * vbuf.CM_STEP, i1 + 2e-6 * vbuf.CM_STEP, 0.5, -0.5)[0]
    assert up == pytest.approx(down) == pytest.approx(2e-6 / 80e-6)


def test_cm_ratio_needs_points_inside():
    vd = np.linspace(-0.9, 0.9, 181)
    i1 = 50e-6 - 80e-6 * vd
    with pytest.raises(MeasureError, match="inside"):
        vbuf.cm_ratio(vd, i1, i1, i1, 0.005, -0.005)


def dead_run(i1_end=36e-6, settle=20e-9, sa0=37.5, n=201):
    """A dead start: I1 from 0 to i1_end with a 1/e time of settle/4, sa from sa0 to 0.5 V."""
    t = np.linspace(0, 100e-9, n)
    i1 = i1_end * (1 - np.exp(-4 * t / settle))
    sa = np.where(t > 0, 0.5, sa0)
    return t, sa, i1


def test_dead_exit_reads_the_time_it_stays_within_tolerance():
    # within 2 % of 100 uA of 36 uA once 36 exp(-4 t / 20 ns) < 2: t > 14.45 ns
    left, ns = vbuf.dead_exit(*dead_run(), i1_live=36e-6, ibias=100e-6, vdd=1.8)
    assert left and 14.45 <= ns <= 14.45 + 0.5
    # twice the settling, twice the time
    left, ns = vbuf.dead_exit(*dead_run(settle=40e-9), i1_live=36e-6, ibias=100e-6, vdd=1.8)
    assert left and 28.9 <= ns <= 28.9 + 0.5


def test_dead_exit_stuck_or_elsewhere_is_not_left():
    t, sa, _ = dead_run()
    stuck = np.zeros_like(t)
    left, ns = vbuf.dead_exit(t, sa, stuck, i1_live=36e-6, ibias=100e-6, vdd=1.8)
    assert not left and np.isnan(ns)
    # live, but 3 uA off the ramp's value (more than 2 % of Ibias), either way
    for i1_end in (33e-6, 39e-6):
        assert not vbuf.dead_exit(*dead_run(i1_end=i1_end), i1_live=36e-6, ibias=100e-6, vdd=1.8)[0]


def test_dead_exit_needs_a_dead_start():
    with pytest.raises(MeasureError, match="did not take"):
        vbuf.dead_exit(*dead_run(sa0=0.6), i1_live=36e-6, ibias=100e-6, vdd=1.8)


@pytest.mark.parametrize("bad", ["nan", "short", "ragged"])
def test_dead_exit_garbled_input_raises(bad):
    t, sa, i1 = dead_run()
    if bad == "nan":
        i1 = i1.copy()
        i1[50] = np.nan
    elif bad == "short":
        t, sa, i1 = t[:5], sa[:5], i1[:5]
    else:
        i1 = i1[:-1]
    with pytest.raises(MeasureError):
        vbuf.dead_exit(t, sa, i1, i1_live=36e-6, ibias=100e-6, vdd=1.8)
