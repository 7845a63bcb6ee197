"""Tests of the phase-domain model on loops and sequences worked out by hand."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, sequence                      # noqa: E402
from model.dll import Dll, band_frequencies, beta_band  # noqa: E402
from model.path import FitError, Line, Window          # noqa: E402

PS = 1e-12
COUNTS = sequence.load_counts()
RTL = Path(__file__).resolve().parent.parent / "rtl" / "dll_seq.sv"


def linear_line(d0=700 * PS, td0=229 * PS, slope=250 * PS):
    """D_k(vd) = d0 + k (td0 - slope vd) at seven points over the span."""
    vd = np.linspace(0.45, -0.45, 7)
    return Line(vd, {k: [d0 + k * (td0 - slope * v) for v in vd] for k in range(1, 17)})


# loop equations

def test_beta_and_bandwidth():
    b = loop.beta(40e-6, 16 * 250 * PS, 2e-12)
    assert b == pytest.approx(0.16)
    assert loop.bandwidth_ratio(b) == pytest.approx(0.16 / (2 * math.pi))


def test_first_order_without_latency_decays_geometrically():
    e = loop.first_order(100 * PS, 0.2, 0, 20)
    assert e == pytest.approx(100 * PS * 0.8 ** np.arange(20))


def test_first_order_with_one_cycle_of_latency():
    b = 0.2
    e = loop.first_order(1.0, b, 1, 40)
    # by hand: e1 = e0 (no correction has arrived), e2 = e1 - b e0, e3 = e2 - b e1
    assert e[:4] == pytest.approx([1.0, 1.0, 1 - b, 1 - 2 * b])
    # closed form from z^2 - z + b = 0 with e0 = e1 = 1
    r1, r2 = (1 + math.sqrt(1 - 4 * b)) / 2, (1 - math.sqrt(1 - 4 * b)) / 2
    a2 = (1 - r1) / (r2 - r1)
    a1 = 1 - a2
    n = np.arange(40)
    assert e == pytest.approx(a1 * r1 ** n + a2 * r2 ** n)


def test_step_on_ref_appears_at_once_and_corrects_late():
    e = loop.first_order(0.0, 0.1, 2, 6, step=-100 * PS)
    assert e[:3] == pytest.approx([-100 * PS] * 3)
    assert e[3] == pytest.approx(-90 * PS)


def test_latency_is_the_ceiling_of_delay_over_period():
    assert loop.latency(2.5e-9, 2.5e-9) == 1
    assert loop.latency(2.6e-9, 2.5e-9) == 2
    assert loop.latency(4.9e-9, 2.5e-9) == 2
    with pytest.raises(ValueError):
        loop.latency(-1e-9, 2.5e-9)


def test_wrap_folds_into_half_periods():
    assert loop.wrap(2.6e-9, 2.5e-9) == pytest.approx(0.1e-9)
    assert loop.wrap(1.3e-9, 2.5e-9) == pytest.approx(-1.2e-9)


def test_pump_dead_zone_and_mismatch():
    pump = loop.Pump(up=4.08e7, dn=3.92e7, dead_zone=20 * PS)
    assert pump.mismatch == pytest.approx(0.04)
    assert pump.step(10 * PS) == 0.0
    assert pump.step(-19 * PS) == 0.0
    assert pump.step(30 * PS) == pytest.approx(4.08e7 * 30 * PS)
    assert pump.step(-30 * PS) == pytest.approx(-3.92e7 * 30 * PS)


def test_dead_zone_stops_the_loop():
    # linear delay, K = 2 ns/V, kcp 5e7 V/s: beta = 0.1; the error stops at the first value
    # inside the dead zone and stays there
    pump = loop.Pump(5e7, 5e7, dead_zone=30 * PS)
    e, vd = loop.fine_lock(lambda v: 100 * PS - 2e-9 * v, pump, 2.5e-9, 0, cycles=60)
    assert e[:3] == pytest.approx([100 * PS, 90 * PS, 81 * PS])
    stop = int(np.argmax(np.abs(e) <= 30 * PS))
    assert 25 * PS < e[stop] <= 30 * PS
    assert e[stop:] == pytest.approx([e[stop]] * (60 - stop))


def test_fine_lock_matches_the_linear_loop():
    pump = loop.Pump(5e7, 5e7)
    for m in (0, 1, 2):
        e, _ = loop.fine_lock(lambda v: 100 * PS - 2e-9 * v, pump, 2.5e-9, m, cycles=30)
        assert e == pytest.approx(loop.first_order(100 * PS, 0.1, m, 30), abs=1e-16)


def test_mismatch_leaves_the_loop_where_drift_balances():
    # drift of 1 mV a cycle against kcp up 5e7: static error -drift/kcp_dn for a negative
    # drift (int early), 20 ps here
    pump = loop.Pump(5e7, 5e7, drift=-1e-3)
    e, _ = loop.fine_lock(lambda v: 100 * PS - 2e-9 * v, pump, 2.5e-9, 0, cycles=400)
    assert e[-1] == pytest.approx(20 * PS, rel=1e-3)


# sequence counts and lock time

def test_counts_match_the_rtl():
    text = RTL.read_text()

    def param(*names):
        for name in names:
            if f" {name} " in text:
                return int(text.split(f" {name} ")[1].split("'d")[1].split(";")[0])
        raise AssertionError(f"rtl/dll_seq.sv has none of {names}")
    assert COUNTS.centre_cycles == param("CENTRE_LAST") + 1
    assert COUNTS.settle_cycles + COUNTS.sync_cycles == param("FIRST_SAMPLE")
    assert COUNTS.invert_agree == param("INV_AGREE", "INV_SAMPLES")
    assert COUNTS.search_agree == param("SEARCH_AGREE", "SEARCH_SAMPLES")
    assert COUNTS.invert_max_samples == param("LAST_SAMPLE") - param("FIRST_SAMPLE") + 1
    assert COUNTS.fine_timeout == param("FINE_LAST") + 1
    assert COUNTS.sync_cycles == param("FINE_SKIP")
    assert COUNTS.fine_clean == param("LOCK_CLEAN")
    assert COUNTS.loss_cycles == param("LOSS_CYCLES")
    assert COUNTS.probe_period == param("PROBE_LAST") + 1


@pytest.mark.parametrize("change", [{"fine_clean": None}, {"fine_clean": "32"}, {"extra": 1},
                                    {"fine_clean": 0}, {"fine_clean": True}])
def test_garbled_counts_raise(tmp_path, change):
    table = json.loads(sequence.COUNTS_FILE.read_text())
    for key, value in change.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    path = tmp_path / "counts.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError, match="counts.json"):
        sequence.load_counts(path)


def searching(last_taps, start_early=0, lag=0):
    """(early, late, lag): early = start_early at 4 taps before inversion, (0, 0) after it until
    last_taps, where (1, 0) with the given lag."""
    def sample(taps, inv):
        if inv == 0 and start_early:
            return 1, 1, 1
        return (1, 0, lag) if taps >= last_taps else (0, 0, 0)
    return sample


def clean(taps, inv):
    return np.zeros(8 * 600)


def test_worst_search_reproduces_the_plans_count():
    out = sequence.run(searching(16), clean, COUNTS)
    assert out.locked and out.taps == 16 and out.fine_edges == 34
    assert out.edges == 4 + 8 + 13 * 7 + 34
    assert 8 * out.edges == 32 + 64 + 13 * 56 + 34 * 8
    # reset synchroniser's two edges and the divider's alignment on top
    assert sequence.reference_cycles(out.edges, 8) == 1096 + 8 + 8
    assert sequence.reference_cycles(out.edges, 1) == 1096 + 8 + 1


def test_inversion_is_decided_once():
    out = sequence.run(searching(5, start_early=1), clean, COUNTS, start_inv=0)
    assert out.inv == 1 and out.taps == 5
    assert out.edges == 4 + 8 + 2 * 7 + 34


def test_fallback_skips_invert_and_search():
    out = sequence.run(searching(16), clean, COUNTS, wide=False)
    assert (out.taps, out.inv, out.edges) == (16, 0, 4 + 34)


def test_fine_lock_waits_for_clean_samples():
    errors = np.where(np.arange(8 * 600) < 100, 300 * PS, 0.0)
    # samples are taken at cycles 8 (r + 1) - 1: the first clean one is r = 12 (cycle 103),
    # read two edges later; 32 of them end at FINE edge 12 + 2 + 31, the 46th
    assert sequence.fine_edges(errors, 140 * PS, COUNTS) == 46
    assert sequence.fine_edges(np.full(8 * 600, 300 * PS), 140 * PS, COUNTS) is None
    with pytest.raises(ValueError, match="fine loop ran"):
        sequence.fine_edges(np.zeros(100), 140 * PS, COUNTS)


def test_failures_end_the_search():
    never = sequence.run(lambda k, inv: (0, 0, 0), clean, COUNTS)
    assert not never.locked and never.fail == "range" and never.taps == 16
    fast = sequence.run(lambda k, inv: (1, 1, 1) if k > 4 else (0, 0, 0), clean, COUNTS)
    assert not fast.locked and fast.fail == "too fast" and fast.taps == 5
    stuck = sequence.run(searching(4), lambda k, inv: np.full(8 * 600, 300 * PS), COUNTS)
    assert not stuck.locked and stuck.fail == "lock"


def test_search_steps_back_one_tap_on_lag():
    back = sequence.run(searching(9, lag=1), clean, COUNTS)
    assert back.locked and back.taps == 8 and back.stepped_back
    # the step back costs no edge of its own: the same edges as a search ending at 9 taps
    assert back.edges == 4 + 8 + 6 * 7 + 34
    stay = sequence.run(searching(9, lag=0), clean, COUNTS)
    assert stay.taps == 9 and not stay.stepped_back and stay.edges == back.edges
    # never below 4 taps
    first = sequence.run(searching(4, lag=1), clean, COUNTS)
    assert first.taps == 4 and not first.stepped_back
    # fallback has no search to step back from
    fallback = sequence.run(searching(4, lag=1), clean, COUNTS, wide=False)
    assert fallback.taps == 16 and not fallback.stepped_back


def test_search_needs_all_three_samplers():
    with pytest.raises(ValueError):
        sequence.run(lambda k, inv: (1, 0), clean, COUNTS)


def test_worst_picks_the_largest_in_both_orders():
    assert sequence.worst([600, 1100, 900]) == (1100, 1)
    assert sequence.worst([1100, 600, 900]) == (1100, 0)
    assert sequence.worst([900, 600, 1100]) == (1100, 2)
    with pytest.raises(ValueError):
        sequence.worst([])
    with pytest.raises(ValueError):
        sequence.worst([1.0, float("nan")])


def test_sixteen_reset_phases():
    phases = sequence.reset_phases()
    assert len(set(phases)) == 16
    assert {p for p, _ in phases} == set(range(1, 9))
    with pytest.raises(ValueError):
        sequence.reference_cycles(10, 0)


# the whole loop on a linear line

def test_line_gain_and_lock_point():
    line = linear_line()
    assert line.gain(8, 0.1) == pytest.approx(8 * 250 * PS)
    assert line.delay(8, 0.0) == pytest.approx(700 * PS + 8 * 229 * PS)
    # beyond the span the clamp holds the delay
    assert line.delay(8, 0.8) == pytest.approx(line.delay(8, 0.45))
    vd = line.lock_point(8, 2.5e-9)
    assert line.delay(8, vd) == pytest.approx(2.5e-9)
    assert line.lock_point(8, 10e-9) is None


def test_dll_lock_at_400_mhz():
    # D_8(0) = 2532 ps: t_e = 32 ps at 400 MHz, inside W; no inversion (early at 4 taps is
    # 1616 ps, above T/2); search 4..8 is five counts
    dll = Dll(linear_line(), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS)
    k, inv, vd, gain, m = dll.lock_point(2.5e-9)
    assert (k, inv, m) == (8, 0, 1)
    assert vd == pytest.approx(32 * PS / (8 * 250 * PS))
    assert dll.beta(k, vd) == pytest.approx(4e7 * 8 * 250 * PS)
    cycles, out = dll.lock_time(2.5e-9)
    assert out.edges == 4 + 8 + 5 * 7 + 34
    assert cycles == sequence.reference_cycles(out.edges, 8)


def test_dll_steps_back_when_the_first_window_reading_lags():
    # d0 = 868 ps: D_8(0) = 2700 ps, t_e = 200 ps at 400 MHz, past delta; D_7(0) = 2471 ps
    # reads (0, 0), so the search steps back to 7 taps and locks 29 ps further out
    dll = Dll(linear_line(d0=868 * PS), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS)
    out = dll.sequence(2.5e-9)
    assert out.locked and out.stepped_back and (out.taps, out.inv) == (7, 0)
    k, inv, vd, gain, m = dll.lock_point(2.5e-9)
    assert (k, inv) == (7, 0)
    assert vd == pytest.approx(-29 * PS / (7 * 250 * PS))
    # 80 ps short of delta: no step back, the lock at 8 taps
    dll = Dll(linear_line(d0=728 * PS), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS)
    out = dll.sequence(2.5e-9)
    assert out.locked and not out.stepped_back and out.taps == 8


def test_beta_from_the_current_per_tap_count():
    icp = {k: 10e-6 * k for k in range(4, 17)}
    dll = Dll(linear_line(), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS, icp_by_taps=icp,
              cap=2e-12)
    # 2 Icp K / C at 8 taps: 2 * 80 uA * 2 ns/V / 2 pF
    assert dll.loop_beta(8, 0.0) == pytest.approx(2 * 80e-6 * 8 * 250 * PS / 2e-12)
    # the fitted pump (Icp 40 uA on 2 pF) scales by the current at each tap count
    assert dll.pump_at(8).up == pytest.approx(4e7 * 80e-6 / 40e-6)
    assert dll.beta(4, 0.0) == pytest.approx(4e7 * 1.0 * 4 * 250 * PS)
    assert dll.span_position(0.45) == pytest.approx(0.0)
    assert dll.span_position(-0.45) == pytest.approx(100.0)
    assert dll.span_position(0.0) == pytest.approx(50.0)


def test_current_per_tap_count_is_checked():
    args = (linear_line(), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS)
    with pytest.raises(ValueError, match="no current"):
        Dll(*args, icp_by_taps={k: 40e-6 for k in range(5, 17)}, cap=2e-12)
    with pytest.raises(ValueError, match="positive"):
        Dll(*args, icp_by_taps={k: (-40e-6 if k == 9 else 40e-6) for k in range(4, 17)}, cap=2e-12)
    with pytest.raises(ValueError, match="positive"):
        Dll(*args, icp_by_taps={k: float("nan") for k in range(4, 17)}, cap=2e-12)
    with pytest.raises(ValueError, match="together"):
        Dll(*args, icp_by_taps={k: 40e-6 for k in range(4, 17)})
    with pytest.raises(ValueError, match="needs"):
        Dll(*args).loop_beta(8, 0.0)


def test_beta_band_over_the_lock_points():
    icp = {k: 40e-6 for k in range(4, 17)}
    dll = Dll(linear_line(), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS, icp_by_taps=icp,
              cap=2e-12)
    points, missing = beta_band(dll, [400e6])
    # two start inversions at 400 MHz and fallback at 250 MHz
    assert len(points) == 3 and not missing
    wide = [p for p in points if p[5] == "wide"]
    assert all(p[3] == 8 and p[4] == 0 for p in wide)
    k, inv, vd, gain, m = dll.lock_point(2.5e-9)
    assert wide[0][0] == pytest.approx(2 * 40e-6 * gain / 2e-12)
    assert wide[0][1] == pytest.approx(dll.span_position(vd))
    fallback = [p for p in points if p[5] == "fallback"]
    assert fallback[0][3] == 16 and fallback[0][4] == 0 and fallback[0][2] == 250e6


def test_beta_band_lists_what_has_no_lock_point():
    icp = {k: 40e-6 for k in range(4, 17)}
    dll = Dll(linear_line(), loop.Pump(4e7, 4e7), Window(1.375 * 229 * PS), COUNTS, icp_by_taps=icp,
              cap=2e-12)
    # 60 MHz: 16 taps reach no (1, 0)
    points, missing = beta_band(dll, [60e6])
    assert all(p[5] == "fallback" for p in points)
    assert [(f, mode) for f, mode, _ in missing] == [(60e6, "wide"), (60e6, "wide")]
    assert all(why == "FAIL (range)" for _, _, why in missing)


def test_band_frequencies_include_both_ends():
    f = band_frequencies()
    assert f[0] == 250e6 and f[-1] == pytest.approx(500e6) and len(f) == 26
    assert band_frequencies(500e6, 520e6, 10e6) == pytest.approx([500e6, 510e6, 520e6])
    with pytest.raises(ValueError):
        band_frequencies(250e6, 505e6)
    with pytest.raises(ValueError):
        band_frequencies(500e6, 250e6)


def test_lock_point_reached_by_a_loop_too_fast_to_lock():
    # kcp ten times the usual: beta at 8 taps is 0.8, FINE never locks, yet the codes it
    # reached and their gain are still given when asked for
    dll = Dll(linear_line(), loop.Pump(4e8, 4e8), Window(1.375 * 229 * PS), COUNTS)
    assert not dll.sequence(2.5e-9).locked
    assert dll.lock_point(2.5e-9) is None
    k, inv, vd, gain, m = dll.lock_point(2.5e-9, reached=True)
    assert (k, inv) == (8, 0)
    assert dll.beta(k, vd) == pytest.approx(4e8 * 8 * 250 * PS)


def test_line_with_the_wrong_sign_raises():
    vd = np.linspace(0.45, -0.45, 7)
    with pytest.raises(FitError, match="does not fall"):
        Line(vd, {k: [700 * PS + k * (229 * PS + 250 * PS * v) for v in vd] for k in range(1, 17)})
    with pytest.raises(FitError, match="not later"):
        Line(vd, {k: [700 * PS + (17 - k) * (229 * PS - 250 * PS * v) for v in vd] for k in range(1, 17)})
    with pytest.raises(FitError, match="1..16"):
        Line(vd, {k: [1e-9] * 7 for k in range(1, 16)})


def test_track_matches_first_order_on_a_step():
    needed = np.full(30, 2.5e-9 + 100 * PS)
    for m in (0, 1, 3):
        e = loop.track(needed, 0.15, m, delay0=2.5e-9)
        assert e == pytest.approx(loop.first_order(0.0, 0.15, m, 30, step=-100 * PS), abs=1e-18)


def test_track_follows_a_ramp_with_a_steady_lag():
    # needed delay growing 1 ps a cycle: a first-order loop without latency lags by 1/beta ps
    e = loop.track(2.5e-9 + PS * np.arange(400), 0.1, 0)
    assert e[-1] == pytest.approx(-10 * PS, rel=1e-6)
