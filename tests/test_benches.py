"""Tests of the started-in-lock benches' readings on synthetic waveforms."""

import numpy as np
import pytest

import inlock
import jitter
import measure
import power
import spe
import supply
from measure import MeasureError

VDD = 1.8
T = 2.5e-9


def test_mean_power_constant_current():
    t = np.linspace(0, 100e-9, 1001)
    assert power.mean_power(t, np.full_like(t, -5e-3), VDD, 10e-9, 74e-9) == pytest.approx(9e-3)


def test_mean_power_pulses_and_window_ends():
    # 10 mA for the first fifth of each 2 ns cycle on 1 mA: 2.8 mA mean, 5.04 mW, read over
    # 32 whole cycles whose ends fall between samples
    t = np.unique(np.concatenate((np.arange(0, 80e-9, 7e-12), np.arange(0, 80e-9, 2e-9) + 0.4e-9)))
    current = -np.where((t % 2e-9) < 0.4e-9, 10e-3, 1e-3)
    assert power.mean_power(t, current, VDD, 3e-9, 67e-9) == pytest.approx(5.04e-3, rel=2e-3)


def test_mean_power_sign():
    # a source taking current in (positive through it) delivers negative power
    t = np.linspace(0, 10e-9, 11)
    assert power.mean_power(t, np.full_like(t, 2e-3), VDD, 0, 10e-9) == pytest.approx(-3.6e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 4e-9)])
def test_mean_power_window_outside_the_run(window):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        power.mean_power(t, np.zeros_like(t), VDD, *window)


def test_mean_power_garbled():
    t = np.linspace(0, 10e-9, 11)
    current = np.zeros_like(t)
    current[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        power.mean_power(t, current, VDD, 1e-9, 9e-9)


def clock(t, rises, width):
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / 40e-12 + 0.5, 0, 1) - np.clip((t - r - width) / 40e-12 + 0.5, 0, 1)
    return VDD * np.clip(v, 0, 1)


def detector_waves(ref_stage=50e-12, fb_stage=58e-12, up=230e-12, dn=220e-12, offset=-12e-12):
    t = np.arange(0, 40 * T, 2e-12)
    ext = T * np.arange(1, 38)
    fb = ext + offset
    return measure.Waveforms({
        "time": t,
        "v(ext_clk)": clock(t, ext, T / 2),
        "v(int_clk)": clock(t, fb, T / 2),
        "v(xcore.xpd.refi)": clock(t, ext + ref_stage, T / 2),
        "v(xcore.xpd.fbi)": clock(t, fb + fb_stage, T / 2),
        "v(xcore.up)": clock(t, ext + 300e-12, up),
        "v(xcore.dn)": clock(t, ext + 300e-12, dn),
    }, "synthetic")


def test_detector_skew_and_widths():
    skew, up_minus_dn = spe.detector(detector_waves(), VDD, 5 * T, 30 * T)
    assert skew == pytest.approx(8.0, abs=0.3)
    assert up_minus_dn == pytest.approx(10.0, abs=0.5)


def test_detector_signs_swapped():
    skew, up_minus_dn = spe.detector(detector_waves(ref_stage=58e-12, fb_stage=50e-12, up=220e-12,
                                                    dn=230e-12), VDD, 5 * T, 30 * T)
    assert skew == pytest.approx(-8.0, abs=0.3)
    assert up_minus_dn == pytest.approx(-10.0, abs=0.5)


def test_detector_missing_probe():
    w = detector_waves()
    del w["v(xcore.xpd.fbi)"]
    with pytest.raises(MeasureError, match="fbi"):
        spe.detector(w, VDD, 5 * T, 30 * T)


def test_pump_figures_read_the_last_sample(capsys):
    w = measure.Waveforms({"time": np.array([0.0, 1e-9, 2e-9]),
                           "v(xcore.vcp_p)": np.array([0.9, 0.85, 0.83]),
                           "v(xcore.vcp_n)": np.array([0.7, 0.75, 0.77])}, "synthetic")
    cm = inlock.pump_figures(w)
    assert cm == pytest.approx([0.8, 0.8, 0.8])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["vd_mv"]) == pytest.approx(60.0)
    assert float(figures["cm_mv"]) == pytest.approx(800.0)


def test_run_cycles_runs_two_spare_cycles_and_reads_from_its_start():
    class Run(inlock.Locked):
        def __init__(self):
            self.period, self.now, self.calls = T, 40e-9, []

        def run_to(self, t_stop):
            self.calls.append(("run_to", t_stop))
            self.now = t_stop

        def waveforms(self):
            return "waves"

        def edge_errors(self, w=None, since=None):
            self.calls.append(("edge_errors", w, since))
            return "ext", "errors"

    run = Run()
    assert run.run_cycles(32) == (40e-9, "waves", "ext", "errors")
    assert run.calls == [("run_to", pytest.approx(40e-9 + 34 * T)), ("edge_errors", "waves", 40e-9)]


# jitter: the last 64 cycles of the settled series

def settled_errors(pp=5e-12, mean=-12e-12, early=40e-12):
    """100 edge errors: 36 of a loop still moving (a 40 ps excursion), then 64 settled ones
    with a pattern of exactly `pp` peak-to-peak about `mean`."""
    pattern = np.sin(2 * np.pi * np.arange(64) / 9.0)
    pattern = pp * (pattern - pattern.min()) / (pattern.max() - pattern.min())
    settled = mean + pattern - pattern.mean()
    moving = mean + early * np.exp(-np.arange(36) / 10.0)
    return np.concatenate((moving, settled)), settled


def test_jitter_reads_the_last_64_cycles():
    errors, settled = settled_errors()
    pp, mean = jitter.read(errors)
    assert pp == pytest.approx(5e-12, abs=1e-16)
    assert mean == pytest.approx(settled.mean(), abs=1e-16)


def test_jitter_larger_first_or_last():
    # one cycle 3 ps off at either end of the window, above and below
    _, settled = settled_errors(pp=2e-12)
    for index, step in [(0, 3e-12), (-1, 3e-12), (0, -3e-12), (-1, -3e-12)]:
        errors = settled.copy()
        errors[index] += step
        top, bottom = max(errors.max(), settled.max()), min(errors.min(), settled.min())
        assert jitter.read(errors)[0] == pytest.approx(top - bottom, abs=1e-16)


def test_jitter_too_few_cycles():
    _, settled = settled_errors()
    with pytest.raises(MeasureError):
        jitter.read(settled[1:])


def test_jitter_garbled():
    errors, _ = settled_errors()
    errors[80] = np.nan
    with pytest.raises(MeasureError):
        jitter.read(errors)


# supply: the edges of the three read ripple periods

def ripple_run(first=1.31e-9, count=240, amplitude=6e-12):
    """ext_clk edges a period apart and edge errors following a 10 MHz ripple, with a 30 ps
    step before and after the read span so that a wrong span shows."""
    ext = first + T * np.arange(count)
    errors = -10e-12 + amplitude * np.sin(2 * np.pi * 10e6 * ext)
    errors[(ext < 98.75e-9) | (ext >= 398.75e-9)] += 30e-12
    return ext, errors


def test_ripple_errors_three_periods():
    ext, errors = ripple_run(count=240)
    read = supply.ripple_errors(ext, errors, 98.75e-9, 398.75e-9, T)
    assert read.size == 120
    assert measure.peak_to_peak(read) == pytest.approx(12e-12, abs=0.1e-12)
    assert read.mean() == pytest.approx(-10e-12, abs=0.05e-12)


def test_ripple_errors_missing_edge():
    ext, errors = ripple_run()
    keep = np.ones(ext.size, bool)
    keep[100] = False
    with pytest.raises(MeasureError):
        supply.ripple_errors(ext[keep], errors[keep], 98.75e-9, 398.75e-9, T)


def test_ripple_errors_run_too_short():
    ext, errors = ripple_run(count=120)
    with pytest.raises(MeasureError):
        supply.ripple_errors(ext, errors, 98.75e-9, 398.75e-9, T)


def test_ripple_errors_garbled():
    ext, errors = ripple_run()
    with pytest.raises(MeasureError):
        supply.ripple_errors(ext, errors[:-1], 98.75e-9, 398.75e-9, T)
