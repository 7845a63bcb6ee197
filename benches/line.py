#!/usr/bin/env python3
"""line: the delay line's tuning table and the coarse lock on it, one corner a run."""

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coarse                                # noqa: E402
import deck                                  # noqa: E402
import measure                               # noqa: E402
import span                                  # noqa: E402
from measure import MeasureError, figure, note  # noqa: E402

F_TAPS = 500e6
SPAN_RAMP = span.RAMP
SPAN_HOLD = span.HOLD
I1_TAIL = "@m.xcore.xline.xc8.xm6.msky130_fd_pr__nfet_01v8[id]"
POINTS = 11
SWING = 0.4                   # V, single-ended CML swing
STEPS = 100                   # longest step T/100 for delays read to a picosecond
TAPS = range(1, 17)
FIRST_EDGE = 0.3e-9           # ext_clk's first causing edge
FIRST_D16 = 7e-9              # tap 16's delay assumed before any is measured
ZERO_SWEEP = (-60e-12, 61e-12, 10e-12)    # early's zero: t_e from, to, step
WINDOW_SWEEP = (1.0, 1.8, 15e-12)         # W: t_e from 1.0 to 1.8 td_c
SAMPLER_PERIOD = 2e-9         # the shortest period of the sampler run's ext_clk
SAMPLER_STEPS = 50
SAMPLER_SKIP = 2              # int_clk edges read before the samplers are trusted
LOGIC_LEVELS = dict(sel0=1, sel1=1, sel2=1, sel3=1, pd_en=0, clr=0)


class ShortRun(MeasureError):
    """A taps run that ended before the edges it needed."""


def vd_points(short, long):
    """POINTS control points from the short end (0 %) to the long end (100 %)."""
    return [short + (long - short) * i / (POINTS - 1) for i in range(POINTS)]


def core_deck(c, title, levels, source, control, ic="", options=deck.OPTIONS):
    """dll_core with the given logic levels, ext_clk through the driver from `source`."""
    return (f"line bench, {title}\n"
            + c.includes()
            + deck.DRIVER
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + deck.core()
            + deck.driven("ext_clk", "ext_src")
            + source
            + "".join(deck.level(name, c.vdd, value) for name, value in levels.items())
            + ic
            + options
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + control + deck.DONE + ".endc\n.end\n")


# 1. the span, at the pump's common mode

def span_deck(c):
    """vd ramped up and back down with vcp_p, vcp_n held at the bias's own vcm +- vd/2
    (benches/span.py); I1 is read in the middle cell's I1 tail."""
    levels = dict(LOGIC_LEVELS, inv=0, centre=0)
    elements = span.sweep_elements("xcore.vcp_p", "xcore.vcp_n", "xcore.vcm")
    control = (f"save v(span_vd) v(xcore.vcm) {I1_TAIL}\n"
               + span.ramp_command()
               + f"let i1 = {I1_TAIL}\n"
               "wrdata span.txt v(span_vd) v(xcore.vcm) i1\n")
    return core_deck(c, "span", levels, "vext ext_src 0 0\n", control, elements)


def read_span(w):
    """vd (V, a grid inside the ramp), vcm (V) and I1 (A, the mean of the rising and falling
    ramps at each vd) from the span run's waveforms."""
    grid, i1 = span.read_ramp(w.time, w["span_vd"], w["i1"])
    return grid, float(np.mean(w["xcore.vcm"])), i1


# 2. the taps

def tap_names():
    return [f"xcore.t{k}_{s}" for k in TAPS for s in "pn"]


def tap_stop(d16):
    """A taps run ends just after int_clk's second edge, with tap 16's delay allowed to grow
    20 % from the estimate `d16` (the last point's). Tap 16 has toggled since
    FIRST_EDGE + D(16), so its last period is a full swing."""
    T = 1 / F_TAPS
    return FIRST_EDGE + T + 1.2 * d16 + 0.6e-9


def taps_deck(c, inv, vd, vcm, name="taps", d16=FIRST_D16):
    """The causing edges (rising for inv 0, falling for inv 1) come at FIRST_EDGE and a period
    later in both inversions: for inv 1 the source starts high."""
    T = 1 / F_TAPS
    levels = dict(LOGIC_LEVELS, inv=inv, centre=0)
    saved = (["ext_clk", "int_clk"] + tap_names()
             + ["xcore.vcp_p", "xcore.vcp_n", "xcore.mux_p", "xcore.mux_n"])
    ic = f".ic v(xcore.vcp_p)={vcm + vd / 2:.5f} v(xcore.vcp_n)={vcm - vd / 2:.5f}\n"
    control = (f"tran 2p {tap_stop(d16):.6g} 0 {T / STEPS:.6g}\n"
               f"wrdata {name}.txt " + " ".join(f"v({n})" for n in saved) + "\n")
    source = deck.clock("ext_src", c.vdd, T, delay=FIRST_EDGE)
    if inv:
        source = source.replace(f"pulse(0 {c.vdd:.4f}", f"pulse({c.vdd:.4f} 0")
    return core_deck(c, f"taps, inv {inv}, vd {vd:+.3f} V", levels, source, control, ic)


def read_taps(w, inv, vdd, period=1 / F_TAPS):
    """One transient: D[k] for k = 1..16 (s), tap 16's swing over the last period (V), vd at the
    start and the end (V), and the mux and output buffer's delay (s).

    The line starts from its operating point, so the n-th rising edge of every tap and of int_clk
    belongs to the n-th causing edge of ext_clk (rising for inv 0, falling for inv 1); the second
    is read. int_clk's edge minus tap 16's is the mux and output buffer's delay, added to every tap.
    """
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd
    ext = measure.edges(t, w["ext_clk"], half, "fall" if inv else "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    tap = {k: measure.edges(t, w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"], 0.0, "rise",
                            hysteresis=0.2 * SWING) for k in TAPS}
    n = 1
    for k in TAPS:
        if tap[k].size <= n:
            raise ShortRun(f"inv {inv}: tap {k} has {tap[k].size} rising edges, {n + 1} needed")
    if ext.size <= n:
        raise ShortRun(f"inv {inv}: ext_clk has {ext.size} causing edges, {n + 1} needed")
    if out.size <= n:
        raise ShortRun(f"inv {inv}: int_clk has {out.size} rising edges, {n + 1} needed")
    after = out[n] - tap[16][n]
    if not 0 < after < period:
        raise MeasureError(f"inv {inv}: int_clk's edge lies {after * 1e12:.1f} ps after tap 16's, "
                           "not within one period: the edges are not paired")
    D = [tap[k][n] - ext[n] + after for k in TAPS]
    if D[0] <= 0 or any(b <= a for a, b in zip(D, D[1:])):
        raise MeasureError(f"inv {inv}: tap delays not positive and increasing: "
                           + " ".join(f"{d * 1e12:.0f}" for d in D) + " ps")
    last = t >= t[-1] - period
    swing = float(w["xcore.t16_p"][last].max() - w["xcore.t16_p"][last].min())
    vd = w["xcore.vcp_p"] - w["xcore.vcp_n"]
    return D, swing, float(vd[0]), float(vd[-1]), after


def buffer_delay(w, vdd):
    """The output buffer's delay alone (s): the mux output's second rising crossing to int_clk's
    second rising edge."""
    t = w.time
    mux = measure.edges(t, w["xcore.mux_p"] - w["xcore.mux_n"], 0.0, "rise", hysteresis=0.2 * SWING)
    out = measure.edges(t, w["int_clk"], vdd / 2, "rise", hysteresis=0.2 * vdd)
    if mux.size < 2 or out.size < 2:
        raise MeasureError(f"the mux output has {mux.size} and int_clk {out.size} rising edges, 2 needed")
    return out[1] - mux[1]


# 3. the window's samplers

def sampler_edges(targets, delay, m, start=FIRST_EDGE):
    """ext_clk's rising edges so that int_clk's edge caused by edge j lands targets[j] after
    edge j + m (delay = the ext_clk-to-int_clk delay, m = the edges it spans)."""
    first = delay - targets[0]
    e = [start + j * first / m for j in range(m)]
    for j, target in enumerate(targets):
        e.append(e[j] + delay - target)
    return np.array(e)


def sampler_source(edges, vdd, edge=50e-12):
    """A PWL clock with a rising edge at each time in `edges`, high for half of its own period."""
    points = [(0.0, 0.0)]
    for a, b in zip(edges[:-1], edges[1:]):
        high = (b - a) / 2
        points += [(a, 0.0), (a + edge, vdd), (a + high, vdd), (a + high + edge, 0.0)]
    body = " ".join(f"{x:.6g} {y:.4f}" for x, y in points)
    return f"vext ext_src 0 pwl({body})\n"


def sampler_targets(td_c):
    """The t_e of each int_clk edge: SAMPLER_SKIP edges at the first, while the samplers leave
    their operating-point state, then the sweeps across z and W."""
    zero = np.arange(*ZERO_SWEEP)
    low, high, step = WINDOW_SWEEP
    window = np.arange(low * td_c, high * td_c, step)
    return np.concatenate([np.full(SAMPLER_SKIP, zero[0]), zero, window])


def sampler_span(delay):
    """The edges an int_clk edge lags its causing ext_clk edge by, and ext_clk's period, which is
    kept at 2 ns or longer: at 570 MHz cells near the latch dropped edges (ff, 125 C)."""
    m = max(1, int(delay // SAMPLER_PERIOD))
    return m, delay / m


def delay_deck(c, d16):
    """Vctrl centred, 16 taps, inv 0, ext_clk at the sampler run's period: the delay there.

    Near the span's long end the delay depends on the period (the cells settle further between
    edges), so the table's 500 MHz delay at the centre misses the sampler run's by up to 100 ps."""
    _, period = sampler_span(d16)
    levels = dict(LOGIC_LEVELS, inv=0, centre=1)
    t_stop = FIRST_EDGE + period + 1.3 * d16 + 0.6e-9
    control = (f"tran 2p {t_stop:.6g} 0 {period / SAMPLER_STEPS:.6g}\n"
               "wrdata delay.txt v(ext_clk) v(int_clk)\n")
    return core_deck(c, "delay at the centre", levels,
                     deck.clock("ext_src", c.vdd, period, delay=FIRST_EDGE), control)


def read_delay(w, vdd):
    """ext_clk's second rising edge to int_clk's second (s): the line starts from its
    operating point, so the n-th edges belong together."""
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    if ext.size < 2 or out.size < 2:
        raise MeasureError(f"delay: {ext.size} ext_clk and {out.size} int_clk edges, 2 each needed")
    if not out[1] > ext[1]:
        raise MeasureError("delay: int_clk's second edge comes before ext_clk's")
    return out[1] - ext[1]


def sampler_deck(c, delay, td_c):
    m, _ = sampler_span(delay)
    edges = sampler_edges(sampler_targets(td_c), delay, m)
    levels = dict(LOGIC_LEVELS, inv=0, centre=1)
    t_stop = edges[-1] + 0.5e-9
    control = (f"tran 2p {t_stop:.6g} 0 {SAMPLER_PERIOD / SAMPLER_STEPS:.6g}\n"
               "wrdata samplers.txt v(ext_clk) v(int_clk) v(early) v(late)\n")
    return core_deck(c, "samplers", levels, sampler_source(edges, c.vdd), control)


def switching_point(t_e, bits):
    """The t_e at which a sampler's output goes from 0 to 1, midway between the highest t_e that
    reads 0 and the lowest that reads 1; every 0 must lie below every 1 (one switch), else error."""
    t_e = np.asarray(t_e, dtype=float)
    bits = np.asarray(bits, dtype=int)
    order = np.argsort(t_e, kind="stable")
    t_e, bits = t_e[order], bits[order]
    ones, zeros = t_e[bits == 1], t_e[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(f"sampler reads {'1' if zeros.size == 0 else '0'} over the whole sweep "
                           f"({t_e[0] * 1e12:.0f} to {t_e[-1] * 1e12:.0f} ps): its switching point "
                           "lies outside")
    if zeros.max() >= ones.min():
        raise MeasureError(f"sampler reads 1 at {ones.min() * 1e12:.1f} ps and 0 at "
                           f"{zeros.max() * 1e12:.1f} ps: it does not switch once")
    return (zeros.max() + ones.min()) / 2


def read_samplers(w, vdd):
    """(z, W), s: early's and late's switching points against t_e, int_clk's rising edge minus
    the nearest ext_clk rising edge. Each sampler's output is read midway to the next int_clk edge."""
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    if ext.size < 3 or out.size < 3:
        raise MeasureError(f"samplers: {ext.size} ext_clk and {out.size} int_clk edges")
    out = out[(out > ext[0]) & (out < ext[-1])][SAMPLER_SKIP:]
    if out.size < 2:
        raise MeasureError("samplers: no int_clk edge between ext_clk's edges")
    # each int_clk edge against its nearest ext_clk edge: phase_error gives ext minus int here
    t_e = -measure.phase_error(out, ext, period=float(np.median(np.diff(ext))))
    read_at = np.append((out[:-1] + out[1:]) / 2, min(out[-1] + np.median(np.diff(out)) / 2, t[-1]))
    idx = np.minimum(np.searchsorted(t, read_at), t.size - 1)
    bits = {name: (w[name][idx] > half).astype(int) for name in ("early", "late")}
    return switching_point(t_e, bits["early"]), switching_point(t_e, bits["late"])


# ---------------------------------------------------------------------------------------------

def main():
    c = deck.Corner()
    cpu = 0.0

    _, seconds = deck.run(c, "span", span_deck(c))
    cpu += seconds
    sweep_vd, vcm, sweep_i1 = read_span(measure.read_wrdata(os.path.join(c.dir, "span.txt")))
    vd_short, vd_long = span.ends(sweep_vd, sweep_i1)
    note(f"span: I1 {span.value_at(sweep_vd, sweep_i1, vd_short) * 1e6:.1f} uA at the short end, "
         f"{span.value_at(sweep_vd, sweep_i1, vd_long) * 1e6:.1f} uA at the long end, "
         f"{span.value_at(sweep_vd, sweep_i1, 0.0) * 1e6:.1f} uA at vd = 0")

    vds = vd_points(vd_short, vd_long)
    p = [100.0 * i / (POINTS - 1) for i in range(POINTS)]
    D = {0: {k: [] for k in TAPS}, 1: {k: [] for k in TAPS}}
    swings, drift, afters, buffers = [], [], [], []
    for inv in (0, 1):
        d16 = FIRST_D16
        for i, vd in enumerate(vds):
            name = f"taps_{inv}_{i}"
            # a run cut short by a steep step in delay (near the latch) is run once more, long
            for estimate in (d16, max(2 * d16, FIRST_D16)):
                _, seconds = deck.run(c, name, taps_deck(c, inv, vd, vcm, name, estimate))
                cpu += seconds
                waves = measure.read_wrdata(os.path.join(c.dir, name + ".txt"))
                try:
                    delays, swing, vd_start, vd_end, after = read_taps(waves, inv, c.vdd)
                    break
                except ShortRun as error:
                    if estimate != d16:
                        raise
                    note(f"{name}: {error}; run again with room for twice the delay")
            buffers.append(buffer_delay(waves, c.vdd))
            d16 = delays[-1]
            for k in TAPS:
                D[inv][k].append(delays[k - 1] * 1e12)
            swings.append(swing)
            drift.append(vd_end - vd_start)
            afters.append(after)
            note(f"inv {inv}, {p[i]:.0f} %, vd {vd:+.3f} V: tap 16 swing {swing:.3f} V, "
                 f"D(16) {delays[-1] * 1e12:.0f} ps, vd moved {(vd_end - vd_start) * 1e3:+.1f} mV")

    # the centre, vd = 0, where centre holds Vctrl during the coarse search
    p_c = 100.0 * vd_short / (vd_short - vd_long)
    td = [(D[0][16][i] - D[0][1][i]) / 15 for i in range(POINTS)]
    td_c = float(np.interp(p_c, p, td))

    _, seconds = deck.run(c, "delay", delay_deck(c, float(np.interp(p_c, p, D[0][16])) * 1e-12))
    cpu += seconds
    centre_delay = read_delay(measure.read_wrdata(os.path.join(c.dir, "delay.txt")), c.vdd)
    text = sampler_deck(c, centre_delay, td_c * 1e-12)
    _, seconds = deck.run(c, "samplers", text)
    cpu += seconds
    z, W = read_samplers(measure.read_wrdata(os.path.join(c.dir, "samplers.txt")), c.vdd)
    if not z < W:
        raise MeasureError(f"samplers: early switches at {z * 1e12:.0f} ps, after late at "
                           f"{W * 1e12:.0f} ps")

    table = {"corner": c.name, "p": p, "vd": vds, "D": D, "W": W * 1e12, "z": z * 1e12,
             "p_c": p_c}
    with open(os.path.join(c.dir, "line_table.json"), "w") as out:
        json.dump(table, out, indent=1)

    note(f"{c.name}: td per cell (ps) over the span 0..100 %: " + " ".join(f"{x:.0f}" for x in td))
    figure("vcm_v", vcm)
    figure("span_vd_short", vd_short)
    figure("span_vd_long", vd_long)
    figure("vd_drift_max_mv", max(abs(x) for x in drift) * 1e3)
    figure("td_c_ps", td_c)
    for share in (0, 20, 80, 100):
        figure(f"td_{share}_over_td_c", float(np.interp(share, p, td)) / td_c)
    figure("t16_swing_min_v", min(swings))
    figure("t16_swing_max_v", max(swings))
    figure("mux_c2c_max_ps", max(afters) * 1e12)
    figure("c2c_max_ps", max(buffers) * 1e12)
    figure("sampler_w_ps", W * 1e12)
    figure("sampler_z_ps", z * 1e12)
    coarse.report(coarse.LineTable.from_dict(table, where="line table"))
    figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"line: {error}")
