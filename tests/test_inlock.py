"""Tests of the started-in-lock pre-run's readings (benches/inlock.py)."""

import math
import os

import numpy as np
import pytest

import deck
import inlock
import measure
from measure import MeasureError
from conftest import stand_in_ngspice

T = 2.5e-9
RX = 56e-12
OUT = 300e-12
VDD = 1.8


def cell(vd):
    """A cell delay falling linearly with vd: 230 ps at the centre, 260 ps/V."""
    return 230e-12 - 260e-12 * vd


def tables(vds=(inlock.PRE_VD, 0.0), rx=RX, out=OUT, half=T / 2, fall_extra=0.0):
    return [inlock.Table(vd, rx + cell(vd) * np.arange(1, 17),
                         rx + fall_extra + cell(vd) * np.arange(1, 17), out, half) for vd in vds]


def solutions(fall_extra=0.0, half=T / 2, span=0.45):
    """Every (|vd|, inv, taps, vd) that aligns the edge in the linear model, by hand."""
    found = []
    for inv in (0, 1):
        for taps in range(1, 17):
            for turns in range(0, 5):
                target = turns * T - (half if inv else 0.0) - RX - OUT - (fall_extra if inv else 0.0)
                vd = (230e-12 - target / taps) / 260e-12
                if abs(vd) <= span:
                    found.append((abs(vd), inv, taps, vd))
    return sorted(found)


def test_sequencer_without_inversion():
    # at 4 taps the edge is 1,276 ps after ext_clk's, past half a period: no inversion; the
    # edge error at vd = 0 first turns positive at 10 taps (+156 ps), past lag's 140 ps, so
    # the search steps back to 9 taps, locked at 356 ps + 9 td = 2.5 ns, td = 238.2 ps,
    # vd = -32 mV (the long side, as the fine loop finds it)
    inv, taps, vd, delay, gain = inlock.choose(tables(), T)
    assert (inv, taps) == (0, 9)
    assert vd == pytest.approx((230e-12 - (T - RX - OUT) / 9) / 260e-12, abs=1e-4)
    assert delay == pytest.approx(T, abs=0.1e-12)
    assert gain == pytest.approx(-9 * 260e-12, rel=1e-6)


def test_sequencer_keeps_the_taps_under_lags_threshold():
    # a period of 2,536 ps: at 4 taps the edge is still past half a period (1,276 > 1,268 ps),
    # and at 10 taps it is +120 ps late, under lag's 140 ps, so the search keeps 10 taps
    period = 2.536e-9
    inv, taps, vd, _, _ = inlock.choose(tables(half=period / 2), period)
    assert (inv, taps) == (0, 10)
    assert vd == pytest.approx((230e-12 - (period - RX - OUT) / 10) / 260e-12, abs=1e-4)


def test_sequencer_with_inversion():
    # out 100 ps: at 4 taps the edge is 1,076 ps after ext_clk's, inside half a period: invert;
    # from the falling edge 1,250 + 156 + 230 k turns positive at 5 taps, td = 218.8 ps
    inv, taps, vd, delay, gain = inlock.choose(tables(out=100e-12), T)
    assert (inv, taps) == (1, 5)
    assert vd == pytest.approx((230e-12 - (T / 2 - RX - 100e-12) / 5) / 260e-12, abs=1e-4)
    assert delay == pytest.approx(T / 2, abs=0.1e-12)
    assert gain == pytest.approx(-5 * 260e-12, rel=1e-6)


def test_sequencer_reads_the_falling_delays_when_inverted():
    # 60 ps more on the falling side only: the inverted search reaches at 5 taps still, with
    # td = 206.8 ps
    inv, taps, vd, _, _ = inlock.choose(tables(out=100e-12, fall_extra=60e-12), T)
    assert (inv, taps) == (1, 5)
    assert vd == pytest.approx((230e-12 - (T / 2 - RX - 60e-12 - 100e-12) / 5) / 260e-12, abs=1e-4)


def test_sequencer_lock_point_outside_the_span():
    with pytest.raises(MeasureError, match="no lock point"):
        inlock.choose(tables(), T, span=(-0.02, 0.02))


def test_sequencer_clock_too_slow():
    # 100 MHz: 16 taps of 230 ps never reach ext_clk's next edge
    with pytest.raises(MeasureError, match="no tap count up to 16"):
        inlock.choose(tables(half=5e-9), 10e-9)


def test_centre_nearest_the_centre():
    _, inv_best, taps_best, vd_best = solutions()[0]
    inv, taps, vd, delay, gain = inlock.choose(tables(), T, rule="centre")
    assert (inv, taps) == (inv_best, taps_best)
    assert vd == pytest.approx(vd_best, abs=1e-4)
    assert delay == pytest.approx(RX + OUT + taps * cell(vd), abs=0.1e-12)
    assert gain == pytest.approx(-taps * 260e-12, rel=1e-6)


def test_centre_reads_the_falling_delays_when_inverted():
    plain, shifted = solutions()[0], solutions(fall_extra=120e-12)[0]
    assert plain[1:3] != shifted[1:3]
    inv, taps, vd, _, _ = inlock.choose(tables(fall_extra=120e-12), T, rule="centre")
    assert (inv, taps) == shifted[1:3]
    assert vd == pytest.approx(shifted[3], abs=1e-4)


def test_centre_within_a_narrow_span():
    inv, taps, vd, _, _ = inlock.choose(tables(), T, span=(-0.040, -0.030), rule="centre")
    assert -0.040 <= vd <= -0.030
    assert [x for x in solutions() if -0.040 <= x[3] <= -0.030][0][1:3] == (inv, taps)


def test_centre_with_no_solution_in_the_span():
    with pytest.raises(MeasureError, match="no tap count"):
        inlock.choose(tables(), T, span=(-0.001, 0.001), rule="centre")


@pytest.mark.parametrize("rule", ["sequencer", "centre"])
def test_choose_rejects_a_delay_rising_with_vd(rule):
    # the sign chain makes the delay fall as vd rises; a table the other way round has no lock
    mirrored = [tab._replace(vd=-tab.vd) for tab in tables()]
    with pytest.raises(MeasureError):
        inlock.choose(mirrored, T, rule=rule)


def test_choose_needs_distinct_points():
    with pytest.raises(MeasureError, match="distinct"):
        inlock.choose(tables(vds=(0.1, 0.1)), T)


def test_choose_unknown_rule():
    with pytest.raises(ValueError, match="rule"):
        inlock.choose(tables(), T, rule="nearest")


# ---------------------------------------------------------------------------------------------
# tap_delays on a synthetic pre-run waveform

def ramp(t, times, rising_first=True):
    """0..1 square wave toggling at `times` with 40 ps linear edges."""
    v = np.zeros_like(t)
    for i, x in enumerate(times):
        step = np.clip((t - x) / 40e-12 + 0.5, 0, 1)
        v += step if i % 2 == 0 else -step
    return v if rising_first else 1 - v


def prerun_waves(td=230e-12, out=OUT, rx=RX, fall_extra=0.0):
    t = np.arange(0, 12e-9, 2e-12)
    ext_rise = [T / 2 + k * T for k in range(4)]
    ext_times = sorted(ext_rise + [r + T / 2 for r in ext_rise])
    w = measure.Waveforms({"time": t, "v(ext_clk)": VDD * ramp(t, ext_times)}, "synthetic")
    for k in range(1, 17):
        times = []
        for r in ext_rise:
            times += [r + rx + k * td, r + T / 2 + rx + fall_extra + k * td]
        swing = ramp(t, times)
        w[f"v(xcore.t{k}_p)"] = VDD - 0.4 + 0.4 * swing
        w[f"v(xcore.t{k}_n)"] = VDD - 0.4 * swing
    sel = inlock.PRE_SEL + 1
    w["v(int_clk)"] = VDD * ramp(t, sorted(
        [r + rx + sel * td + out for r in ext_rise] + [r + T / 2 + rx + sel * td + out for r in ext_rise]))
    return w


def test_tap_delays_known_answer():
    rise, fall, out, half = inlock.tap_delays(prerun_waves(fall_extra=15e-12), VDD, T)
    assert rise == pytest.approx(RX + 230e-12 * np.arange(1, 17), abs=0.5e-12)
    assert fall == pytest.approx(RX + 15e-12 + 230e-12 * np.arange(1, 17), abs=0.5e-12)
    assert out == pytest.approx(OUT, abs=0.5e-12)
    assert half == pytest.approx(T / 2, abs=0.5e-12)


def test_tap_delays_past_a_period():
    # 16 taps of 330 ps reach 5.3 ns, two periods: each tap is chained to the one before
    rise, _, _, _ = inlock.tap_delays(prerun_waves(td=330e-12), VDD, T)
    assert rise[-1] == pytest.approx(RX + 16 * 330e-12, abs=0.5e-12)


def test_tap_delays_dead_tap():
    w = prerun_waves()
    w["v(xcore.t12_p)"] = np.full_like(w.time, VDD - 0.2)
    w["v(xcore.t12_n)"] = np.full_like(w.time, VDD - 0.2)
    with pytest.raises(MeasureError, match="tap 12"):
        inlock.tap_delays(w, VDD, T)


def test_tap_delays_missing_column():
    w = prerun_waves()
    del w["v(int_clk)"]
    with pytest.raises(MeasureError, match="int_clk"):
        inlock.tap_delays(w, VDD, T)


# ---------------------------------------------------------------------------------------------
# settled: three successive windows, here of 32 cycles

def test_settled_constant_offset():
    ok, diff = inlock.settled(np.full(100, -22e-12), 32)
    assert ok and diff == pytest.approx(0.0, abs=1e-18)


def test_settled_reads_the_last_windows():
    # a 200 ps start that decays with beta = 0.1 is settled by cycle 150, not by cycle 100
    errors = -15e-12 + 200e-12 * np.exp(-0.1 * np.arange(150))
    assert inlock.settled(errors, 32)[0]
    ok, diff = inlock.settled(errors[:100], 32)
    assert not ok and diff > 1e-12


def test_settled_drift_of_one_ps_per_window_and_a_half():
    # 1.5 ps between window means: not settled; 0.5 ps: settled
    assert not inlock.settled(np.arange(96) * 1.5e-12 / 32, 32)[0]
    assert inlock.settled(np.arange(96) * 0.5e-12 / 32, 32)[0]


def test_settled_overshoot_fools_two_windows_not_three():
    # an overshoot whose turning point sits between two windows, then a slow drift back
    n = np.arange(96)
    errors = -17e-12 + 0.004e-12 * (n - 32) ** 2
    first, second, third = errors.reshape(3, 32).mean(axis=1)
    assert abs(second - first) < 1e-12 < abs(third - second)
    assert not inlock.settled(errors, 32)[0]


def test_settled_picks_the_larger_difference_in_either_order():
    up = np.concatenate([np.zeros(32), np.full(32, 0.3e-12), np.full(32, 2.0e-12)])
    down = up[::-1].copy()
    assert inlock.settled(up, 32)[1] == pytest.approx(1.7e-12)
    assert inlock.settled(down, 32)[1] == pytest.approx(1.7e-12)


def test_settled_too_few_cycles():
    with pytest.raises(MeasureError, match="does not fit"):
        inlock.settled(np.zeros(95), 32)


def test_settled_garbled():
    errors = np.zeros(96)
    errors[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        inlock.settled(errors, 32)


def test_fallback_sixteen_taps_without_inversion():
    # 250 MHz: 356 ps + 16 td = 4 ns at td = 227.75 ps, vd = +8.7 mV
    inv, taps, vd, delay, gain = inlock.choose(tables(half=2e-9), 4e-9, rule="fallback")
    assert (inv, taps) == (0, 16)
    assert vd == pytest.approx((230e-12 - (4e-9 - RX - OUT) / 16) / 260e-12, abs=1e-4)
    assert gain == pytest.approx(-16 * 260e-12, rel=1e-6)


def test_fallback_outside_the_span():
    with pytest.raises(MeasureError, match="16 taps without inversion"):
        inlock.choose(tables(half=2e-9), 4e-9, span=(0.05, 0.45), rule="fallback")


# ---------------------------------------------------------------------------------------------
# choose with a target edge error, and the detector's input skew

@pytest.mark.parametrize("target", [-13e-12, 13e-12])
def test_sequencer_lock_point_at_a_target(target):
    # the same codes as with no target (inv 0, 9 taps after the step back), the lock point
    # moved by target / gain
    inv, taps, vd, delay, _ = inlock.choose(tables(), T, target=target)
    assert (inv, taps) == (0, 9)
    assert vd == pytest.approx((230e-12 - (T + target - RX - OUT) / 9) / 260e-12, abs=1e-4)
    assert delay == pytest.approx(T + target, abs=0.1e-12)


def test_centre_lock_point_at_a_target():
    _, inv_best, taps_best, vd_best = solutions()[0]
    inv, taps, vd, _, _ = inlock.choose(tables(), T, rule="centre", target=-10e-12)
    assert (inv, taps) == (inv_best, taps_best)
    assert vd == pytest.approx(vd_best + 10e-12 / (taps * 260e-12), abs=1e-4)


def skew_waves(ref_delay, fb_delay, lead=-11e-12):
    t = np.arange(0, 12e-9, 1e-12)
    ext = [T / 2 + k * T for k in range(4)]
    fb = [x + lead for x in ext]

    def clock(rises):
        return VDD * ramp(t, sorted(rises + [r + T / 2 for r in rises]))

    return measure.Waveforms({"time": t, "v(ext_clk)": clock(ext), "v(int_clk)": clock(fb),
                              "v(xcore.xpd.refi)": clock([x + ref_delay for x in ext]),
                              "v(xcore.xpd.fbi)": clock([x + fb_delay for x in fb])}, "synthetic")


@pytest.mark.parametrize("ref_delay, fb_delay", [(40e-12, 53e-12), (53e-12, 40e-12)])
def test_input_skew_known_answer_both_orders(ref_delay, fb_delay):
    skew = inlock.input_skew(skew_waves(ref_delay, fb_delay), VDD, T, 0.0, 11e-9)
    assert skew == pytest.approx(fb_delay - ref_delay, abs=0.3e-12)


def test_input_skew_missing_stage_output():
    w = skew_waves(40e-12, 53e-12)
    w["v(xcore.xpd.fbi)"] = np.zeros_like(w.time)
    with pytest.raises(MeasureError):
        inlock.input_skew(w, VDD, T, 0.0, 11e-9)


def test_input_skew_empty_interval():
    with pytest.raises(MeasureError, match="no ext_clk rising edge"):
        inlock.input_skew(skew_waves(40e-12, 53e-12), VDD, T, 11.5e-9, 11.9e-9)


# ---------------------------------------------------------------------------------------------
# Ngspice in pipe mode: one more start with true gmin stepping after an overflow, as deck.run

PIPE_STAND_IN = """#!/usr/bin/env python3
# stand-in for ngspice -p: tran overflows in dynamic gmin stepping unless the deck asks for true
# gmin stepping; ALWAYS overflows whatever the options, BROKEN fails otherwise
import sys
deck = open(sys.argv[2]).read()
seen = open(sys.argv[2] + ".commands", "w")
for line in sys.stdin:
    line = line.strip()
    seen.write(line + "\\n")
    seen.flush()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("tran") or line == "resume":
        if "BROKEN" in deck:
            print("Error: no such vector x", flush=True)
        elif "FALSE" in deck and "gminsteps" not in deck:
            print("doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.", flush=True)
            print("tran simulation(s) aborted", flush=True)
        elif "FALSE" in deck:
            print("Note: Source stepping completed", flush=True)
        elif "ALWAYS" in deck or "gminsteps" not in deck:
            print("Error: 4.5e+275, 2 out of range for ^", flush=True)
        else:
            print("Note: Source stepping completed", flush=True)
    elif line == "rusage all":
        print("Transient timepoints = 120", flush=True)
        print("Transient iterations = 480", flush=True)
    elif line == "quit":
        break
"""


@pytest.fixture
def pipe(tmp_path, monkeypatch):
    return stand_in_ngspice(tmp_path, monkeypatch, PIPE_STAND_IN)


def test_pipe_overflow_runs_again_with_true_gmin_stepping(pipe, capsys):
    spice = inlock.Ngspice(pipe, "main", "title\n" + deck.OPTIONS + ".end\n")
    lines = spice.command("stop when time > 1n\ntran 2p 10n")
    assert any("Source stepping completed" in x for x in lines)
    stepped = os.path.join(pipe.dir, "main_stepped.sp")
    assert deck.STEPPED_OPTIONS in open(stepped).read()
    # the commands sent before the overflow are sent again to the new process, then the next
    assert "tran 2p 10n" in open(stepped + ".commands").read()
    spice.command("resume")
    assert open(stepped + ".commands").read().count("resume") == 1
    assert spice.close() >= 0
    assert "true gmin stepping" in capsys.readouterr().out


def test_pipe_false_start_runs_again_with_true_gmin_stepping(pipe, capsys):
    spice = inlock.Ngspice(pipe, "main", "title FALSE\n" + deck.OPTIONS + ".end\n")
    lines = spice.command("tran 2p 10n")
    assert any("Source stepping completed" in x for x in lines)
    assert deck.STEPPED_OPTIONS in open(os.path.join(pipe.dir, "main_stepped.sp")).read()
    assert "left the transient no first step" in capsys.readouterr().out


def test_pipe_overflow_twice_fails(pipe):
    spice = inlock.Ngspice(pipe, "main", "title ALWAYS\n" + deck.OPTIONS + ".end\n")
    with pytest.raises(SystemExit, match="main_stepped.sp"):
        spice.command("tran 2p 10n")


def test_pipe_overflow_without_the_options_line_fails(pipe):
    spice = inlock.Ngspice(pipe, "main", "title\n.options method=trap\n.end\n")
    with pytest.raises(SystemExit, match="main.sp"):
        spice.command("tran 2p 10n")
    assert not os.path.exists(os.path.join(pipe.dir, "main_stepped.sp"))


def test_pipe_other_errors_fail_without_a_second_run(pipe):
    spice = inlock.Ngspice(pipe, "main", "title BROKEN\n" + deck.OPTIONS + ".end\n")
    with pytest.raises(SystemExit, match="no such vector"):
        spice.command("tran 2p 10n")
    assert not os.path.exists(os.path.join(pipe.dir, "main_stepped.sp"))


def test_input_skew_ignores_an_edge_at_the_end():
    # the waveform ends 20 ps after the last ext_clk edge, before its stage output switches
    w = skew_waves(40e-12, 53e-12)
    cut = w.time <= 3.5 * T + 20e-12
    short = measure.Waveforms({name: values[cut] for name, values in w.items()}, "synthetic")
    assert inlock.input_skew(short, VDD, T, 0.0, 12e-9) == pytest.approx(13e-12, abs=0.3e-12)


# ---------------------------------------------------------------------------------------------
# choose with a reading taken with the input inverted

def flipped_table(vd=0.0, rx_inverted=RX + 7e-12, half=T / 2):
    """With the input inverted, ext_clk's falling edge runs through the taps as a rising crossing."""
    rise = half + rx_inverted + cell(vd) * np.arange(1, 17)
    return inlock.Table(vd, rise, rise - half, 100e-12, half)


def test_inverted_path_from_the_flipped_reading():
    # the falling crossings run 200 ps slow, which the flipped reading shows the inverted path
    # does not see: the lock point is that of the rising path through the inverted receiver
    misleading = tables(out=100e-12, fall_extra=200e-12)
    inv, taps, vd, delay, gain = inlock.choose(misleading, T, flipped=flipped_table())
    assert (inv, taps) == (1, 5)
    assert vd == pytest.approx((230e-12 - (T / 2 - RX - 7e-12 - 100e-12) / 5) / 260e-12, abs=1e-4)
    assert delay == pytest.approx(T / 2, abs=0.1e-12)
    assert gain == pytest.approx(-5 * 260e-12, rel=1e-6)
    # without it, the falling crossings give another tap count
    assert inlock.choose(misleading, T)[:2] != (1, 5)


def test_inverted_path_reading_away_from_the_centre():
    # the same answer when the flipped reading is taken at another vd
    at_centre = inlock.choose(tables(out=100e-12), T, flipped=flipped_table())
    off_centre = inlock.choose(tables(out=100e-12), T, flipped=flipped_table(vd=0.05))
    assert off_centre[:2] == at_centre[:2]
    assert off_centre[2] == pytest.approx(at_centre[2], abs=1e-4)


def test_inverted_reading_leaves_the_plain_path_alone():
    # a clock that needs no inversion keeps its codes and lock point
    assert inlock.choose(tables(), T, flipped=flipped_table()) == pytest.approx(inlock.choose(tables(), T))


def test_pre_run_times_inverted_reading():
    plain = inlock.pre_run_times(T)
    times = inlock.pre_run_times(T, inverted=True)
    assert len(times) == 5 and times[:2] == plain[:2]
    assert times[2][0] == pytest.approx(plain[1][1] + 2 * T)
    assert times[3][0] == pytest.approx(times[2][1] + 2 * T)


# ---------------------------------------------------------------------------------------------
# The loop's own zero from a few closed cycles (warm start)

NOMINAL = 2 * inlock.ICP / inlock.CLOOP


def closed_loop(before, zero, slope=NOMINAL, gain=-1.7e-9, vd_open=0.115, cycles=10):
    """A loop with latency 1: open until the edge at index 3; from the third edge after that
    (the detector arming) each edge's error e moves vd by slope * (e - zero) a quarter period
    later, and the next edge by gain times that step. Returns (time, vd, ext, errors, t_close,
    t_open)."""
    ext = np.arange(20) * T + 30e-12
    t_close, t_open = ext[3] + T / 2, ext[3 + cycles] + T / 2
    errors = np.full(ext.size, before)
    step_times, steps = [], []
    for k in range(4, 4 + cycles):
        errors[k] = errors[k - 1] + gain * (steps[-1] if steps else 0.0)
        steps.append(slope * (errors[k] - zero) if k >= 6 else 0.0)
        step_times.append(ext[k] + T / 4)
    errors[4 + cycles:] = errors[3 + cycles] + gain * steps[-1]
    time = np.arange(0, ext[-1] + T, 1e-12)
    vd = vd_open + np.array([sum(s for ts, s in zip(step_times, steps) if ts <= t) for t in time[::500]])
    vd = np.repeat(vd, 500)[:time.size]
    return time, vd, ext, errors, t_close, t_open


@pytest.mark.parametrize("before, zero, strength", [(+8e-12, -14e-12, 1.3), (-30e-12, -12e-12, 1.3),
                                                    (+5e-12, +20e-12, 1.3), (+3.5e-12, -7.4e-12, 2.2)])
def test_loop_zero_fits_the_pump(before, zero, strength):
    # a strong pump: the fitted slope finds the zero, the nominal one would not
    time, vd, ext, errors, t_close, t_open = closed_loop(before, zero, slope=strength * NOMINAL)
    found = inlock.loop_zero(time, vd, ext, errors, t_close, t_open, T, -1.7e-9)
    assert found.slope == pytest.approx(strength * NOMINAL, rel=0.02)
    assert found.zero == pytest.approx(zero, abs=0.3e-12)
    assert found.before == pytest.approx(before)
    assert found.vd == pytest.approx(0.115 + (zero - before) / -1.7e-9, abs=0.2e-3)
    assert found.cycles == 8
    assert found.first == pytest.approx(before)


def test_loop_zero_nominal_slope_near_the_zero():
    # errors within 1 ps of the zero: too little spread to fit, the nominal slope serves
    time, vd, ext, errors, t_close, t_open = closed_loop(-14.5e-12, -14e-12)
    found = inlock.loop_zero(time, vd, ext, errors, t_close, t_open, T, -1.7e-9)
    assert found.slope == NOMINAL
    assert found.zero == pytest.approx(-14e-12, abs=0.05e-12)
    assert found.vd == pytest.approx(0.115 - 0.5e-12 / 1.7e-9, abs=0.05e-3)


def test_loop_zero_open_loop_mean():
    # the line still settling after the codes changed: the open-loop edges read -19, -16 and
    # -15 ps at the same vd, and their mean serves
    time, vd, ext, errors, t_close, t_open = closed_loop(-16e-12, -14e-12)
    errors[3:6] = [-19e-12, -16e-12, -15e-12]
    found = inlock.loop_zero(time, vd, ext, errors, t_close, t_open, T, -1.7e-9)
    assert found.before == pytest.approx(-50e-12 / 3)


def test_loop_zero_rejects_a_wild_fit():
    # a slope five times the nominal is not believed
    time, vd, ext, errors, t_close, t_open = closed_loop(+20e-12, -10e-12, slope=5 * NOMINAL)
    assert inlock.loop_zero(time, vd, ext, errors, t_close, t_open, T, -1.7e-9).slope == NOMINAL


def test_loop_zero_garbled():
    time, vd, ext, errors, t_close, t_open = closed_loop(+8e-12, -14e-12)
    with pytest.raises(MeasureError, match="closed cycles"):
        inlock.loop_zero(time, vd, ext, errors, t_close, t_close + 2 * T, T, -1.7e-9)
    with pytest.raises(MeasureError, match="while the loop was open"):
        inlock.loop_zero(time, vd, ext[6:], errors[6:], t_close, t_open, T, -1.7e-9)
    cut = time < t_open - T
    with pytest.raises(MeasureError, match="waveform ends"):
        inlock.loop_zero(time[cut], vd[cut], ext, errors, t_close, t_open, T, -1.7e-9)


# ---------------------------------------------------------------------------------------------
# The pre-run's sources

class Vdd:
    vdd = VDD


def test_pre_run_plan_sources():
    plan = inlock.pre_run_plan(Vdd(), T, skew=True, inverted=True)
    times = inlock.pre_run_times(T, inverted=True)
    assert plan.flipped == times[2] and plan.readings == times[:2]
    assert plan.stop == times[2][1]
    text = inlock.sources(plan.levels, inlock.LOGIC_LEVELS)
    # tap 8: sel = 7, held as DC levels; pd_en low
    assert "vsel0 sel0 0 1.8000\n" in text and "vsel3 sel3 0 0.0000\n" in text
    assert "vpd_en pd_en 0 0.0000\n" in text
    on = times[0][1]
    assert f"vcentre centre 0 pwl(0 0 {on:.6g} 0 {on + 50e-12:.6g} 1.8000 {on + 4e-9:.6g} 1.8000" in text
    flip = times[1][1]
    assert f"vinv inv 0 pwl(0 0 {flip:.6g} 0 {flip + 50e-12:.6g} 1.8000" in text
    assert set(inlock.DETECTOR_INPUTS) <= set(plan.probes)


def test_sources_changing_levels_are_pwl():
    plan = inlock.pre_run_plan(Vdd(), T)
    text = inlock.sources(plan.levels, ["vdd", "sel0", "pd_en"], changing=["pd_en"])
    assert text == "vdd vdd 0 1.8000\nvsel0 sel0 0 1.8000\nvpd_en pd_en 0 pwl(0 0 1 0)\n"


def test_pre_run_plan_supply_steps():
    plan = inlock.pre_run_plan(Vdd(), T, supply_steps=True)
    assert len(plan.readings) == 4
    up, down = plan.readings[1][1], plan.readings[2][1]
    assert plan.levels["vdd"] == [(0.0, VDD), (up, VDD), (up + 1e-9, VDD + inlock.SUPPLY_STEP),
                                  (down, VDD + inlock.SUPPLY_STEP), (down + 1e-9, VDD - inlock.SUPPLY_STEP)]
    with pytest.raises(ValueError, match="do not share"):
        inlock.pre_run_plan(Vdd(), T, supply_steps=True, inverted=True)


# ---------------------------------------------------------------------------------------------
# The settling checks' edge count

class Steady(inlock.Locked):
    """A loop already settled at -14 ps: port edges 120 ps after each source edge, pd_en half a
    period before the first source edge, the run advanced without ngspice."""

    def __init__(self, margin):
        self.period, self.name, self.max_cycles, self.check_cycles = T, "steady", 192, 16
        self.least = 0
        self.preset = inlock.Preset(1, 5, 0.1, 0.8, 1.2e-9, -1.7e-9, 1, 0.068, 0.0)
        self.t_enable = self.now = 10.25e-9
        self.margin = margin

    def run_to(self, t_stop):
        self.now = max(self.now, t_stop)

    def edge_errors(self, w=None, since=None):
        ext = self.t_enable + T / 2 + 120e-12 + np.arange(400) * T
        ext = ext[ext < self.now - T / 2]
        return ext, np.full(ext.size, -14e-12)

    def settling_series(self):
        _, errors = self.edge_errors()
        return errors, self.common_mode(np.arange(errors.size))

    @staticmethod
    def common_mode(cycles):
        return np.full(cycles.size, 0.78)


@pytest.mark.parametrize("margin, cycles", [(0.0, 90), (T / 4, 75)])
def test_first_check_reads_its_windows(margin, cycles, capsys):
    # beta 0.068: windows of 25 cycles, the first check after 75; at no margin it reads 74
    # edges and the next check, one window of 16 cycles later, 90
    run = Steady(margin)
    assert run.run_until_settled()
    assert run.settle.cycle == cycles
    assert f"settle_cycles = {cycles}" in capsys.readouterr().out


# ---------------------------------------------------------------------------------------------
# The lock point read around itself

def path_error(vd, offset=0.0):
    """The edge error of a 5-tap path like the inverted one at ss: +200 ps at vd = 0 and
    0.86 ps/mV there, flattening to 0.65 ps/mV at its lock near +265 mV."""
    return (200 - 860 * vd + 400 * vd ** 2) * 1e-12 - offset


LOCK = min(r for r in np.roots([400, -860, 200]) if r > 0)
SLOPE = (-860 + 800 * LOCK) * 1e-12


def read_around(guess, error=path_error):
    """The control points that next_reading asks for from a guess, and their edge errors."""
    vds = [guess - inlock.LOCK_STEP, guess + inlock.LOCK_STEP]
    errors = [error(v) for v in vds]
    while (vd := inlock.next_reading(vds, errors)) is not None:
        vds.append(vd)
        errors.append(error(vd))
        assert len(vds) <= inlock.LOCK_READINGS
    return vds, errors


@pytest.mark.parametrize("guess, count", [(0.228, 3), (0.265, 3), (0.30, 3), (0.10, 5), (0.42, 5)])
def test_lock_fit_known_answer(guess, count):
    # the quadratic through three points around the lock is the path itself
    vds, errors = read_around(guess)
    assert len(vds) == count
    vd, gain, delay = inlock.lock_fit(vds, errors, [1.25e-9 + e for e in errors])
    assert LOCK == pytest.approx(0.2653, abs=1e-4)
    assert vd == pytest.approx(LOCK, abs=1e-6)
    assert gain == pytest.approx(SLOPE, rel=1e-6)
    assert delay == pytest.approx(1.25e-9, abs=1e-15)
    assert min(vds) < vd < max(vds)


def test_lock_fit_on_a_cubic_path():
    # a path with a cubic term: within 0.2 mV and 1 % of its slope at the lock
    def error(vd):
        return path_error(vd) + 300e-12 * vd ** 3

    lock = min(r.real for r in np.roots([300, 400, -860, 200]) if abs(r.imag) < 1e-12 and r.real > 0)
    vds, errors = read_around(0.228, error)
    vd, gain, _ = inlock.lock_fit(vds, errors, errors)
    assert vd == pytest.approx(lock, abs=0.2e-3)
    assert gain == pytest.approx((-860 + 800 * lock + 900 * lock ** 2) * 1e-12, rel=0.01)


def test_lock_fit_beta_at_the_lock_not_between_the_first_points():
    # the slope between vd = 0 and +0.1 V is 0.82 ps/mV; at the lock it is 0.65
    vds, errors = read_around(0.228)
    gain = inlock.lock_fit(vds, errors, errors)[1]
    between = (path_error(0.1) - path_error(0.0)) / 0.1
    assert between == pytest.approx(-0.82e-9)
    assert gain == pytest.approx(-0.648e-9, abs=0.001e-9)


def test_lock_fit_either_order():
    vds, errors = read_around(0.10)
    forward = inlock.lock_fit(vds, errors, errors)
    for order in (np.argsort(vds), np.argsort(vds)[::-1]):
        v, e = np.array(vds)[order], np.array(errors)[order]
        assert inlock.next_reading(v, e) is None
        assert inlock.lock_fit(v, e, e) == pytest.approx(forward, rel=1e-12)


def test_lock_fit_never_extrapolates():
    # every point on the late side: the lock lies past them
    vds = [0.0, 0.1, 0.15]
    errors = [path_error(v) for v in vds]
    with pytest.raises(MeasureError, match="bracket"):
        inlock.lock_fit(vds, errors, errors)
    # a pair around the lock with no third near it, or a pair too far apart
    for vds in ([0.0, 0.25, 0.28], [0.1, 0.4, 0.45]):
        errors = [path_error(v) for v in vds]
        assert inlock.next_reading(vds, errors) is not None
        with pytest.raises(MeasureError, match="fewer than three"):
            inlock.lock_fit(vds, errors, errors)


def test_next_reading_toward_the_lock():
    step = inlock.LOCK_STEP
    # late at both: half a step past the straight line's zero; early at both: before it
    assert inlock.next_reading([0.0, 0.1], [200e-12, 100e-12]) == pytest.approx(0.2 + step / 2)
    assert inlock.next_reading([0.5, 0.4], [-100e-12, -50e-12]) == pytest.approx(0.3 - step / 2)
    # one point: a step toward the lock
    assert inlock.next_reading([0.1], [30e-12]) == pytest.approx(0.1 + step)
    # a pair too far apart is split at its straight line's zero
    assert inlock.next_reading([0.0, 0.2], [50e-12, -150e-12]) == pytest.approx(0.05)
    # a close pair gets its third on the side nearer the zero
    assert inlock.next_reading([0.0, 0.05], [10e-12, -40e-12]) == pytest.approx(-step)
    assert inlock.next_reading([0.0, 0.05], [40e-12, -10e-12]) == pytest.approx(0.05 + step)


def test_next_reading_stops_at_its_limit():
    with pytest.raises(MeasureError, match="past"):
        inlock.next_reading([0.4, 0.5], [200e-12, 150e-12])


def test_lock_fit_garbled():
    vds, errors = read_around(0.228)
    with pytest.raises(MeasureError, match="not a number"):
        inlock.lock_fit(vds, errors[:-1] + [np.nan], errors)
    with pytest.raises(MeasureError, match="against"):
        inlock.lock_fit(vds, errors[:-1], errors)
    with pytest.raises(MeasureError, match="within 1 mV"):
        inlock.lock_fit(vds + [vds[0] + 0.2e-3], errors + [errors[0]], errors + [errors[0]])
    with pytest.raises(MeasureError, match="rises through zero"):
        inlock.lock_fit(vds, [-e for e in errors], errors)
    with pytest.raises(MeasureError, match="first control point"):
        inlock.next_reading([], [])


# ---------------------------------------------------------------------------------------------
# The pre-run's lock readings, without ngspice

class Path(inlock.PreRun):
    """A pre-run whose chosen codes give `path_error` against the ext_clk edge a period after
    the one read from (inverted: half a period after its falling edge), vd landing 0.3 mV
    above each point asked for."""

    def __init__(self):
        self.c, self.period, self.now, self.plan, self.name = Vdd(), T, 0.0, None, "path"
        self.asked, self.levels = [], []
        self.spice = type("Spice", (), {"cpu_so_far": staticmethod(lambda: 90.0)})()

    def probes(self, suffix):
        return None

    def set_level(self, node, value, at):
        self.levels.append((node, value))

    def lock_reading(self, vd, taps, length):
        self.asked.append(vd)
        vd += 0.3e-3
        rise = np.full(taps, T + path_error(vd) - OUT)
        return inlock.Table(vd, rise, rise, OUT, T / 2)


@pytest.mark.parametrize("inv, offset", [(1, 0.0), (0, 0.0), (1, -14e-12)])
def test_read_preset_at_the_lock(monkeypatch, inv, offset):
    # the guess from the first two points: 0.86 ps/mV, 37 mV short of the lock
    guess = inlock.Guess(inv, 5, 0.228, T - inv * T / 2, -0.86e-9, 0.78, T / 2, np.nan, offset)
    monkeypatch.setattr(inlock, "read_plan", lambda *args: guess)
    preset = Path().read_preset()
    lock = min(r for r in np.roots([400, -860, 200 - offset * 1e12]) if r > 0)
    assert (preset.inv, preset.taps, preset.cm, preset.offset) == (inv, 5, 0.78, offset)
    assert preset.vd == pytest.approx(lock, abs=1e-6)
    assert preset.gain == pytest.approx((-860 + 800 * lock) * 1e-12, rel=1e-6)
    assert preset.beta == pytest.approx(2 * inlock.ICP * abs(preset.gain) / inlock.CLOOP)
    assert preset.delay == pytest.approx(T - inv * T / 2 + offset, abs=1e-15)
    assert preset.latency == 1 and preset.cpu == 90.0


def test_read_preset_sets_the_codes(monkeypatch):
    guess = inlock.Guess(1, 6, 0.228, T / 2, -0.86e-9, 0.78, T / 2, np.nan, 0.0)
    monkeypatch.setattr(inlock, "read_plan", lambda *args: guess)
    run = Path()
    run.read_preset()
    assert run.levels == [("sel0", VDD), ("sel1", 0.0), ("sel2", VDD), ("sel3", 0.0),
                          ("inv", VDD), ("vdd", VDD)]
    assert run.asked[:2] == pytest.approx([0.228 - inlock.LOCK_STEP, 0.228 + inlock.LOCK_STEP])


def test_read_preset_lock_outside_the_span(monkeypatch):
    # the same path moved 0.3 V along vd: its lock at +0.565 V
    guess = inlock.Guess(1, 5, 0.5, T / 2, -0.86e-9, 0.78, T / 2, np.nan, 0.0)
    monkeypatch.setattr(inlock, "read_plan", lambda *args: guess)
    monkeypatch.setattr(inlock, "READ_LIMIT", 0.7)
    run = Path()
    run.lock_reading = lambda vd, taps, length: inlock.Table(
        vd, np.full(taps, T + path_error(vd - 0.3) - OUT), np.zeros(taps), OUT, T / 2)
    with pytest.raises(MeasureError, match="outside the span"):
        run.read_preset()


# ---------------------------------------------------------------------------------------------
# The settling windows

@pytest.mark.parametrize("beta, window, needed", [(0.043, 39, 117), (0.024, 70, 210), (0.0834, 20, 60),
                                                  (0.2, 9, 27), (0.5, 8, 24)])
def test_settle_window_and_cycles(beta, window, needed):
    assert inlock.settle_window(beta) == window
    assert inlock.settle_needed(beta) == needed
    assert inlock.settle_needed(beta, least=64) == max(needed, 64)


@pytest.mark.parametrize("beta", [0.0, -0.03, np.nan])
def test_settle_window_garbled(beta):
    with pytest.raises(MeasureError, match="positive"):
        inlock.settle_window(beta)


class Falling(Steady):
    """The same loop with the pump's common mode falling 30 mV, time constant 54 cycles."""

    @staticmethod
    def common_mode(cycles):
        return 0.77 + 0.03 * np.exp(-cycles / 54)


def test_settling_waits_for_the_common_mode(capsys):
    # edges settled from the first cycle; after n cycles the common mode's travel still to
    # come is 30 mV e^(-(n - 25)/54) times a window's mean of e^(-j/54), j < 25: 2.18 mV at
    # the check after 155 cycles, 1.62 mV at the next, after 171
    def left(n):
        return 30 * np.exp(-(n - 25) / 54) * np.exp(-np.arange(25) / 54).mean()

    run = Falling(T / 4)
    assert run.run_until_settled()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert int(figures["settle_cycles"]) == 171
    assert left(155) > 2.0 >= left(171)
    assert float(figures["settle_cm_mv"]) == pytest.approx(left(171), rel=1e-3)


def test_cm_settled_known_answers():
    n = np.arange(60, 135)
    decay = 0.77 + 0.03 * np.exp(-n / 54)
    ok, travel = inlock.cm_settled(decay, 25)
    assert travel == pytest.approx(0.03 * np.exp(-110 / 54) * np.exp(-np.arange(25) / 54).mean(), rel=1e-9)
    assert ok == (travel <= inlock.CM_TOL)
    # flat: nothing to come; a ramp of 0.1 mV a window: nine steps; ringing: the last step
    assert inlock.cm_settled(np.full(48, 0.78), 16) == (True, 0.0)
    ramp = 0.78 - 0.1e-3 / 16 * np.arange(48)
    assert inlock.cm_settled(ramp, 16)[1] == pytest.approx(0.9e-3)
    ringing = np.repeat([0.780, 0.783, 0.781], 16)
    assert inlock.cm_settled(ringing, 16)[1] == pytest.approx(2e-3)
    # either direction of travel
    assert inlock.cm_settled(1.55 - decay, 25)[1] == pytest.approx(travel, rel=1e-9)


def test_cm_settled_garbled():
    with pytest.raises(MeasureError):
        inlock.cm_settled(np.full(47, 0.78), 16)
    cm = np.full(48, 0.78)
    cm[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        inlock.cm_settled(cm, 16)


# ---------------------------------------------------------------------------------------------
# Windows long enough for the solver's edge scatter

def scattered(count=300, rms=2.7e-12, seed=5):
    return -14e-12 + np.random.default_rng(seed).normal(0.0, rms, count)


def test_edge_scatter_known_answer():
    assert inlock.edge_scatter(scattered(3000)) == pytest.approx(2.7e-12, rel=0.05)
    # a drift like the common mode's over 64 cycles adds nothing, a few kicks of 500 ps
    # hardly anything
    drift = 10e-12 * np.exp(-np.arange(64) / 54)
    assert inlock.edge_scatter(drift) < 0.05e-12
    kicked = scattered(3000)
    kicked[[100, 1200, 2500]] += 500e-12
    assert inlock.edge_scatter(kicked) == pytest.approx(2.7e-12, rel=0.07)


def test_settle_window_grows_with_the_scatter():
    # edges alternating +-1.6 ps about a drift: read as 1.4826 x 1.6 = 2.37 ps rms; the
    # difference of two 26-cycle means then has 0.66 ps rms, two thirds of 1 ps
    cycles = np.arange(300)
    errors = -14e-12 + 0.01e-12 * cycles + 1.6e-12 * (-1.0) ** cycles
    assert inlock.edge_scatter(errors) == pytest.approx(1.4826 * 1.6e-12, rel=1e-3)
    assert inlock.settle_window(0.215, errors) == 26
    assert inlock.settle_window(0.043, errors) == 39
    # without scatter the loop's own window stands
    assert inlock.settle_window(0.215, np.full(300, -14e-12)) == 8
    # random scatter of 2.7 ps rms read over the last 64 edges
    errors = scattered()
    scatter = inlock.edge_scatter(errors[-64:])
    assert inlock.settle_window(0.215, errors) == math.ceil(2 * (scatter / (inlock.SETTLE_TOL / 1.5)) ** 2)


def test_edge_scatter_garbled():
    with pytest.raises(MeasureError, match="8 or more"):
        inlock.edge_scatter(np.zeros(7))
    errors = scattered()
    errors[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        inlock.edge_scatter(errors)


class Scattered(Steady):
    """The settled loop with 2.7 ps rms of solver scatter on its edges and beta 0.215."""

    def __init__(self):
        super().__init__(T / 4)
        self.preset = self.preset._replace(beta=0.215)

    def edge_errors(self, w=None, since=None):
        ext, _ = super().edge_errors()
        return ext, scattered(400)[:ext.size]


def test_settling_windows_hold_the_scatter(capsys):
    run = Scattered()
    run.run_until_settled()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert run.window > 8
    assert int(figures["settle_cycles"]) >= 3 * run.window
