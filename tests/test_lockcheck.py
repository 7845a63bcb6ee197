"""Tests of benches/lockcheck.py and deck.without_subckts."""

import math

import numpy as np
import pytest

import deck
import lockcheck
from measure import MeasureError

T = 2.5e-9
T_FB = 4e-9
PS = 1e-12


def ten(errors_ps):
    return np.array(errors_ps, dtype=float) * PS


# ---------------------------------------------------------------------------------------------
# count_ok

def test_count_ok_clean_run():
    assert lockcheck.count_ok(ten([40, 35, 31, 27, 24, 21, 19, 17, 15, 13]), [0] * 10, [0] * 10)


@pytest.mark.parametrize("where", [0, 9])
def test_count_ok_one_error_past_the_limit(where):
    errors = [20.0] * 10
    errors[where] = 80.5
    assert not lockcheck.count_ok(ten(errors), [0] * 10, [0] * 10)
    errors[where] = -80.5
    assert not lockcheck.count_ok(ten(errors), [0] * 10, [0] * 10)
    errors[where] = 79.5
    assert lockcheck.count_ok(ten(errors), [0] * 10, [0] * 10)


@pytest.mark.parametrize("which", ["lag", "lead"])
def test_count_ok_one_sampler_cycle_high(which):
    bits = [0] * 10
    bits[6] = 1
    quiet = [0] * 10
    lag, lead = (bits, quiet) if which == "lag" else (quiet, bits)
    assert not lockcheck.count_ok(ten([0] * 10), lag, lead)


def test_count_ok_limit_is_not_doubled_or_halved():
    errors = ten([60] * 10)
    assert lockcheck.count_ok(errors, [0] * 10, [0] * 10, limit=80 * PS)
    assert not lockcheck.count_ok(errors, [0] * 10, [0] * 10, limit=40 * PS)


@pytest.mark.parametrize("errors, lag, lead", [
    ([0] * 9, [0] * 9, [0] * 9),                         # nine cycles
    ([0] * 10, [0] * 9, [0] * 10),                       # a lag level missing
    ([0] * 10, [0] * 10, [0] * 9 + [2]),                 # not a logic level
    ([0] * 9 + [math.nan], [0] * 10, [0] * 10),          # NaN error
    ([], [], []),
])
def test_count_ok_garbled(errors, lag, lead):
    with pytest.raises(MeasureError):
        lockcheck.count_ok(np.array(errors, dtype=float) * PS, lag, lead)


# ---------------------------------------------------------------------------------------------
# sign_ok

EARLY = ten([-38, -38, -36, -31, -26, -22, -19, -16, -14, -12])   # moves later by 26 ps
LATE = ten([42, 42, 40, 35, 30, 26, 22, 19, 17, 15])               # moves earlier by 27 ps


def test_sign_ok_both_moves_right():
    sign = lockcheck.sign_ok(EARLY, LATE, 1 * PS)
    assert sign.ok
    assert sign.early_moved == pytest.approx(26 * PS)
    assert sign.late_moved == pytest.approx(-27 * PS)


def test_sign_ok_runs_swapped():
    assert not lockcheck.sign_ok(LATE, EARLY, 1 * PS).ok


def test_sign_ok_wrong_sign_loop():
    # positive feedback: each start runs further away
    assert not lockcheck.sign_ok(-LATE[::-1] - 5 * PS, -EARLY[::-1] + 5 * PS, 1 * PS).ok
    assert not lockcheck.sign_ok(EARLY[::-1], LATE[::-1], 1 * PS).ok


@pytest.mark.parametrize("side", ["early", "late"])
def test_sign_ok_one_side_within_three_solver_errors(side):
    small = ten([-38, -37, -36, -35, -35, -35, -35, -35, -35, -35])  # 3 ps later
    if side == "early":
        early, late = small, LATE
    else:
        early, late = EARLY, -small
    assert lockcheck.sign_ok(early, late, 0.9 * PS).ok
    assert not lockcheck.sign_ok(early, late, 1.1 * PS).ok


@pytest.mark.parametrize("early, late, solver", [
    (EARLY[:1], LATE, 1 * PS),
    (EARLY, np.array([]), 1 * PS),
    (EARLY, LATE, -1 * PS),
    (EARLY, LATE, math.nan),
    (np.append(EARLY, math.inf), LATE, 1 * PS),
])
def test_sign_ok_garbled(early, late, solver):
    with pytest.raises(MeasureError):
        lockcheck.sign_ok(early, late, solver)


# ---------------------------------------------------------------------------------------------
# edge_difference (the solver's edge error)

def test_edge_difference_largest_either_sign():
    own = np.arange(1, 11) * T
    tight = own + ten([0.1, -0.4, 0.2, 1.3, -0.2, 0, 0, 0, 0, -2.0])
    assert lockcheck.edge_difference(own, tight, 0, 9.5 * T) == pytest.approx(1.3 * PS)
    assert lockcheck.edge_difference(tight, own, 0, 11 * T) == pytest.approx(2.0 * PS)


def test_edge_difference_garbled():
    own = np.arange(1, 11) * T
    with pytest.raises(MeasureError):
        lockcheck.edge_difference(own, own[:-2], 0, 11 * T)       # an edge missing
    with pytest.raises(MeasureError):
        lockcheck.edge_difference(own, own, 5 * T, 5 * T)         # empty stretch
    with pytest.raises(MeasureError):
        lockcheck.edge_difference(own[::-1], own, 0, 11 * T)      # not increasing


# ---------------------------------------------------------------------------------------------
# hold (pullin250fb's settled windows)

def settled_edges(offset_ps, count=96, period=T_FB, start=10e-9):
    ref = start + np.arange(count) * period
    return ref, ref + offset_ps * PS


@pytest.mark.parametrize("offset", [-79.0, 0.0, 79.0])
def test_hold_inside_the_limit(offset):
    ref, fb = settled_edges(offset)
    result = lockcheck.hold(ref, fb, T_FB)
    assert result.ok and result.single and result.within
    assert result.mean == pytest.approx(offset * PS)


@pytest.mark.parametrize("offset", [-81.0, 81.0])
def test_hold_outside_the_limit_either_side(offset):
    ref, fb = settled_edges(offset)
    result = lockcheck.hold(ref, fb, T_FB)
    assert not result.ok and result.single and not result.within


def test_hold_limit_not_doubled():
    ref, fb = settled_edges(60.0)
    assert lockcheck.hold(ref, fb, T_FB, limit=80 * PS).ok
    assert not lockcheck.hold(ref, fb, T_FB, limit=40 * PS).ok


@pytest.mark.parametrize("where", [0, 50, 95])
def test_hold_extra_int_edge(where):
    ref, fb = settled_edges(-20.0)
    fb = np.sort(np.append(fb, ref[where] + 0.3 * T_FB))
    result = lockcheck.hold(ref, fb, T_FB)
    assert not result.ok and not result.single


@pytest.mark.parametrize("where", [0, 50, 95])
def test_hold_missing_int_edge(where):
    ref, fb = settled_edges(-20.0)
    result = lockcheck.hold(ref, np.delete(fb, where), T_FB)
    assert not result.ok and not result.single


def test_hold_no_int_edge():
    ref, _ = settled_edges(0.0)
    assert not lockcheck.hold(ref, np.array([]), T_FB).ok


@pytest.mark.parametrize("ref", [np.array([]), np.array([1e-9, math.nan]), np.array([2e-9, 1e-9])])
def test_hold_garbled(ref):
    with pytest.raises(MeasureError):
        lockcheck.hold(ref, np.array([1e-9]), T_FB)


def test_hold_bad_limit():
    ref, fb = settled_edges(0.0)
    with pytest.raises(MeasureError):
        lockcheck.hold(ref, fb, T_FB, limit=-80 * PS)


# ---------------------------------------------------------------------------------------------
# without_subckts (the settling run's netlist)

NETLIST = """* cells
.subckt dll_line in_p in_n
+ t1_p t1_n vdd vss
xc1 in_p in_n t1_p t1_n vdd vss dll_delay_cell
.ends dll_line
.subckt dll_delay_cell in_p in_n out_p out_n vdd vss
m1 out_p in_p vss vss nfet
.ends dll_delay_cell
.SUBCKT dll_div8 clk clk_div vdd vss
x1 clk clk_div vdd vss dll_div8_inv
.ENDS dll_div8
.subckt dll_div8_inv a y vdd vss
.ends dll_div8_inv
"""


def test_without_subckts_drops_only_the_named():
    text = deck.without_subckts(NETLIST, ["dll_line", "dll_div8"])
    assert ".subckt dll_delay_cell" in text and ".subckt dll_div8_inv" in text
    assert "dll_line in_p" not in text and "dll_div8 clk" not in text.lower()
    assert "+ t1_p t1_n vdd vss" not in text
    assert text.count(".ends") == 2


def test_without_subckts_missing_or_open():
    with pytest.raises(ValueError):
        deck.without_subckts(NETLIST, ["dll_mux16"])
    with pytest.raises(ValueError):
        deck.without_subckts(".subckt dll_line a b\nm1 a b 0 0 nfet\n", ["dll_line"])


# ---------------------------------------------------------------------------------------------
# tworun400's fit of the behavioural line's control law

def square_law(vd, vt=0.5, ibias=1.0):
    """Gate voltages of a buffer that moves I1 from 0.1 to 0.5 Ibias as vd goes +0.3 to -0.3 V."""
    share = 0.3 - vd / 1.5
    return vt + np.sqrt((1 - share) * ibias / 2), vt + np.sqrt(share * ibias)


def test_control_fit_centres_and_spreads():
    import tworun400
    vd = np.array([0.3, 0.15, 0.0, -0.15, -0.3])
    vctrl, vctrlb = square_law(vd)
    vt, ratio = tworun400.control_fit(vctrl, vctrlb, 2)
    x = tworun400.vd_equivalent(vctrl, vctrlb, vt, ratio)
    assert x[2] == pytest.approx(0.0, abs=1e-9)
    assert (np.diff(x) < 0).all() and np.abs(x).max() <= 0.35
    assert x.max() - x.min() > 0.3


def test_cubic_fit_recovers_a_known_law():
    import tworun400
    x = np.array([0.3, 0.15, 0.0, -0.15, -0.3])
    td = 250e-12 * (1 - 1.2 * x + 0.3 * x ** 2 - 0.5 * x ** 3)
    tdc, a1, a2, a3 = tworun400.cubic_fit(x, td)
    assert tdc == pytest.approx(250e-12) and a1 == pytest.approx(-1.2)
    assert a2 == pytest.approx(0.3) and a3 == pytest.approx(-0.5)


def test_set_params_one_line_only():
    import tworun400
    text = ".model a adc(rise_delay=1p)\n.model div_8 d_fdiv(rise_delay=30p fall_delay=30p)\n"
    out = tworun400.set_params(text, {"rise_delay": "50p"}, "test", ".model div_8")
    assert "adc(rise_delay=1p)" in out and "d_fdiv(rise_delay=50p fall_delay=30p)" in out
    with pytest.raises(SystemExit):
        tworun400.set_params(text, {"rise_delay": "50p"}, "test")
