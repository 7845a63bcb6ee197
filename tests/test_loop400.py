"""Tests of loop400's lock verdict on synthetic runs."""

import numpy as np
import pytest

import loop400
from measure import MeasureError

VDD = 1.8
T = 2.5e-9
STEP = 2e-12
EDGE = 50e-12
CYCLES = 80


def clock(t, rises, high=T / 2):
    """A 0..VDD clock with linear 50 ps edges, rising at each time in `rises`, high for `high`."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / EDGE + 0.5, 0, 1)
        down = np.clip((t - r - high) / EDGE + 0.5, 0, 1)
        v += up - down
    return VDD * np.clip(v, 0, 1)


def run(offset=-20e-12, drop=None, extra=False, vd=0.03, flag_gap=None, cycles=CYCLES):
    """A lock run: ext_clk rising at k T, int_clk `offset` after it, the flag high from cycle 2."""
    t = np.arange(0, (cycles + 0.5) * T, STEP)
    ext = T * np.arange(1, cycles)
    fb = ext + offset
    if drop is not None:
        fb = np.delete(fb, drop)
    high = T / 2
    if extra:
        fb = np.sort(np.concatenate((fb, fb + T / 2)))
        high = T / 4
    flag = np.where(t > 2 * T, VDD, 0.0)
    if flag_gap is not None:
        flag[(t > flag_gap[0]) & (t < flag_gap[1])] = 0.0
    return t, clock(t, ext), clock(t, fb, high), flag, np.full_like(t, vd)


def judge(*waves):
    return loop400.judge(*waves, VDD, period=T)


def test_clean_lock():
    hold = judge(*run())
    assert hold.locked and hold.flag and hold.edges_ok and hold.within and hold.vd_ok
    assert np.nanmean(hold.errors) == pytest.approx(-20e-12, abs=0.5e-12)
    assert hold.errors.size >= loop400.HOLD_CYCLES - 2
    assert hold.vd == pytest.approx(0.03)


def test_error_sign_int_late_is_positive():
    hold = judge(*run(offset=+30e-12))
    assert hold.locked
    assert np.nanmean(hold.errors) == pytest.approx(30e-12, abs=0.5e-12)


@pytest.mark.parametrize("offset", [-90e-12, +90e-12])
def test_error_beyond_limit_either_side(offset):
    hold = judge(*run(offset=offset))
    assert not hold.within and not hold.locked
    assert hold.edges_ok


def test_one_int_clk_pulse_missing():
    hold = judge(*run(drop=CYCLES - 20))
    assert not hold.edges_ok and not hold.locked
    assert hold.flag and hold.vd_ok


def test_missing_pulse_before_the_window_is_not_counted():
    hold = judge(*run(drop=3))
    assert hold.locked


def test_extra_pulse_every_cycle():
    hold = judge(*run(extra=True))
    assert not hold.edges_ok and not hold.locked
    # the nearest edges still line up: only the count catches it
    assert hold.within


@pytest.mark.parametrize("vd", [0.47, -0.47])
def test_vd_outside_the_span(vd):
    hold = judge(*run(vd=vd))
    assert not hold.vd_ok and not hold.locked
    assert hold.edges_ok and hold.within and hold.flag


def test_lock_flag_dropping_in_the_window():
    hold = judge(*run(flag_gap=((CYCLES - 30) * T, (CYCLES - 25) * T)))
    assert not hold.flag and not hold.locked
    assert hold.flag_rises.size == 2


def test_lock_flag_dropping_before_the_window_is_allowed():
    hold = judge(*run(flag_gap=(5 * T, 8 * T)))
    assert hold.locked


def test_int_clk_stopped():
    t, ext, _, flag, vd = run()
    hold = judge(t, ext, np.zeros_like(t), flag, vd)
    assert not hold.locked and not hold.edges_ok and not hold.within


def test_run_shorter_than_the_window():
    with pytest.raises(MeasureError, match="hold window"):
        judge(*run(cycles=40))


def test_nan_in_a_waveform():
    t, ext, fb, flag, vd = run()
    fb[1000] = np.nan
    with pytest.raises(MeasureError, match="int_clk holds NaN"):
        judge(t, ext, fb, flag, vd)


def test_waveform_of_another_length():
    t, ext, fb, flag, vd = run()
    with pytest.raises(MeasureError, match="locked has"):
        judge(t, ext, fb, flag[:-5], vd)


def test_time_not_increasing():
    t, ext, fb, flag, vd = run()
    t = t.copy()
    t[500] = t[499]
    with pytest.raises(MeasureError, match="does not increase"):
        judge(t, ext, fb, flag, vd)


def test_evaluate_prints_each_figure_once(tmp_path, capsys):
    cycles = 160
    t, ext, fb, flag, vd = run(cycles=cycles)
    sel0 = np.where(t > 300e-9, VDD, 0.0)
    zero = np.zeros_like(t)
    columns = {"ext_clk": ext, "int_clk": fb, "xcore.vcp_p": 0.8 + vd / 2,
               "xcore.vcp_n": 0.8 - vd / 2, "sel0": sel0, "sel1": zero, "sel2": zero,
               "sel3": zero, "inv": zero, "centre": zero, "pd_en": zero, "locked": flag,
               "cal_fail": zero}
    with open(tmp_path / "loop400.txt", "w") as out:
        out.write("time " + " ".join(columns) + "\n")
        for i in range(t.size):
            out.write(f"{t[i]:.6e} " + " ".join(f"{v[i]:.6e}" for v in columns.values()) + "\n")

    class Corner:
        dir = str(tmp_path)
        vdd = VDD
        name = "tt"

    result = loop400.evaluate(Corner(), loop400.MODE_AUTO_RELOCK, 120.0, prefix="run_")
    printed = capsys.readouterr().out
    assert result["locked"] == 1 and result["taps"] == 2 and result["inv"] == 0
    assert result["start_error_deg"] == pytest.approx(360 * 20e-12 / T, abs=0.5)
    assert printed.count("run_locked = 1") == 1
    assert "run_cpu_minutes = 2" in printed
