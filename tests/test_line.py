"""Tests of the line bench's readers (benches/line.py) on synthetic waveforms."""

from pathlib import Path

import numpy as np
import pytest

import line
from measure import MeasureError, Waveforms

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8
T = 2e-9
STEP = 2e-12
RAMP = 60e-12
D0 = 56e-12           # receiver to tap 1's input
TD = 250e-12          # one cell
AFTER = 260e-12       # mux and output buffer, tap 16 to int_clk


def square(t, rises, falls, low, high, ramp=RAMP):
    """A clock from `low` with a linear ramp at each rising and falling time."""
    points = [(0.0, low)]
    for time, kind in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        start = points[-1][1]
        end = high if kind else low
        points += [(time, start), (time + ramp, end)]
    x, y = zip(*points)
    return np.interp(t, x, y)


def ext_edges(first=1e-9, count=7):
    rises = first + T * np.arange(count)
    return rises, rises + T / 2


def taps_waves(inv, delays=None, after=AFTER, vd=(0.2, 0.199), stop=15e-9, drop_tap=None,
               lose_first=None):
    """ext_clk at 500 MHz; tap k crosses `delays[k-1]` after each causing ext_clk edge (rising for
    inv 0, falling for inv 1); int_clk rises `after` behind tap 16 and falls half a period later.
    From tap `lose_first` on, the first pulse is lost (a line starting from rest near its latch)."""
    t = np.arange(0.0, stop, STEP)
    rises, falls = ext_edges()
    cause = (falls if inv else rises) + 25e-12       # ext_clk's 50 % points (50 ps edges)
    other = (rises if inv else falls) + 25e-12
    if delays is None:
        delays = [D0 + k * TD for k in range(1, 17)]
    columns = {"time": t, "v(ext_clk)": square(t, rises, falls, 0.0, VDD, 50e-12)}
    for k in range(1, 17):
        up = cause + delays[k - 1] - RAMP / 2
        down = other + delays[k - 1] - RAMP / 2
        if lose_first is not None and k >= lose_first:
            up, down = up[1:], down[1:]
        diff = square(t, up, down, -0.2, 0.2)
        if k == drop_tap:
            diff = np.full_like(t, 0.2)
        columns[f"v(xcore.t{k}_p)"] = VDD - 0.2 + diff
        columns[f"v(xcore.t{k}_n)"] = VDD - 0.2 - diff
    up16 = cause[1 if lose_first else 0:] + delays[15] + after - 50e-12 / 2
    columns["v(int_clk)"] = square(t, up16, up16 + T / 2, 0.0, VDD, 50e-12)
    mux = square(t, up16 + 25e-12 - 150e-12 - RAMP / 2, up16 - 125e-12 - RAMP / 2 + T / 2, -0.2, 0.2)
    columns["v(xcore.mux_p)"], columns["v(xcore.mux_n)"] = VDD - 0.2 + mux, VDD - 0.2 - mux
    columns["v(xcore.vcp_p)"] = 0.8 + np.linspace(vd[0], vd[1], t.size) / 2
    columns["v(xcore.vcp_n)"] = 0.8 - np.linspace(vd[0], vd[1], t.size) / 2
    return Waveforms(columns, "synthetic")


@pytest.mark.parametrize("inv", [0, 1])
def test_taps_known_delays_both_edges(inv):
    D, swing, vd_start, vd_end, after = line.read_taps(taps_waves(inv), inv, VDD)
    # every tap: its own delay plus the mux and output buffer's, read on tap 16
    expected = [D0 + k * TD + AFTER for k in range(1, 17)]
    assert np.allclose(D, expected, atol=0.5e-12)
    assert swing == pytest.approx(0.4, abs=1e-3)
    assert (vd_start, vd_end) == (pytest.approx(0.2), pytest.approx(0.199))
    assert after == pytest.approx(AFTER, abs=0.5e-12)
    # the mux output crosses 150 ps before int_clk's 50 % point
    assert line.buffer_delay(taps_waves(inv), VDD) == pytest.approx(150e-12, abs=0.5e-12)


def test_taps_unequal_cells_and_mux_delay():
    # cells of unequal delay and a different mux-and-buffer delay: each read exactly
    delays = np.cumsum([D0 + 200e-12] + [180e-12 + 7e-12 * k for k in range(15)])
    D, _, _, _, _ = line.read_taps(taps_waves(0, delays=list(delays), after=333e-12), 0, VDD)
    assert np.allclose(D, delays + 333e-12, atol=0.5e-12)
    assert D[15] - D[0] == pytest.approx(delays[15] - delays[0], abs=0.5e-12)


def test_taps_inversion_reads_the_falling_edge():
    # Waves made for inv 1 and read as inv 0 put tap 1's edge T/2 plus its delay after ext_clk's
    # rising edge: the reader must be told which edge causes them, and says the edge was lost.
    waves = taps_waves(1)
    right, _, _, _, _ = line.read_taps(waves, 1, VDD)
    assert right[0] == pytest.approx(D0 + TD + AFTER, abs=0.5e-12)
    with pytest.raises(MeasureError, match=r"tap 1's edge comes 1306 ps after ext_clk's"):
        line.read_taps(waves, 0, VDD)


def test_taps_first_pulse_lost_near_the_latch():
    # tap 16 misses the first pulse (tt, -40 C, 90 % of the span in CI run 628669c); the read
    # edge is followed down the line, so the delays stay those of the second causing edge
    delays = [D0 + k * 300e-12 for k in range(1, 17)]
    D, _, _, _, _ = line.read_taps(taps_waves(1, delays=delays, lose_first=16), 1, VDD)
    assert np.allclose(D, np.array(delays) + AFTER, atol=0.5e-12)
    D, _, _, _, _ = line.read_taps(taps_waves(0, delays=delays, lose_first=9), 0, VDD)
    assert D[15] == pytest.approx(delays[15] + AFTER, abs=0.5e-12)
    # the rest state before the read edge sits 50 mV deeper than at 500 MHz: the swing is read
    # over the period after the edge
    waves = taps_waves(0, delays=delays, lose_first=16)
    read_edge = 1e-9 + T + 25e-12 + delays[15]
    rest = waves.time < read_edge - 0.1e-9
    waves["v(xcore.t16_p)"] = np.where(rest, waves["v(xcore.t16_p)"] - 0.05, waves["v(xcore.t16_p)"])
    _, swing, _, _, _ = line.read_taps(waves, 0, VDD)
    assert swing == pytest.approx(0.4, abs=1e-3)


def test_taps_delays_longer_than_a_period():
    # 16 cells of 400 ps: tap 16 at 6.5 ns, three periods behind its causing edge
    delays = [D0 + k * 400e-12 for k in range(1, 17)]
    D, _, _, _, _ = line.read_taps(taps_waves(0, delays=delays), 0, VDD)
    assert D[15] == pytest.approx(delays[15] + AFTER, abs=0.5e-12)


def test_taps_garbled():
    with pytest.raises(line.ShortRun, match=r"tap 7 has no rising edge after"):
        line.read_taps(taps_waves(0, drop_tap=7), 0, VDD)
    with pytest.raises(MeasureError, match=r"int_clk's edge lies 1200.0 ps .* not within half a period"):
        line.read_taps(taps_waves(0, after=1.2e-9), 0, VDD)
    waves = taps_waves(0)
    del waves["v(xcore.t3_n)"]
    with pytest.raises(MeasureError, match=r"no column 'xcore.t3_n'"):
        line.read_taps(waves, 0, VDD)
    short = taps_waves(0, stop=3.5e-9)
    with pytest.raises(line.ShortRun, match=r"tap \d+ has no rising edge after"):
        line.read_taps(short, 0, VDD)
    # int_clk's read edge in, but not tap 16's high half-period after it
    edge = 1e-9 + T + D0 + 16 * TD + 25e-12
    with pytest.raises(line.ShortRun, match=r"before tap 16's period after its read edge does"):
        line.read_taps(taps_waves(0, stop=edge + AFTER + 1.2e-9), 0, VDD)
    swapped = [D0 + k * TD for k in range(1, 17)]
    swapped[4], swapped[5] = swapped[5], swapped[4]
    with pytest.raises(MeasureError, match=r"tap 6's edge comes 1750 ps after tap 5's: the edge was lost"):
        line.read_taps(taps_waves(0, delays=swapped), 0, VDD)


# ---------------------------------------------------------------------------------------------
# The window's samplers

def sampler_waves(targets, z, W, delay=4.4e-9, m=2, flop=80e-12, g=140e-12):
    """ext_clk from line.sampler_edges; int_clk rises delay after each ext_clk edge; early, lag
    and late switch `flop` after each int_clk edge to ext's level then (t_e >= z), its level g
    before (t_e >= g) and extClkD's (t_e >= W), t_e against the nearest ext_clk edge."""
    edges = line.sampler_edges(np.asarray(targets), delay, m)
    periods = np.diff(edges)
    falls = edges[:-1] + periods / 2
    ints = edges[:len(targets)] + delay
    stop = ints[-1] + 1e-9
    t = np.arange(0.0, stop, STEP)
    nearest = edges[np.argmin(np.abs(ints[:, None] - edges[None, :]), axis=1)]
    t_e = ints - nearest
    early = square(t, ints[t_e >= z] + flop, ints[t_e < z] + flop, 0.0, VDD, 30e-12)
    late = square(t, ints[t_e >= W] + flop, ints[t_e < W] + flop, 0.0, VDD, 30e-12)
    lag = square(t, ints[t_e >= g] + flop, ints[t_e < g] + flop, 0.0, VDD, 30e-12)
    columns = {"time": t, "v(ext_clk)": square(t, edges[:-1], falls, 0.0, VDD, 50e-12),
               "v(int_clk)": square(t, ints, ints + 1e-9, 0.0, VDD, 50e-12),
               "v(early)": early, "v(late)": late, "v(lag)": lag}
    return Waveforms(columns, "synthetic")


def test_sampler_edges_place_the_targets():
    targets = np.array([-80e-12, 0.0, 35e-12, 300e-12, 306e-12])
    e = line.sampler_edges(targets, 4.4e-9, 2)
    # the int_clk edge caused by edge j lands targets[j] after edge j + 2
    assert np.allclose(e[:5] + 4.4e-9 - e[2:7], targets, atol=1e-18)
    assert (np.diff(e) > 1.8e-9).all()


def sweeps(zero=0.0, lag=140e-12, window=300e-12, step=10e-12, order=1):
    """The skipped edges, then three sweeps of SWEEP_POINTS edges around zero, lag and window."""
    n = line.SWEEP_POINTS
    offsets = step * (np.arange(n) - n // 2)[::order]
    return np.concatenate([np.full(line.SAMPLER_SKIP, zero + offsets[0]), zero + offsets,
                           lag + offsets, window + offsets])


@pytest.mark.parametrize("z, g, W", [(-12e-12, 131e-12, 331e-12), (17e-12, 152e-12, 287e-12)])
@pytest.mark.parametrize("order", [1, -1])
def test_samplers_known_switching_points(z, g, W, order):
    # 7 ps steps in each sweep, swept up and down: each point read midway between the sweep's
    # neighbours around it
    targets = sweeps(0.0, 140e-12, 310e-12, 7e-12, order)
    got_z, got_g, got_W = line.read_samplers(sampler_waves(targets, z, W, g=g), VDD)
    own = targets[line.SAMPLER_SKIP:].reshape(3, line.SWEEP_POINTS)
    for got, x, sweep in ((got_z, z, own[0]), (got_g, g, own[1]), (got_W, W, own[2])):
        below = sweep[sweep < x].max()
        above = sweep[sweep >= x].min()
        assert got == pytest.approx((below + above) / 2, abs=0.2e-12)


def test_samplers_read_each_on_its_own_sweep():
    # The zero sweep reaches past lag's threshold and reads lag = 1 there (as at ff, -40 C,
    # where lag read 1 at 125 ps at the zero sweep's end and 0 at 131 ps in its own sweep):
    # lag's own sweep alone gives its threshold.
    targets = sweeps(20e-12, 140e-12, 300e-12, 10e-12)
    waves = sampler_waves(targets, 0.0, 300e-12, g=135e-12)
    own = sampler_waves(targets, 0.0, 300e-12, g=145e-12)
    n = line.SAMPLER_SKIP + line.SWEEP_POINTS
    cut = sampler_edges_time(targets, n)
    mixed = np.where(waves.time < cut, waves["v(lag)"], own["v(lag)"])
    _, got, _ = line.read_samplers(Waveforms(dict(waves, **{"v(lag)": mixed}), "mixed"), VDD)
    assert got == pytest.approx(145e-12, abs=0.2e-12)
    with pytest.raises(MeasureError, match=r"the three sweeps need"):
        line.read_samplers(sampler_waves(targets[:-line.SWEEP_POINTS], 0.0, 300e-12), VDD)


def sampler_edges_time(targets, n, delay=4.4e-9, m=2):
    """A time between the int_clk edges n - 1 and n of sampler_waves' run."""
    edges = line.sampler_edges(np.asarray(targets), delay, m)
    ints = edges[:len(targets)] + delay
    return (ints[n - 1] + ints[n]) / 2


def test_samplers_swapped_or_flat():
    targets = sweeps(0.0, 140e-12, 300e-12, 10e-12)
    waves = sampler_waves(targets, 0.0, 300e-12)
    swapped = Waveforms(dict(waves, **{"v(early)": waves["v(late)"], "v(late)": waves["v(early)"]}), "swapped")
    # read on its own sweep, the swapped early never switches around the zero
    with pytest.raises(MeasureError, match=r"reads 0 over the whole sweep \(-60 to 60 ps\)"):
        line.read_samplers(swapped, VDD)
    # lag that never switches inside the sweep is no threshold
    with pytest.raises(MeasureError, match=r"reads 0 over the whole sweep"):
        line.read_samplers(sampler_waves(targets, 0.0, 300e-12, g=900e-12), VDD)
    # lag with more than one switch
    flipped = np.where(waves.time > waves.time[-1] / 2, 0.0, waves["v(early)"])
    with pytest.raises(MeasureError, match=r"does not switch once"):
        line.read_samplers(Waveforms(dict(waves, **{"v(lag)": flipped}), "twice"), VDD)
    with pytest.raises(MeasureError, match=r"reads 0 over the whole sweep"):
        line.read_samplers(sampler_waves(targets, 0.0, 900e-12), VDD)
    with pytest.raises(MeasureError, match=r"reads 1 over the whole sweep"):
        line.read_samplers(sampler_waves(targets, -200e-12, 300e-12), VDD)


def test_switching_point_needs_one_switch():
    t_e = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    assert line.switching_point(t_e, [0, 0, 1, 1, 1]) == 15.0
    assert line.switching_point(t_e[::-1], [1, 1, 1, 0, 0]) == 15.0        # any order of samples
    with pytest.raises(MeasureError, match=r"reads 1 at 10.0 ps and 0 at 30.0 ps"):
        line.switching_point(t_e * 1e-12, [0, 1, 0, 0, 1])
    # a tie: the same t_e read as 0 and as 1 is no switching point
    with pytest.raises(MeasureError, match=r"does not switch once"):
        line.switching_point(np.array([0.0, 10e-12, 10e-12, 20e-12]), [0, 0, 1, 1])


def span_waves(lag=5e-9, points=2000):
    """vd ramped as the span run does; I1 = a smooth clamp between 0 and 60 uA around vd = 0.2 V,
    seen through a first-order lag, so the rising ramp reads it late and the falling one early."""
    low, high, ramp = line.SPAN_RAMP
    hold = line.SPAN_HOLD
    t = np.linspace(0.0, 2 * hold + 2 * ramp, points)
    vd = np.interp(t, [0, hold, hold + ramp, 2 * hold + ramp, 2 * hold + 2 * ramp], [low, low, high, high, low])
    delayed = np.interp(t - lag, t, vd, left=low)
    i1 = 30e-6 * (1 - np.tanh((delayed - 0.2) / 0.15))
    return Waveforms({"time": t, "v(span_vd)": vd, "v(xcore.vcm)": np.full(points, 0.84),
                      "i1": i1}, "synthetic"), (lambda v: 30e-6 * (1 - np.tanh((v - 0.2) / 0.15)))


def test_read_span_cancels_the_lag():
    waves, true = span_waves()
    vd, vcm, i1 = line.read_span(waves)
    assert vcm == pytest.approx(0.84)
    assert vd[0] == pytest.approx(-0.98) and vd[-1] == pytest.approx(0.98, abs=1e-9)
    # a 5 ns lag on 4.4 mV/ns shifts each ramp by 22 mV; the mean is within 1 % of I1's range
    assert np.abs(i1 - true(vd)).max() < 0.6e-6
    lagged, _ = span_waves(lag=0.0)
    assert np.abs(line.read_span(lagged)[2] - true(vd)).max() < 0.1e-6


def test_read_span_garbled():
    waves, _ = span_waves(points=30)
    with pytest.raises(MeasureError, match=r"20 each needed"):
        line.read_span(waves)
    waves, _ = span_waves()
    flat = Waveforms(dict(waves, **{"v(span_vd)": np.zeros(waves.time.size)}), "not ramped")
    with pytest.raises(MeasureError, match=r"does not follow its ramps from -1 to 1 V and back"):
        line.read_span(flat)
    backwards = Waveforms(dict(waves, **{"v(span_vd)": -waves["v(span_vd)"]}), "backwards")
    with pytest.raises(MeasureError, match=r"does not follow its ramps"):
        line.read_span(backwards)
    del waves["i1"]
    with pytest.raises(MeasureError, match=r"no column 'i1'"):
        line.read_span(waves)


def test_control_points_run_from_the_short_end():
    points = line.vd_points(0.6, -0.4)
    assert len(points) == 11 and points[0] == 0.6 and points[-1] == pytest.approx(-0.4)
    assert points[5] == pytest.approx(0.1)


class Corner:
    vdd = 1.8
    name = "tt"
    netlist = str(ROOT / "spice" / "dll_line.spice")

    def includes(self):
        return ".include header\n"


def state(vd, cm=0.8):
    return {"xcore.vcp_p": cm + vd / 2, "xcore.vcp_n": cm - vd / 2, "xcore.vctrl": 0.97,
            "ext_clk": 0.0}


def test_decks_hold_the_pump_and_drive_ext_clk():
    text = line.taps_deck(Corner(), -0.27, state(-0.27))
    assert ".ic v(ext_clk)=0 v(xcore.vcp_n)=0.935 v(xcore.vcp_p)=0.665 v(xcore.vctrl)=0.97\n" in text
    assert " uic" not in text and ".options method=trap\n" in text
    held = line.span_deck(Corner())
    assert "espan_p xcore.vcp_p span_c span_vd 0 0.5" in held
    assert "vspan_vd span_vd 0 pwl(0 -1 2e-08 -1 4.7e-07 1 4.9e-07 1 9.4e-07 -1)" in held
    assert "vpd_en pd_en 0 0.0000" in text and "vcentre centre 0 0.0000" in text
    assert "xdrv_ext_clk ext_src ext_clk vdd 0 bench_driver" in text
    assert "vext_src ext_src 0 pulse" in text and "vext_clk" not in text
    assert "xcore ext_clk int_clk" in text
    # a state held at another vd than the point's is refused
    with pytest.raises(MeasureError, match=r"held vd at -250.0 mV, not -270.0 mV"):
        line.taps_deck(Corner(), -0.27, state(-0.25))


def test_both_inversions_in_one_run():
    text = line.taps_deck(Corner(), 0.0, state(0.0), "taps_3", d16=4e-9)
    control = text[text.index(".control"):]
    # inv 0 from a low source, then inv 1 from a high one: the falling edges cause the taps'
    # rising ones at the same times as inv 0's rising
    assert "vinv inv 0 0.0000" in text and "pulse(0 1.8000 3e-10 5e-11 5e-11 9.5e-10 2e-09)" in text
    run = "tran 2p 8.35e-09 0 4e-11\n"
    assert control.index(run) < control.index("wrdata taps_3_0.txt") < control.index("alter vinv dc = 1.8000")
    assert "alter @vext_src[pulse] = [ 1.8000 0 3e-10 5e-11 5e-11 9.5e-10 2e-09 ]" in control
    assert control.index("alter @vext_src") < control.rindex(run) < control.index("wrdata taps_3_1.txt")
    # each run ends a period and 50 ps after int_clk's edge for the second causing edge
    assert line.tap_stop(4e-9) == pytest.approx(0.3e-9 + 2e-9 + 4e-9 + 2e-9 + 0.05e-9)


def test_stairs_hold_each_point_then_the_centre_in_both_inversions():
    vds = line.vd_points(0.4, -0.3)
    text, points, centre, flipped = line.stairs_deck(Corner(), vds)
    hold, long, slew = line.HOLD, line.LONG_HOLD, line.SLEW
    # the points from the short end up (10 and 20 % held longer), then the centre before and
    # after the flip; each state read 1 ns before its hold ends
    assert points[0] == pytest.approx(hold - 1e-9)
    assert points[1] == pytest.approx(hold + long + slew - 1e-9)
    assert points[10] == pytest.approx(9 * hold + 2 * long + 10 * slew - 1e-9)
    assert centre == pytest.approx(10 * hold + 2 * long + 11 * slew - 1e-9)
    assert flipped == pytest.approx(11 * hold + 2 * long + 12 * slew - 1e-9)
    flip = 10 * hold + 2 * long + 12 * slew - slew / 2
    assert f"vinv inv 0 pwl(0 0 {flip:.6g} 0 {flip + 50e-12:.6g} 1.8000)" in text
    assert f"vext ext_src 0 pwl(0 0 {flip:.6g} 0" in text
    source = next(l for l in text.splitlines() if l.startswith("vspan_vd"))
    pairs = np.array(source[source.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    assert np.interp(centre, pairs[:, 0], pairs[:, 1]) == 0.0
    assert np.interp(flipped, pairs[:, 0], pairs[:, 1]) == 0.0
    for t, vd in zip(points, vds):
        assert np.interp(t, pairs[:, 0], pairs[:, 1]) == pytest.approx(vd)
    # the short end, the run's operating point, is never approached from above
    assert (pairs[:, 1] <= vds[0] + 1e-12).all()
    assert "wrdata stairs.txt all" in text and "vinv inv 0 0" not in text


def test_stairs_states_must_follow_vd():
    line.check_follows([{"xcore.vctrlb": 0.36 + 0.07 * i} for i in range(11)])
    with pytest.raises(MeasureError, match=r"vctrlb moves 0.0 mV .* does not follow vd"):
        line.check_follows([{"xcore.vctrlb": 0.3745} for i in range(11)])


def test_flipped_nodes_exclude_the_line():
    centre = {"xcore.vctrl": 0.97, "xcore.xrx.invb": 1.8, "ext_clk": 0.0, "xcore.t3_p": 1.31}
    flipped = {"xcore.vctrl": 0.9702, "xcore.xrx.invb": 0.0, "ext_clk": 1.8, "xcore.t3_p": 1.31}
    assert line.flipped_nodes(centre, flipped) == ["ext_clk", "xcore.xrx.invb"]
    with pytest.raises(MeasureError, match=r"moved the line's own nodes \(xcore.t3_p, xcore.vctrl\)"):
        line.flipped_nodes(centre, dict(flipped, **{"xcore.vctrl": 0.99, "xcore.t3_p": 1.8}))


def test_flipped_nodes_pass_the_pumps_open_steering_nodes_only():
    centre = {"xcore.xcp.n1o": 0.30, "xcore.xcp.p2o": 1.40, "xcore.xcp.pk": 0.95}
    flipped = {"xcore.xcp.n1o": 0.303, "xcore.xcp.p2o": 1.395, "xcore.xcp.pk": 0.95}
    assert line.flipped_nodes(centre, flipped) == ["xcore.xcp.n1o", "xcore.xcp.p2o"]
    with pytest.raises(MeasureError, match=r"moved the line's own nodes \(xcore.xcp.pk\)"):
        line.flipped_nodes(centre, dict(flipped, **{"xcore.xcp.pk": 0.96}))


def test_centre_runs_pinned_to_the_centre_state():
    state = {"xcore.vcp_p": 0.8, "xcore.vcp_n": 0.8, "xcore.xmux.sb0": 1.8, "xcore.xcp.centreb": 1.8,
             "int_clk": 0.0, "xcore.mux_p": 1.4, "xcore.xline.vbp": 0.8}
    text = line.delay_deck(Corner(), 2.6e-9, 11, state)
    assert (".ic v(int_clk)=0 v(xcore.mux_p)=1.4 v(xcore.vcp_n)=0.8 v(xcore.vcp_p)=0.8 "
            "v(xcore.xcp.centreb)=1.8 v(xcore.xline.vbp)=0.8\n+ v(xcore.xmux.sb0)=1.8\n" in text)
    assert "vsel0 sel0 0 0.0000" in text and "vsel3 sel3 0 1.8000" in text and "vcentre centre 0 1.8000" in text
    text = line.sampler_deck(Corner(), 2.6e-9, 200e-12, 11, state)
    assert "v(xcore.vcp_p)=0.8 v(xcore.xcp.centreb)=1.8" in text
    with pytest.raises(MeasureError, match=r"held vd at 100.0 mV, not 0.0 mV"):
        line.delay_deck(Corner(), 2.6e-9, 11, dict(state, **{"xcore.vcp_p": 0.9}))


def test_read_states(tmp_path):
    path = tmp_path / "stairs.txt"
    t = np.linspace(0.0, 10e-9, 11)
    columns = {"time": t, "xcore.vcp_p": 0.9 - 0.01 * t / 1e-9, "ext_clk": np.full(11, 1.8),
               "vdd": np.full(11, 1.8), "span_vd": t, "time ": t, "vdd#branch": -t}
    header = " ".join(name.strip() for name in columns)
    rows = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in np.column_stack(list(columns.values())))
    path.write_text(header + "\n" + rows + "\n")
    states = line.read_states(path, [2.5e-9, 9e-9])
    assert states == [{"xcore.vcp_p": pytest.approx(0.875), "ext_clk": pytest.approx(1.8)},
                      {"xcore.vcp_p": pytest.approx(0.81), "ext_clk": pytest.approx(1.8)}]
    with pytest.raises(MeasureError, match=r"wanted at .*1.1e-08 s"):
        line.read_states(path, [2e-9, 11e-9])
    path.write_text(header + "\n" + rows.replace("1.800000000e+00", "nan", 1) + "\n")
    with pytest.raises(MeasureError, match=r"NaN, inf"):
        line.read_states(path, [2e-9])
    path.write_text("v(a) time\n1 2\n3 4\n")
    with pytest.raises(MeasureError, match=r"the first 'time'"):
        line.read_states(path, [2e-9])
    path.write_text("time a\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError, match=r"not a table of node voltages"):
        line.read_states(path, [2e-10])


def test_sampler_sweeps_and_taps():
    targets = line.sampler_targets(200e-12)
    assert list(targets[:3]) == pytest.approx([-110e-12] * 3)
    zero, lag, window = targets[2:15], targets[15:28], targets[28:]
    assert zero.min() == pytest.approx(-110e-12) and zero.max() == pytest.approx(110e-12)
    assert np.diff(zero).min() == pytest.approx(10e-12) and 0.0 in zero
    assert lag.min() == pytest.approx(30e-12) and lag.max() == pytest.approx(250e-12)
    assert window.min() == pytest.approx(190e-12) and window.max() == pytest.approx(410e-12)
    # the fewest taps whose delay keeps ext_clk's period at 2 ns: 2 ns + 410 ps + 50 ps
    delays = [0.5e-9 + k * 200e-12 for k in range(16)]
    assert line.sampler_taps(delays, 200e-12) == 11
    assert line.sampler_taps(delays[:8], 200e-12) == 8
    assert line.sel_levels(11) == {"sel0": 0, "sel1": 1, "sel2": 0, "sel3": 1}
    assert line.sel_levels(1) == {"sel0": 0, "sel1": 0, "sel2": 0, "sel3": 0}


def test_plot_tuning_writes_small_png(tmp_path, capsys):
    import plot_tuning
    out = tmp_path / "tuning.png"
    cases = __import__("pathlib").Path(__file__).resolve().parent / "cases"
    assert plot_tuning.main([str(cases / "coarse_ideal.json"), "-o", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 150_000
    bad = tmp_path / "bad.json"
    bad.write_text('{"p": [0, 100]}')
    assert plot_tuning.main([str(bad), "-o", str(out)]) == 2
    assert "plot_tuning:" in capsys.readouterr().err


def test_read_delay():
    # a 2.5 ns period, int_clk 5.3 ns behind each ext_clk edge: two periods and 300 ps
    t = np.arange(0.0, 12e-9, STEP)
    rises = 0.3e-9 + 2.5e-9 * np.arange(4)
    ext = square(t, rises, rises + 1.25e-9, 0.0, VDD, 50e-12)
    out = square(t, rises + 5.3e-9, rises + 6.55e-9, 0.0, VDD, 50e-12)
    waves = Waveforms({"time": t, "v(ext_clk)": ext, "v(int_clk)": out}, "synthetic")
    assert line.read_delay(waves, VDD) == pytest.approx(5.3e-9, abs=0.5e-12)
    assert line.sampler_span(5.3e-9) == (2, pytest.approx(2.65e-9))
    assert line.sampler_span(3.9e-9) == (1, pytest.approx(3.9e-9))
    assert line.sampler_span(1.2e-9) == (1, pytest.approx(1.2e-9))
    # an int_clk edge before ext_clk's first (the mux changing over) is not counted
    early = Waveforms({"time": t, "v(ext_clk)": ext, "v(int_clk)": np.maximum(
        out, square(t, [0.1e-9], [0.2e-9], 0.0, VDD, 20e-12))}, "glitch")
    assert line.read_delay(early, VDD) == pytest.approx(5.3e-9, abs=0.5e-12)
    late = Waveforms({"time": t, "v(ext_clk)": ext, "v(int_clk)": np.zeros(t.size)}, "no int_clk")
    with pytest.raises(MeasureError, match=r"0 int_clk edges, 2 each needed"):
        line.read_delay(late, VDD)
