"""Tests of benches/span.py on synthetic I1(vd) curves."""

import math

import numpy as np
import pytest

import span
from measure import MeasureError

# The slope is -P sech^2((vd - c)/w), and sech^2 = 0.1 at X10 = 1.8184, so the ends lie at
# c + X10 w_short and c - X10 w_long.
X10 = math.acosh(math.sqrt(10.0))


def smooth(c=0.05, w_short=0.12, w_long=0.2, peak=120e-6, vd_from=-1.0, vd_to=1.0, step=1e-3):
    vd = np.arange(vd_from, vd_to + step / 2, step)
    width = np.where(vd > c, w_short, w_long)
    s = -peak / np.cosh((vd - c) / width) ** 2
    i1 = 60e-6 + np.concatenate([[0.0], np.cumsum((s[1:] + s[:-1]) / 2 * np.diff(vd))])
    return vd, i1


def test_smooth_ends():
    vd, i1 = smooth()
    short, long = span.ends(vd, i1)
    assert short == pytest.approx(0.05 + X10 * 0.12, abs=2e-3)
    assert long == pytest.approx(0.05 - X10 * 0.2, abs=2e-3)


def test_ends_do_not_swap_with_unequal_sides():
    vd, i1 = smooth(w_short=0.2, w_long=0.12)
    short, long = span.ends(vd, i1)
    assert short == pytest.approx(0.05 + X10 * 0.2, abs=2e-3)
    assert long == pytest.approx(0.05 - X10 * 0.12, abs=2e-3)


def test_falling_sweep_reads_the_same():
    vd, i1 = smooth()
    assert span.ends(vd[::-1], i1[::-1]) == pytest.approx(span.ends(vd, i1), abs=1e-9)


def test_scale_of_current_does_not_move_ends():
    vd, i1 = smooth()
    assert span.ends(vd, 2 * i1) == pytest.approx(span.ends(vd, i1), abs=1e-9)


def test_twice_the_width_moves_ends_twice_as_far():
    vd, i1 = smooth(c=0.0, w_short=0.1, w_long=0.1)
    vd2, i2 = smooth(c=0.0, w_short=0.2, w_long=0.2, vd_from=-1.5, vd_to=1.5)
    short, long = span.ends(vd, i1)
    short2, long2 = span.ends(vd2, i2)
    assert short2 == pytest.approx(2 * short, rel=0.02)
    assert long2 == pytest.approx(2 * long, rel=0.02)


def test_hard_clamp_within_a_step():
    # I1 = 0.3 - 0.5 vd (A/V scaled), clipped to 0 .. 0.55 units: kinks at vd = 0.6 and -0.5
    step = 0.01
    vd = np.round(np.arange(-1.0, 1.0 + step / 2, step), 10)
    i1 = np.clip(30e-6 - 50e-6 * vd, 0.0, 55e-6)
    short, long = span.ends(vd, i1)
    assert abs(short - 0.6) <= step
    assert abs(long + 0.5) <= step


def test_fraction_changes_the_reading():
    vd, i1 = smooth()
    short, long = span.ends(vd, i1, fraction=0.5)
    x = math.acosh(math.sqrt(2.0))
    assert short == pytest.approx(0.05 + x * 0.12, abs=2e-3)
    assert long == pytest.approx(0.05 - x * 0.2, abs=2e-3)


def test_reversed_sign_raises():
    vd, i1 = smooth()
    with pytest.raises(MeasureError, match="sign chain"):
        span.ends(vd, -i1)


def test_sweep_too_narrow_raises_on_each_side():
    vd, i1 = smooth()
    keep = vd < 0.2
    with pytest.raises(MeasureError, match="low clamp"):
        span.ends(vd[keep], i1[keep])
    keep = vd > -0.3
    with pytest.raises(MeasureError, match="high clamp"):
        span.ends(vd[keep], i1[keep])


def test_flat_curve_raises():
    vd = np.linspace(-1, 1, 101)
    with pytest.raises(MeasureError, match="does not fall"):
        span.ends(vd, np.full_like(vd, 50e-6))


@pytest.mark.parametrize("case", ["nan", "length", "short", "zigzag", "repeat", "2d"])
def test_garbled_input_raises(case):
    vd, i1 = smooth(step=0.01)
    if case == "nan":
        i1 = i1.copy()
        i1[40] = np.nan
    elif case == "length":
        i1 = i1[:-1]
    elif case == "short":
        vd, i1 = vd[:4], i1[:4]
    elif case == "zigzag":
        vd = vd.copy()
        vd[10], vd[11] = vd[11], vd[10]
    elif case == "repeat":
        vd = vd.copy()
        vd[10] = vd[11]
    elif case == "2d":
        vd, i1 = np.vstack([vd, vd]), np.vstack([i1, i1])
    with pytest.raises(MeasureError):
        span.ends(vd, i1)


def test_value_at():
    vd = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    y = np.array([5.0, 4.0, 3.0, 2.0, 1.0])
    assert span.value_at(vd[::-1], y[::-1], 0.05) == pytest.approx(2.5)
    with pytest.raises(MeasureError, match="outside"):
        span.value_at(vd, y, 0.3)


def test_ramp_text():
    text = span.sweep_elements("xcore.vcp_p", "xcore.vcp_n", "xcore.vcm", cm_offset=0.02,
                               ramp=(-0.5, 0.5, 100e-9), hold=10e-9)
    assert "espan_p xcore.vcp_p span_c span_vd 0 0.5" in text
    assert "espan_n span_c xcore.vcp_n span_vd 0 0.5" in text
    # vcm copied onto the offset source: no current into the bias's vcm
    assert "espan_c span_c span_cm xcore.vcm 0 1" in text
    assert "vspan_cm span_cm 0 dc 0.02" in text
    assert "vspan_vd span_vd 0 pwl(0 -0.5 1e-08 -0.5 1.1e-07 0.5 1.2e-07 0.5 2.2e-07 -0.5)" in text
    assert span.ramp_command((-0.5, 0.5, 100e-9), 10e-9) == "tran 1n 2.2e-07 0 1n\n"
    with pytest.raises(MeasureError):
        span.ramp_command((0.1, 0.1, 100e-9))


def test_read_ramp_reads_both_directions():
    low, high, time, hold = -0.5, 0.5, 100e-9, 10e-9
    t = np.linspace(0, 2 * hold + 2 * time, 2001)
    vd = np.interp(t, [0, hold, hold + time, 2 * hold + time, 2 * hold + 2 * time],
                   [low, low, high, high, low])
    lag = np.where(t < hold + time + hold / 2, 0.01, -0.01)
    grid, y = span.read_ramp(t, vd, 3 * vd + lag, (low, high, time), hold)
    assert np.abs(y - 3 * grid).max() < 1e-3
    with pytest.raises(MeasureError, match="ramps"):
        span.read_ramp(t, -vd, vd, (low, high, time), hold)
    with pytest.raises(MeasureError, match="NaN"):
        span.read_ramp(t, vd, np.where(t > hold * 3, np.nan, vd), (low, high, time), hold)
