"""Tests of model/fit.py on synthetic data and on garbled input."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit                              # noqa: E402
from model.path import FitError                    # noqa: E402

PS = 1e-12
T = 2e-9


def transient(d0=150 * PS, td=230 * PS, after=420 * PS, start=1e-9):
    """Edges of one taps transient: ext at start + n T, tap k at + d0 + k td, int_clk after tap 16."""
    ext = start + T * np.arange(5)
    taps = {k: ext + d0 + k * td for k in range(1, 17)}
    out = taps[16] + after
    return ext, taps, out


def test_tap_delays_known_answer():
    ext, taps, out = transient()
    delays = fit.tap_delays(ext, taps, out)
    for k in (1, 8, 16):
        assert delays[k] == pytest.approx(150 * PS + k * 230 * PS + 420 * PS)


def test_tap_delays_past_a_dead_first_edge():
    # the first two edges die after tap 14: taps 15 and 16 and int_clk lack them
    ext, taps, out = transient(td=400 * PS)
    for k in (15, 16):
        taps[k] = taps[k][2:]
    delays = fit.tap_delays(ext, taps, out[2:])
    assert delays[16] == pytest.approx(150 * PS + 16 * 400 * PS + 420 * PS)


def test_tap_delays_garbled():
    ext, taps, out = transient()
    with pytest.raises(FitError, match="int_clk has no rising edge"):
        fit.tap_delays(ext, taps, out[:1])
    with pytest.raises(FitError, match="does not follow"):
        fit.tap_delays(ext, taps, out + 3e-9)
    short = dict(taps)
    del short[7]
    with pytest.raises(FitError, match="1..16"):
        fit.tap_delays(ext, short, out)
    with pytest.raises(FitError, match="at least 3"):
        fit.tap_delays(ext[:2], taps, out)
    with pytest.raises(FitError, match="tap 9 has no rising edge"):
        fit.tap_delays(ext, {**taps, 9: taps[9][:1]}, out)
    bad = dict(taps)
    bad[3] = np.array([np.nan, 1.0])
    with pytest.raises(FitError, match="NaN"):
        fit.tap_delays(ext, bad, out)


def test_line_from_transients():
    vd = [0.45, 0.0, -0.45]
    rows = [fit.tap_delays(*transient(td=(230 - 250 * v) * PS)) for v in vd]
    line = fit.line(vd, rows)
    assert line.gain(4, 0.2) == pytest.approx(4 * 250 * PS)
    with pytest.raises(FitError, match="3 control points but 2"):
        fit.line(vd, rows[:2])


def pump_waveform(errors, up, dn, drift, dead_zone=0.0):
    """vd sampled every 10 ps, stepping at each cycle's PD pulse by the pump's law."""
    n = len(errors)
    ext = 1e-9 + T * np.arange(n)
    out = ext + np.asarray(errors)
    t = np.arange(0, ext[-1] + T, 10 * PS)
    vd = np.zeros_like(t)
    level = 0.0
    for e, x in zip(errors, ext):
        if abs(e) > dead_zone:
            level += up * e if e > 0 else dn * e
        level += drift
        vd[t >= x + 300 * PS] = level
    return t, vd, ext, out


def test_pump_fit_recovers_gain_mismatch_and_drift():
    errors = np.concatenate([250 * PS * 0.9 ** np.arange(25), -250 * PS * 0.9 ** np.arange(25)])
    t, vd, ext, out = pump_waveform(errors, 4.2e7, 3.8e7, 20e-6)
    e, dvd = fit.per_cycle(t, vd, ext, out, T)
    assert e == pytest.approx(errors, abs=1e-15)
    pump, resolution = fit.pump(e, dvd)
    assert pump.up == pytest.approx(4.2e7, rel=1e-6)
    assert pump.dn == pytest.approx(3.8e7, rel=1e-6)
    assert pump.drift == pytest.approx(20e-6, rel=1e-4)
    assert pump.mismatch == pytest.approx(0.1, rel=1e-5)
    assert pump.dead_zone == 0.0
    assert resolution == pytest.approx(250 * PS * 0.9 ** 24, rel=1e-6)


def test_pump_fit_finds_the_dead_zone():
    errors = np.concatenate([250 * PS * 0.9 ** np.arange(30), -250 * PS * 0.9 ** np.arange(30)])
    t, vd, ext, out = pump_waveform(errors, 4e7, 4e7, 0.0, dead_zone=15 * PS)
    pump, _ = fit.pump(*fit.per_cycle(t, vd, ext, out, T))
    inside = np.abs(errors)[np.abs(errors) <= 15 * PS]
    assert pump.dead_zone == pytest.approx(inside.max())
    assert 13 * PS < pump.dead_zone <= 15 * PS


def test_pump_fit_garbled():
    errors = np.concatenate([250 * PS * 0.9 ** np.arange(25), -250 * PS * 0.9 ** np.arange(25)])
    t, vd, ext, out = pump_waveform(errors, 4e7, 4e7, 0.0)
    e, dvd = fit.per_cycle(t, vd, ext, out, T)
    with pytest.raises(FitError, match="late int_clk must raise vd"):
        fit.pump(e, -dvd)
    with pytest.raises(FitError, match="three cycles of each sign"):
        fit.pump(e[e > 0], dvd[e > 0])
    with pytest.raises(FitError, match="errors but"):
        fit.pump(e, dvd[:-1])
    with pytest.raises(FitError, match="NaN"):
        fit.pump(np.where(e > 0, np.nan, e), dvd)
    with pytest.raises(FitError, match="dead zone needs three"):
        keep = np.abs(e) >= 50 * PS
        fit.pump(e[keep], dvd[keep])
    with pytest.raises(FitError, match="half a period"):
        fit.per_cycle(t, vd, ext, ext + 1.2e-9, T)


def code_waveform(currents, cap=2e-12, width=500 * PS, period=2.5e-9, pulses=4):
    """vd of the codes deck: for each code, `pulses` UP then `pulses` DN pulses of its current."""
    t, vd, windows, now, level = [0.0], [0.0], {}, 1e-9, 0.0
    for code, icp in currents.items():
        pairs = []
        for n in range(2 * pulses):
            level += (1 if n < pulses else -1) * 2 * icp * width / cap
            t += [now + 0.5e-9, now + 0.5e-9 + width]
            vd += [vd[-1], level]
            pairs.append((now + 0.25e-9, now + period + 0.25e-9))
            now += period
        windows[code] = (pairs[1:pulses], pairs[pulses + 1:])
    t.append(now + 1e-9)
    vd.append(level)
    return np.array(t), np.array(vd), windows


def test_code_currents_and_icp_by_taps():
    currents = {c: 720e-6 / max(c + 1, 4) for c in range(15)}
    currents[15] = 40e-6
    t, vd, windows = code_waveform(currents)
    found = fit.code_currents(t, vd, windows, 2e-12, 500 * PS)
    for code, icp in currents.items():
        assert found[code] == pytest.approx(icp, rel=1e-9)
    by_taps = fit.icp_by_taps(found, 8, 81e-6)
    assert sorted(by_taps) == list(range(1, 17))
    assert by_taps[8] == pytest.approx(81e-6)
    assert by_taps[4] == pytest.approx(81e-6 * 2)
    assert by_taps[1] == pytest.approx(by_taps[4])
    assert by_taps[16] == pytest.approx(81e-6 * 40 / 90)


def test_code_currents_garbled():
    t, vd, windows = code_waveform({3: 180e-6, 15: 40e-6})
    with pytest.raises(FitError, match="wrong way"):
        fit.code_currents(t, -vd, windows, 2e-12, 500 * PS)
    with pytest.raises(FitError, match="no pulses"):
        fit.code_currents(t, vd, {3: ([], windows[3][1])}, 2e-12, 500 * PS)
    with pytest.raises(FitError, match="outside"):
        fit.code_currents(t[:5], vd[:5], windows, 2e-12, 500 * PS)
    with pytest.raises(FitError, match="code 7"):
        fit.icp_by_taps({3: 180e-6}, 8, 90e-6)


def test_capacitance():
    t = np.linspace(0, 10e-9, 1001)
    v = np.clip(t - 1e-9, 0, 8e-9) * 40e-6 / 2.1e-12
    assert fit.capacitance(t, v, 40e-6, 2e-9, 8e-9) == pytest.approx(2.1e-12)
    with pytest.raises(FitError, match="did not charge"):
        fit.capacitance(t, np.zeros_like(t), 40e-6, 2e-9, 8e-9)
    with pytest.raises(FitError, match="not inside"):
        fit.capacitance(t, v, 40e-6, 2e-9, 12e-9)


def test_needed_delays_across_a_frequency_step():
    # 400 MHz up to edge 10, then 416 MHz; two edges in the path: the needed delay falls from
    # 2 T to 2 T' over the two edges after the step
    T1, T2 = 2.5e-9, 1 / 416e6
    ext = np.array([n * T1 if n <= 10 else 10 * T1 + (n - 10) * T2 for n in range(20)])
    needed = fit.needed_delays(ext, ext, 2, 9, 5)
    assert needed == pytest.approx([2 * T1, 2 * T1, T1 + T2, 2 * T2, 2 * T2])
    with pytest.raises(FitError, match="outside"):
        fit.needed_delays(ext, ext, 2, 1, 5)
    with pytest.raises(FitError, match="outside"):
        fit.needed_delays(ext, ext, 2, 18, 5)


def test_step_error_in_percent_both_signs():
    model = np.array([-100.0, -100.0, -90.0, -81.0])
    assert fit.step_error(model, model + np.array([0, 0, 12.0, 0]), 100) == pytest.approx(12)
    assert fit.step_error(model, model - np.array([0, 0, 12.0, 0]), 100) == pytest.approx(12)
    assert fit.step_error(model, model + 5, 50) == pytest.approx(10)
    with pytest.raises(FitError, match="cycles"):
        fit.step_error(model, model[:3], 100)
    with pytest.raises(FitError, match="positive"):
        fit.step_error(model, model, 0)
