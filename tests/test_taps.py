"""Tests of the taps bench's readers (benches/taps.py) on synthetic waveforms."""

import numpy as np
import pytest

import taps
from measure import MeasureError, Waveforms

T = 2e-9
STEP = 2e-12
RAMP = 60e-12
FIRST = 0.2e-9        # the source's first rising edge
TD = 250e-12          # one cell


def square(t, first, high, low, ramp=RAMP, period=T, lost=()):
    """A 50 % clock between `low` and `high`, rising at first + n T, with the pulses of the
    periods n in `lost` missing."""
    rises = first + period * np.array([n for n in range(-2, 12) if n not in lost])
    points = [(0.0, low)]
    for rise in rises:
        for time, level in ((rise, high), (rise + period / 2, low)):
            start = points[-1][1]
            points += [(time, start), (time + ramp, level)]
    x, y = zip(*sorted(points))
    return np.interp(t, x, y)


def waves(delays, swing_p=0.4, swing_n=0.4, stop=13e-9, swapped=None, lost_from=None):
    """The source and 16 taps at 500 MHz; tap k rises delays[k-1] after the source. Each side
    of tap 16 swings its own amount; `swapped` names a tap whose p and n are exchanged; from
    tap `lost_from` on, the read edge's pulse is missing."""
    t = np.arange(0.0, stop, STEP)
    columns = {"time": t,
               "v(in_p)": square(t, FIRST, 1.8, 1.4),
               "v(in_n)": square(t, FIRST + T / 2, 1.8, 1.4)}
    for k, delay in enumerate(delays, start=1):
        high_p = 1.8
        low_p = 1.8 - (swing_p if k == 16 else 0.4)
        low_n = 1.8 - (swing_n if k == 16 else 0.4)
        p = square(t, FIRST + delay, high_p, low_p)
        n = square(t, FIRST + delay + T / 2, 1.8, low_n)
        if lost_from and k >= lost_from:
            p = square(t, FIRST + delay, high_p, low_p, lost=(1,))
            n = high_p + low_n - p
        if k == swapped:
            p, n = n, p
        columns[f"v(t{k}_p)"], columns[f"v(t{k}_n)"] = p, n
    return Waveforms(columns, "synthetic")


def crossing_times(delays):
    """The read edge is the source's second: FIRST + T, plus the ramp's midpoint."""
    return [FIRST + T + d for d in delays]


def test_points_run_from_the_short_end_to_the_long_end():
    vds = taps.points(0.4, -0.3)
    assert len(vds) == taps.POINTS
    assert vds[0] == pytest.approx(0.4)
    assert vds[-1] == pytest.approx(-0.3)
    assert np.all(np.diff(vds) < 0)


def test_follow_finds_every_tap_after_the_one_before():
    delays = [TD * k for k in range(1, 17)]
    w = waves(delays)
    t = w.time
    taps_diff = [w[f"t{k}_p"] - w[f"t{k}_n"] for k in range(1, 17)]
    start = FIRST + T + RAMP / 2
    times = taps.follow(t, taps_diff, start, T)
    assert times == pytest.approx([start + d for d in delays], abs=3e-12)


def test_read_point_gives_the_cell_delay_and_not_twice_it():
    delays = [TD * k for k in range(1, 17)]
    delay, swing = taps.read_point(waves(delays), T)
    assert delay == pytest.approx(TD, abs=1e-12)
    assert swing == pytest.approx(0.4, abs=1e-3)


def test_read_point_with_unequal_cells():
    # 200 ps for the first cell, 300 ps for the others: tap 1 to tap 16 is 15 cells of 300 ps
    delays = [200e-12 + 300e-12 * k for k in range(16)]
    delay, _ = taps.read_point(waves(delays), T)
    assert delay == pytest.approx(300e-12, abs=1e-12)


@pytest.mark.parametrize("swing_p, swing_n", [(0.30, 0.38), (0.38, 0.30)])
def test_the_least_side_of_tap_16_is_read_in_either_order(swing_p, swing_n):
    delays = [TD * k for k in range(1, 17)]
    _, swing = taps.read_point(waves(delays, swing_p=swing_p, swing_n=swing_n), T)
    assert swing == pytest.approx(0.30, abs=1e-3)


def test_a_swapped_tap_is_a_lost_edge():
    # p and n exchanged on tap 9: its rising edge comes half a period late
    delays = [TD * k for k in range(1, 17)]
    with pytest.raises(MeasureError, match="tap 9"):
        taps.read_point(waves(delays, swapped=9), T)


def test_a_pulse_lost_on_the_way_raises():
    # from tap 12 on the read edge's pulse is missing, so the next comes a period later
    delays = [TD * k for k in range(1, 17)]
    with pytest.raises(MeasureError, match="tap 12.*lost"):
        taps.read_point(waves(delays, lost_from=12), T)


def test_a_run_that_ends_before_the_period_after_tap_16_raises():
    delays = [TD * k for k in range(1, 17)]
    with pytest.raises(MeasureError, match="ends"):
        taps.read_point(waves(delays, stop=FIRST + T + delays[-1] + 0.5e-9), T)


def test_a_source_with_too_few_edges_raises():
    delays = [TD * k for k in range(1, 17)]
    w = waves(delays)
    w["v(in_p)"] = np.full_like(w.time, 1.8)
    with pytest.raises(MeasureError, match="source"):
        taps.read_point(w, T)


def test_garbled_waveforms_raise():
    delays = [TD * k for k in range(1, 17)]
    w = waves(delays)
    w["v(t16_n)"][100] = np.nan
    with pytest.raises(MeasureError):
        taps.read_point(w, T)


def test_a_missing_tap_raises():
    delays = [TD * k for k in range(1, 17)]
    w = waves(delays)
    del w["v(t7_p)"]
    with pytest.raises(MeasureError, match="t7_p"):
        taps.read_point(w, T)


def test_tail_share_reads_the_last_tenth(tmp_path):
    t = np.linspace(0, 10e-9, 101)
    i1 = np.where(t < 5e-9, 10e-6, 30e-6)
    i2 = np.where(t < 5e-9, 90e-6, 70e-6)
    path = tmp_path / "tails.txt"
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, i1, i2))
    path.write_text("time @m.xi1[id] @m.xi2[id]\n" + rows + "\n")
    assert taps.tail_share(path) == pytest.approx(0.3)


def test_tail_share_without_current_raises(tmp_path):
    path = tmp_path / "tails.txt"
    path.write_text("time a b\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasureError, match="no tail current"):
        taps.tail_share(path)


def test_tap_routes_take_the_cores_estimate_on_every_tap(tmp_path):
    lines = "".join(f"cw_t{k}_{side} t{k}_{side} vss 0.5f\n" for k in range(1, 17) for side in "pn")
    core = tmp_path / "core.spice"
    core.write_text(".subckt dll_core a vdd vss\n" + lines + "cw_int int_clk vss 15f\n.ends dll_core\n")
    routes = taps.tap_routes(str(core))
    assert routes.count("\n") == 32
    assert "cw_t16_n t16_n 0 0.5f\n" in routes
    assert "int_clk" not in routes


def test_tap_routes_fail_on_a_tap_without_an_estimate(tmp_path):
    lines = "".join(f"cw_t{k}_{side} t{k}_{side} vss 0.5f\n" for k in range(1, 17) for side in "pn"
                    if (k, side) != (9, "n"))
    core = tmp_path / "core.spice"
    core.write_text(".subckt dll_core a vdd vss\n" + lines + ".ends dll_core\n")
    with pytest.raises(MeasureError, match="t9_n"):
        taps.tap_routes(str(core))


def test_the_core_carries_a_route_estimate_on_every_tap():
    assert taps.tap_routes().count("\n") == 32
