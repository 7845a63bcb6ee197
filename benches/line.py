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
POINTS = 11
SWING = 0.4                   # V, single-ended CML swing
STEPS = 50                    # longest step T/50: delays within 2 ps of T/100's
TAPS = range(1, 17)
FIRST_EDGE = 0.3e-9           # ext_clk's first causing edge
READ_EDGE = 1                 # the causing edge read, after one period of warm-up
FIRST_D16 = 7e-9              # tap 16's delay allowed at the long end, before any is measured
# t_e offsets of the sampler sweeps, 10 ps apart near the expected switching point and wider
# beyond it: the sampler run's delay has differed from the delay run's by up to 70 ps
SWEEP_OFFSETS = np.array([0, 10, 20, 35, 55, 80, 110]) * 1e-12
WINDOW_GUESS = 1.5            # W expected near 1.5 td_c
LAG_GUESS = 140e-12           # lag's threshold expected near delta
SAMPLER_PERIOD = 2e-9         # the shortest period of the sampler run's ext_clk
SAMPLER_STEPS = 50
HOLD = 40e-9                  # each control point's hold in the stairs run
SLEW = 2e-9                   # vd's move between holds
LONG_HOLD = 120e-9            # the holds at 10 and 20 % of the span
SETTLE_CHECK = 10e-9          # the control voltages must be still over a hold's last 10 ns
RAMP_IN = 250e-9              # the stairs run's ramp into the short end, and its hold there
LINE_NODES = ("xcore.xline.", "xcore.t", "xcore.vctrl", "xcore.vcp", "xcore.xbuf.", "xcore.xcp.")
# A taps run holds every node at the stairs run's state while its operating point is found, so
# a plain Newton iteration converges in a few steps. Gmin stepping from zero took 30 to 40 s a
# deck at -40 C and once fell through to the transient operating point, which drops the preset.
PINNED_OPTIONS = ".options method=trap\n"
# Nodes held by the bench's own sources, given no initial value
SOURCE_NODES = {"vdd", "inv", "sel0", "sel1", "sel2", "sel3", "pd_en", "clr", "centre", "ext_src"}
# The pump's output-side steering nodes while pd_en is low: each lies between an open switch and
# its cascode, so it floats and may move by millivolts when ext_clk flips, while the cascode
# passes no current to vcp_p or vcp_n
FLOATING_PUMP_NODES = {"xcore.xcp.p1o", "xcore.xcp.n1o", "xcore.xcp.p2o", "xcore.xcp.n2o"}
SAMPLER_SKIP = 2              # int_clk edges read before the samplers are trusted
SWEEP_POINTS = 2 * len(SWEEP_OFFSETS) - 1   # int_clk edges in each sampler sweep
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
    tail = deck.line_tail(c.netlist, "i1")
    control = (f"save v(span_vd) v(xcore.vcm) {tail}\n"
               + span.ramp_command()
               + f"let i1 = abs({tail})\n"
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
    """A taps run ends a period after int_clk's edge for the read causing edge, with `d16` no
    shorter than tap 16's delay, so tap 16's whole period after its read edge is in."""
    T = 1 / F_TAPS
    return FIRST_EDGE + (READ_EDGE + 1) * T + d16 + 0.05e-9


def stairs_deck(c, vds, from_long_end=False):
    """vd held at each control point in turn from the short end, with inv 0 and ext_clk low, then
    at 0 (the centre); there inv and ext_clk go high and vd is held once more. The end of each
    hold is a state a later run starts from. Returns the deck and the times of the points'
    states, the centre's and the centre's after the flip.

    Leaving the short end the buffer settles slowly (I1 near 1 uA): those points are held longer.
    The short end is the run's operating point and is never approached from above, where the
    buffer took over 150 ns (tt, -40 C). With `from_long_end` the operating point is at the long
    end instead, and vd ramps to the short end in RAMP_IN and is held there for RAMP_IN too."""
    held = [(vd, LONG_HOLD if 0 < i <= 2 else HOLD) for i, vd in enumerate(vds)]
    held += [(0.0, HOLD), (0.0, HOLD)]
    points, captures, start = [], [], 0.0
    if from_long_end:
        points = [(0.0, vds[-1]), (HOLD, vds[-1])]
        start = HOLD + RAMP_IN
        held[0] = (vds[0], RAMP_IN)
    for vd, hold in held:
        points += [(start, vd), (start + hold, vd)]
        captures.append(start + hold - 1e-9)
        flip = start - SLEW / 2
        start += hold + SLEW
    stop = start - SLEW
    levels = dict(LOGIC_LEVELS, centre=0)
    ramp = f"pwl(0 0 {flip:.6g} 0 {flip + 50e-12:.6g} {c.vdd:.4f})"
    source = f"vext ext_src 0 {ramp}\nvinv inv 0 {ramp}\n"
    control = f"tran 1n {stop:.6g} 0 {SLEW:.6g}\nwrdata stairs.txt all\n"
    text = core_deck(c, "stairs", levels, source, control,
                     span.held_elements("xcore.vcp_p", "xcore.vcp_n", "xcore.vcm", points))
    return text, captures[:-2], captures[-2], captures[-1]


def flipped_nodes(centre, flipped_centre):
    """The nodes that flipping inv and ext_clk moved at the centre (the receiver, PD, window,
    divider and the driver). None may be the line's, the buffer's or the pump's: inv 1's taps
    run starts from inv 0's state and relies on that."""
    moved = sorted(n for n in centre if abs(flipped_centre[n] - centre[n]) > 1e-3)
    own = [n for n in moved if n.startswith(LINE_NODES) and n not in FLOATING_PUMP_NODES]
    if own:
        raise MeasureError(f"stairs: flipping inv and ext_clk moved the line's own nodes "
                           f"({', '.join(own[:4])})")
    return moved


def check_follows(states):
    """vctrlb must rise from the short end's state to the long end's: at tt, 125 C the stairs
    run's operating point at the short end once left the buffer dead, and every later hold kept
    vctrlb at 0.3745 V whatever vd."""
    rise = states[-1]["xcore.vctrlb"] - states[0]["xcore.vctrlb"]
    if not rise > 0.1:
        raise MeasureError(f"stairs: vctrlb moves {rise * 1e3:.1f} mV from the short end to the long "
                           "end: the control buffer does not follow vd (a dead operating point)")


def read_states(path, times):
    """Every node's voltage at each of `times` from a `wrdata ... all` file (the first column
    time; branch currents, a repeated time column and the span's own nodes left out): a list of
    {node: V}."""
    try:
        with open(path) as f:
            names = f.readline().split()
            table = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: not a table of node voltages ({error})") from None
    if not names or names[0] != "time" or table.shape[1] != len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} numbers under "
                           f"{len(names)} names, the first 'time'")
    t = table[:, 0]
    if not np.isfinite(table).all() or (np.diff(t) <= 0).any():
        raise MeasureError(f"{path}: NaN, inf or a time that does not increase")
    if min(times) < t[0] or max(times) > t[-1]:
        raise MeasureError(f"{path}: runs {t[0]:.3g}..{t[-1]:.3g} s, the states are wanted at "
                           f"{min(times):.3g}..{max(times):.3g} s")
    kept = [i for i, name in enumerate(names) if i and name != "time" and "#" not in name
            and not name.startswith("span_") and name not in SOURCE_NODES]
    return [{names[i]: float(np.interp(at, t, table[:, i])) for i in kept} for at in times]


def initial_state(state, vd, free=()):
    """A .ic card of every node in `state` but those named in, or under a prefix in, `free`,
    with the state's vd checked against the point. The devices' internal body nodes cannot be
    named in .ic, so the run keeps its operating point (not uic), which the card pins."""
    held = state.get("xcore.vcp_p", np.nan) - state.get("xcore.vcp_n", np.nan)
    if not abs(held - vd) < 1e-3:
        raise MeasureError(f"the stairs run held vd at {held * 1e3:.1f} mV, not {vd * 1e3:.1f} mV")
    names = sorted(n for n in state if not n.startswith(tuple(free)))
    lines = [" ".join(f"v({n})={state[n]:.9g}" for n in names[i:i + 6]) for i in range(0, len(names), 6)]
    return ".ic " + "\n+ ".join(lines) + "\n"


def taps_deck(c, vd, state, name="taps", d16=FIRST_D16):
    """Both inversions' transients at one point, inv 0 first, in one ngspice run (one netlist
    load for the two). The causing edges (rising for inv 0, falling for inv 1) come at
    FIRST_EDGE and a period later: for inv 1 the source starts high. Both operating points are
    pinned to the stairs run's inv 0 state at this point; for inv 1 the receiver, PD, window,
    divider and driver change over in the first 0.2 ns, long before the read edge. Writes
    NAME_0.txt and NAME_1.txt."""
    T = 1 / F_TAPS
    levels = dict(LOGIC_LEVELS, inv=0, centre=0)
    saved = " ".join(f"v({n})" for n in ["ext_clk", "int_clk"] + tap_names()
                     + ["xcore.vcp_p", "xcore.vcp_n", "xcore.mux_p", "xcore.mux_n"])
    source = deck.clock("ext_src", c.vdd, T, delay=FIRST_EDGE)
    inverted_pulse = source[source.index("pulse(") + 6:-2].split()
    inverted_pulse[:2] = inverted_pulse[1::-1]
    run = f"tran 2p {tap_stop(d16):.6g} 0 {T / STEPS:.6g}\n"
    control = (run + f"wrdata {name}_0.txt {saved}\n"
               + f"alter vinv dc = {c.vdd:.4f}\n"
               + f"alter @vext_src[pulse] = [ {' '.join(inverted_pulse)} ]\n"
               + run + f"wrdata {name}_1.txt {saved}\n")
    return core_deck(c, f"taps, vd {vd:+.3f} V", levels, source, control,
                     initial_state(state, vd), PINNED_OPTIONS)


def read_taps(w, inv, vdd, period=1 / F_TAPS):
    """One transient: D[k] for k = 1..16 (s), tap 16's swing over the period after its read edge
    (V), vd at the start and the end (V), and the mux and output buffer's delay (s).

    The second causing edge of ext_clk (rising for inv 0, falling for inv 1) is followed down the
    line: tap k's edge is tap k's first rising edge after tap k - 1's, and int_clk's the first after
    tap 16's. int_clk's edge minus tap 16's is the mux and output buffer's delay, added to every tap.
    """
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd
    ext = measure.edges(t, w["ext_clk"], half, "fall" if inv else "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    if ext.size <= READ_EDGE:
        raise ShortRun(f"inv {inv}: ext_clk has {ext.size} causing edges, {READ_EDGE + 1} needed")
    edge, crossings = ext[READ_EDGE], []
    for k in TAPS:
        rising = measure.edges(t, w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"], 0.0, "rise",
                               hysteresis=0.2 * SWING)
        later = rising[rising > edge]
        if later.size == 0:
            raise ShortRun(f"inv {inv}: tap {k} has no rising edge after {edge * 1e9:.3f} ns")
        # A cell takes well under half a period; a longer step is a pulse lost on the way.
        if later[0] - edge > period / 2:
            before = f"tap {k - 1}'s" if k > 1 else "ext_clk's"
            raise MeasureError(f"inv {inv}: tap {k}'s edge comes {(later[0] - edge) * 1e12:.0f} ps "
                               f"after {before}: the edge was lost on the way")
        edge = later[0]
        crossings.append(edge)
    later = out[out > edge]
    if later.size == 0:
        raise ShortRun(f"inv {inv}: int_clk has no rising edge after tap 16's")
    after = later[0] - edge
    if not after < period / 2:
        raise MeasureError(f"inv {inv}: int_clk's edge lies {after * 1e12:.1f} ps after tap 16's, "
                           "not within half a period: the edges are not paired")
    D = [c - ext[READ_EDGE] + after for c in crossings]
    if t[-1] < edge + period:
        raise ShortRun(f"inv {inv}: the run ends {(edge + period - t[-1]) * 1e12:.0f} ps before "
                       "tap 16's period after its read edge does")
    # The period after the read edge: the low before it can be the line's rest state, deeper
    # than at 500 MHz where the first pulse was lost (0.484 V against 0.395 V at tt, -40 C).
    after_edge = (t >= edge) & (t <= edge + period)
    swing = float(w["xcore.t16_p"][after_edge].max() - w["xcore.t16_p"][after_edge].min())
    vd = w["xcore.vcp_p"] - w["xcore.vcp_n"]
    return D, swing, float(vd[0]), float(vd[-1]), after


def buffer_delay(w, vdd):
    """The output buffer's delay alone (s): int_clk's last rising edge less the mux output's last
    rising crossing before it."""
    t = w.time
    mux = measure.edges(t, w["xcore.mux_p"] - w["xcore.mux_n"], 0.0, "rise", hysteresis=0.2 * SWING)
    out = measure.edges(t, w["int_clk"], vdd / 2, "rise", hysteresis=0.2 * vdd)
    if out.size == 0 or not (mux < out[-1]).any():
        raise MeasureError(f"no rising edge of the mux output before int_clk's last "
                           f"({mux.size} mux and {out.size} int_clk edges)")
    return out[-1] - mux[mux < out[-1]][-1]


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
    their operating-point state, then the sweeps across z (around 0), lag's threshold (around
    delta) and W (around 1.5 td_c)."""
    offsets = np.concatenate([-SWEEP_OFFSETS[:0:-1], SWEEP_OFFSETS])
    zero = offsets
    lag = LAG_GUESS + offsets
    window = WINDOW_GUESS * td_c + offsets
    return np.concatenate([np.full(SAMPLER_SKIP, zero[0]), zero, lag, window])


def sampler_span(delay):
    """The edges an int_clk edge lags its causing ext_clk edge by, and ext_clk's period, which is
    kept at 2 ns or longer: at 570 MHz cells near the latch dropped edges (ff, 125 C)."""
    m = max(1, int(delay // SAMPLER_PERIOD))
    return m, delay / m


def sampler_taps(line_delays, td_c):
    """The fewest taps whose delay at the centre leaves ext_clk's period at 2 ns or more all
    through the sampler sweep (the period shrinks by each edge's t_e). Fewer taps than 16 shorten
    the run by up to a third; the window reads int_clk against ext_clk whatever the tap."""
    longest = SAMPLER_PERIOD + sampler_targets(td_c).max() + 50e-12
    for k, delay in enumerate(line_delays, start=1):
        if delay >= longest:
            return k
    return len(line_delays)


def sel_levels(taps):
    return {f"sel{b}": (taps - 1) >> b & 1 for b in range(4)}


def delay_deck(c, estimate, taps, state):
    """Vctrl centred, `taps` taps, inv 0, ext_clk at the sampler run's period: the delay there.

    Near the span's long end the delay depends on the period (the cells settle further between
    edges), so the table's 500 MHz delay at the centre misses the sampler run's by up to 100 ps."""
    _, period = sampler_span(estimate)
    levels = dict(LOGIC_LEVELS, inv=0, centre=1, **sel_levels(taps))
    t_stop = FIRST_EDGE + period + 1.3 * estimate + 0.6e-9
    control = (f"tran 2p {t_stop:.6g} 0 {period / SAMPLER_STEPS:.6g}\n"
               "wrdata delay.txt v(ext_clk) v(int_clk)\n")
    return core_deck(c, "delay at the centre", levels,
                     deck.clock("ext_src", c.vdd, period, delay=FIRST_EDGE), control,
                     initial_state(state, 0.0), PINNED_OPTIONS)


def read_delay(w, vdd):
    """ext_clk's second rising edge to int_clk's second after ext_clk's first (s): the line
    starts from its operating point, so the n-th edges belong together. The run is pinned to
    the stairs run's centre state, taken with 16 taps and centre = 0, so the mux and the
    centring switch change over at its start; an int_clk edge then is not counted."""
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    out = out[out > ext[0]] if ext.size else out
    if ext.size < 2 or out.size < 2:
        raise MeasureError(f"delay: {ext.size} ext_clk and {out.size} int_clk edges, 2 each needed")
    if not out[1] > ext[1]:
        raise MeasureError("delay: int_clk's second edge comes before ext_clk's")
    return out[1] - ext[1]


def sampler_deck(c, delay, td_c, taps, state):
    m, period = sampler_span(delay)
    edges = sampler_edges(sampler_targets(td_c), delay, m)
    levels = dict(LOGIC_LEVELS, inv=0, centre=1, **sel_levels(taps))
    t_stop = edges[-1] + 0.5e-9
    control = (f"tran 2p {t_stop:.6g} 0 {period / SAMPLER_STEPS:.6g}\n"
               "wrdata samplers.txt v(ext_clk) v(int_clk) v(early) v(late) v(lag)\n")
    return core_deck(c, "samplers", levels, sampler_source(edges, c.vdd), control,
                     initial_state(state, 0.0), PINNED_OPTIONS)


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
    """(z, lag, W), s: early's, lag's and late's switching points against t_e, int_clk's rising
    edge minus the nearest ext_clk rising edge, each on its own sweep (the edges after the
    SAMPLER_SKIP first, SWEEP_POINTS a sweep, in sampler_targets' order; the last sweep may lose
    edges at the run's end). Each sampler's output is read midway to the next int_clk edge."""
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
    if t_e.size < 2 * SWEEP_POINTS + 2:
        raise MeasureError(f"samplers: {t_e.size} int_clk edges read, the three sweeps need "
                           f"{2 * SWEEP_POINTS + 2} or more")
    # Each sampler is read on its own sweep only. At ff, -40 C lag read 1 at 125 ps at the end
    # of the zero sweep and 0 at 131 ps in its own sweep: a few ps of history between sweeps.
    sweeps = {"early": slice(0, SWEEP_POINTS), "lag": slice(SWEEP_POINTS, 2 * SWEEP_POINTS),
              "late": slice(2 * SWEEP_POINTS, None)}
    return tuple(switching_point(t_e[sweeps[name]], (w[name][idx] > half).astype(int)[sweeps[name]])
                 for name in ("early", "lag", "late"))


# ---------------------------------------------------------------------------------------------

def main():
    c = deck.Corner()
    cpu = 0.0

    _, seconds = deck.run(c, "span", span_deck(c))
    cpu += seconds
    note(f"span run: {seconds:.0f} s CPU")
    sweep_vd, vcm, sweep_i1 = read_span(measure.read_wrdata(os.path.join(c.dir, "span.txt")))
    vd_short, vd_long = span.ends(sweep_vd, sweep_i1)
    note(f"span: I1 {span.value_at(sweep_vd, sweep_i1, vd_short) * 1e6:.1f} uA at the short end, "
         f"{span.value_at(sweep_vd, sweep_i1, vd_long) * 1e6:.1f} uA at the long end, "
         f"{span.value_at(sweep_vd, sweep_i1, 0.0) * 1e6:.1f} uA at vd = 0")

    vds = vd_points(vd_short, vd_long)
    # The short end's operating point can leave the control buffer dead (tt, 125 C); the stairs
    # run then starts again from the long end.
    for from_long_end in (False, True):
        text, captures, at_centre, at_flip = stairs_deck(c, vds, from_long_end)
        _, seconds = deck.run(c, "stairs", text)
        cpu += seconds
        note(f"stairs run{' from the long end' if from_long_end else ''}: {seconds:.0f} s CPU")
        times = captures + [at_centre, at_flip]
        states = read_states(os.path.join(c.dir, "stairs.txt"), times + [t - SETTLE_CHECK for t in times])
        try:
            check_follows(states[:POINTS])
            break
        except MeasureError as error:
            if from_long_end:
                raise
            note(f"{error}; the stairs run starts again from the long end")
    settling = max(abs(a[n] - b[n]) for a, b in zip(states[:len(times)], states[len(times):])
                   for n in ("xcore.vctrl", "xcore.vctrlb"))
    note(f"stairs run: vctrl and vctrlb moved {settling * 1e3:.3f} mV at most over a hold's last "
         f"{SETTLE_CHECK * 1e9:.0f} ns")
    if settling > 0.5e-3:
        raise MeasureError(f"stairs: vctrl or vctrlb still moves {settling * 1e3:.2f} mV in a hold's "
                           f"last {SETTLE_CHECK * 1e9:.0f} ns: not settled")
    centre_state = states[POINTS]
    moved = flipped_nodes(centre_state, states[POINTS + 1])
    note(f"stairs run: the flip of inv and ext_clk moved {len(moved)} nodes, none of the line, "
         "buffer or pump")
    states = states[:POINTS]

    p = [100.0 * i / (POINTS - 1) for i in range(POINTS)]
    D = {0: {k: [0.0] * POINTS for k in TAPS}, 1: {k: [0.0] * POINTS for k in TAPS}}
    swings, drift, afters, buffers = [], [], [], []
    bound = FIRST_D16
    # From the long end down, each point's tap 16 delay bounds the next one's runs.
    for i in reversed(range(POINTS)):
        name, used = f"taps_{i}", 0.0
        for estimate in (bound, 2 * bound):
            _, seconds = deck.run(c, name, taps_deck(c, vds[i], states[i], name, estimate))
            used += seconds
            try:
                read = [read_taps(measure.read_wrdata(os.path.join(c.dir, f"{name}_{inv}.txt")), inv, c.vdd)
                        for inv in (0, 1)]
                break
            except ShortRun as error:
                if estimate != bound:
                    raise
                note(f"{name}: {error}; run again with room for twice the delay")
        cpu += used
        for inv, (delays, swing, vd_start, vd_end, after) in enumerate(read):
            if not abs(vd_start - vds[i]) < 1e-3:
                raise MeasureError(f"{name}, inv {inv}: vd starts at {vd_start * 1e3:.1f} mV, not at "
                                   f"the preset {vds[i] * 1e3:.1f} mV")
            waves = measure.read_wrdata(os.path.join(c.dir, f"{name}_{inv}.txt"))
            buffers.append(buffer_delay(waves, c.vdd))
            for k in TAPS:
                D[inv][k][i] = delays[k - 1] * 1e12
            swings.append(swing)
            drift.append(vd_end - vd_start)
            afters.append(after)
            note(f"inv {inv}, {p[i]:.0f} %, vd {vds[i]:+.3f} V: tap 16 swing {swing:.3f} V, "
                 f"D(16) {delays[-1] * 1e12:.0f} ps, vd moved {(vd_end - vd_start) * 1e3:+.1f} mV")
        bound = 1.03 * max(read[0][0][-1], read[1][0][-1])
        note(f"taps at {p[i]:.0f} %: {used:.0f} s CPU for both inversions")

    # the centre, vd = 0, where centre holds Vctrl during the coarse search
    p_c = 100.0 * vd_short / (vd_short - vd_long)
    td = [(D[0][16][i] - D[0][1][i]) / 15 for i in range(POINTS)]
    td_c = float(np.interp(p_c, p, td))

    centre_delays = [float(np.interp(p_c, p, D[0][k])) * 1e-12 for k in TAPS]
    taps = sampler_taps(centre_delays, td_c * 1e-12)
    _, seconds = deck.run(c, "delay", delay_deck(c, centre_delays[taps - 1], taps, centre_state))
    cpu += seconds
    note(f"delay run: {seconds:.0f} s CPU")
    centre_delay = read_delay(measure.read_wrdata(os.path.join(c.dir, "delay.txt")), c.vdd)
    note(f"samplers: {taps} taps, {centre_delay * 1e12:.0f} ps from ext_clk to int_clk at the centre")
    text = sampler_deck(c, centre_delay, td_c * 1e-12, taps, centre_state)
    _, seconds = deck.run(c, "samplers", text)
    cpu += seconds
    note(f"sampler run: {seconds:.0f} s CPU")
    z, lag, W = read_samplers(measure.read_wrdata(os.path.join(c.dir, "samplers.txt")), c.vdd)
    if not z < lag < W:
        raise MeasureError(f"samplers: early switches at {z * 1e12:.0f} ps, lag at {lag * 1e12:.0f} ps "
                           f"and late at {W * 1e12:.0f} ps, not in that order")

    table = {"corner": c.name, "p": p, "vd": vds, "D": D, "W": W * 1e12, "z": z * 1e12,
             "p_c": p_c, "lag": lag * 1e12}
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
    figure("sampler_lag_ps", lag * 1e12)
    coarse.report(coarse.LineTable.from_dict(table, where="line table"))
    figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"line: {error}")
