"""Tests of the started-in-lock benches' readings on synthetic waveforms."""

import numpy as np
import pytest

import inlock
import measure
import power
import spe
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
