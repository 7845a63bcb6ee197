"""The started-in-lock transistor loop that spe, jitter, supply and power share."""

import math
import os
import resource
import subprocess
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import measure                               # noqa: E402
from measure import MeasureError, figure, note  # noqa: E402

# First control point of the pre-run, V of vd (the second is 0, by centring)
PRE_VD = 0.10
SPAN = (-0.45, 0.45)

# The two control points only pick the codes and a first guess at the lock. The lock itself is
# read with those codes at points LOCK_STEP either side of the guess and then fitted through
# three that lie around it. At ss the guess from vd = 0 and +0.1 V fell 40 mV short of a lock
# at +0.27 V, where the path's slope was 0.65 ps/mV against 0.86 between the two points.
LOCK_STEP = 0.04
GUESS_SPAN = (-0.6, 0.6)
READ_LIMIT = 0.55
LOCK_READINGS = 6

# Pump and loop capacitor as the conventions give them, for the loop's per-cycle gain beta
ICP = 40e-6
CLOOP = 2e-12

# Supply steps of the pre-run, V
SUPPLY_STEP = 0.018

SETTLE_TOL = 1e-12
SETTLE_WINDOWS = 3

SETTLE_LEAST_WINDOW = 8

# The solver scatters the edges from cycle to cycle (2 to 3 ps rms in the fallback pull-in at
# the default tolerances, 0.01 ps in the jitter bench at T/200). A window is made long enough
# that this scatter moves the difference of two window means by at most SETTLE_TOL / 1.5 (one
# standard deviation), or 16-cycle windows at ff would pass or fail by chance.
SCATTER_SHARE = 1 / 1.5
SCATTER_CYCLES = 64

# Short windows hold only once the pump's common mode has settled, since it is the loop's
# slowest state (54 cycles at tt) and moves the edge with it, by 0.05 to 0.5 ps/mV in the
# jitter and spe runs. The test asks that what is left of its travel be under 2 mV.
CM_TOL = 2e-3
CHECK_CYCLES = 16
MAX_CYCLES = 400

# Tap sampled for the mux and output buffer's delay in the pre-run
PRE_SEL = 7

# Cycles of switching before the pre-run's first reading
WARM_CYCLES = 8

# Looser solver tolerances for benches read to a few picoseconds against a limit of tens. On
# the closed loop at tt they cut the timepoints by 30 % and moved int_clk's edges by at most
# 1.5 ps (doc/notes/sim-budget.md). The charge tolerance stays at its default, because a
# larger one damps the pump's common-mode loop and moves the settled edge.
OFFSET_OPTIONS = deck.OPTIONS + ".options reltol=2e-3 abstol=1e-11 vntol=1e-5\n"

# KLU in place of the default sparse solver: the same timepoints and iterations on the closed
# core at tt, in 0.6 of the transient's CPU time. Not for .noise, which KLU breaks.
KLU_OPTIONS = OFFSET_OPTIONS + ".options klu\n"

# KLU at the default tolerances, for runs read over hundreds of cycles: in the fallback pull-in
# at ff, reltol = 2e-3 left 7.8 ps rms of numerical edge scatter a cycle, so 32-cycle means
# could not agree to 1 ps, and now and then a kick of 500-650 ps that the detector alone,
# replayed with the same inputs, did not make; the default gave 2.7 ps, no kick, and fewer
# Newton iterations a timepoint (doc/notes/pullin-ff-solver-noise.md)
KLU_DEFAULT_OPTIONS = deck.OPTIONS + ".options klu\n"

# The detector's inputs after its first inverter pair
DETECTOR_INPUTS = ["xcore.xpd.refi", "xcore.xpd.fbi"]


def driver(vdd, period, delay):
    """ext_clk from a clean source through two kit inverters on the bench's own supply (vdrv)."""
    inverter = ("xdrv{s}p {o} {i} vdrv vdrv sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
                "ad={ap:.4g} as={ap:.4g} pd={pp:.4g} ps={pp:.4g}\n"
                "xdrv{s}n {o} {i} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
                "ad={an:.4g} as={an:.4g} pd={pn:.4g} ps={pn:.4g}\n")
    text = f"vdrv vdrv 0 {vdd:.4f}\n" + deck.clock("ext_src", vdd, period, delay)
    for stage, (i, o, wn, wp) in enumerate([("ext_src", "ext_mid", 1, 2), ("ext_mid", "ext_clk", 4, 8)]):
        text += inverter.format(s=stage, i=i, o=o, wn=wn, wp=wp, an=0.29 * wn, ap=0.29 * wp,
                                pn=2 * (wn + 0.29), pp=2 * (wp + 0.29))
    return text


def held(taps, inv, pd_en=None, vdd=1.8):
    """The logic's outputs as level sources: tap count, inversion, centre 0, clr 0, and pd_en
    (a PWL text, or 0 when None)."""
    sel = taps - 1
    if not 0 <= sel <= 15:
        raise ValueError(f"tap count {taps} is outside 1..16")
    text = "".join(deck.level(f"sel{i}", vdd, (sel >> i) & 1) for i in range(4))
    text += deck.level("inv", vdd, inv) + deck.level("centre", vdd, 0) + deck.level("clr", vdd, 0)
    text += f"vpd_en pd_en 0 {pd_en}\n" if pd_en else deck.level("pd_en", vdd, 0)
    return text


def preset_ic(vd, cm):
    return f".ic v(xcore.vcp_p)={cm + vd / 2:.5f} v(xcore.vcp_n)={cm - vd / 2:.5f}\n"


def input_skew(w, vdd, period, start, stop):
    """The delay of the detector's input stages on the int_clk side minus that on the ext_clk
    side (port's vdd/2 crossing to xcore.xpd.fbi and xcore.xpd.refi), mean over the rising
    edges from `start` to `stop` that have a half period of waveform after them, s. The loop aligns the detector's flops, so the ports settle
    this much apart, int_clk early for a positive skew."""
    half, hyst = vdd / 2, 0.2 * vdd
    t = w.time
    delays = []
    for port, inner in (("ext_clk", "xcore.xpd.refi"), ("int_clk", "xcore.xpd.fbi")):
        outer = measure.edges(t, w[port], half, "rise", hyst)
        outer = outer[(outer > start) & (outer < min(stop, t[-1] - period / 2))]
        if outer.size == 0:
            raise MeasureError(f"no {port} rising edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        inside = measure.edges(t, w[inner], half, "rise", hyst)
        delays.append(measure.phase_error(outer, inside[inside > start], period=period).mean())
    return float(delays[1] - delays[0])


# ---------------------------------------------------------------------------------------------
# Pre-run: the open loop at two control points in one transient

class Table(NamedTuple):
    """Delays at one open-loop control point, s: ext_clk's rising edge to each tap's rising
    crossing (rise) and its falling edge to each tap's falling crossing (fall), and the mux
    and output buffer from the selected tap's rising crossing to int_clk's."""
    vd: float
    rise: np.ndarray
    fall: np.ndarray
    out: float
    half: float     # ext_clk's falling edge after its rising edge at the port


def tap_delays(w, vdd, start, sel=PRE_SEL, taps=16):
    """Read one control point of a pre-run waveform: the crossings of taps 1 to `taps` that
    follow the first ext_clk rising edge after `start`, and its next falling edge, each tap
    chained to the one before (a tap may lag ext_clk by more than a period), and int_clk's
    edge after tap sel + 1's. Returns (rise, fall, out, half)."""
    t = w.time
    hyst = 0.2 * vdd
    rise = measure.edges(t, w["ext_clk"], vdd / 2, "rise", hyst)
    fall = measure.edges(t, w["ext_clk"], vdd / 2, "fall", hyst)
    rise = rise[rise >= start]
    if rise.size == 0:
        raise MeasureError(f"pre-run: no ext_clk rising edge after {start * 1e9:.3f} ns")
    t_rise = rise[0]
    after = fall[fall > t_rise]
    if after.size == 0:
        raise MeasureError(f"pre-run: no ext_clk falling edge after {t_rise * 1e9:.3f} ns")
    t_fall = after[0]

    def chain(first, kind):
        times = []
        last = first
        for k in range(1, taps + 1):
            diff = w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"]
            cross = measure.edges(t, diff, 0.0, kind, 0.1)
            cross = cross[cross > last]
            if cross.size == 0:
                raise MeasureError(f"pre-run: tap {k} has no {kind} crossing after "
                                   f"{last * 1e9:.3f} ns: the line does not pass the clock")
            times.append(cross[0])
            last = cross[0]
        return np.array(times)

    taps_rise = chain(t_rise, "rise")
    taps_fall = chain(t_fall, "fall")
    out = measure.edges(t, w["int_clk"], vdd / 2, "rise", hyst)
    out = out[out > taps_rise[sel]]
    if out.size == 0:
        raise MeasureError("pre-run: no int_clk edge after the selected tap's")
    return taps_rise - t_rise, taps_fall - t_fall, out[0] - taps_rise[sel], t_fall - t_rise


def pre_run_times(period, inverted=False):
    """Start and end of the pre-run's readings: at PRE_VD, then (after a 4 ns centring pulse)
    at vd = 0, with `inverted` once more at vd = 0 with the input inverted, then at vdd + and
    - SUPPLY_STEP, each after a 1 ns ramp. Returns a list of (start, end).

    The delays drift by 10 to 40 ps over the first cycles of switching (tt, 13 taps), so the
    first reading waits WARM_CYCLES and each later one two cycles. Every tap's edge comes
    within 6 ns of ext_clk's at vd = 0 and above, and centring from PRE_VD takes under 3 ns.
    """
    reading = 1.5 * period + 6e-9
    first = (WARM_CYCLES * period, WARM_CYCLES * period + reading)
    second = (first[1] + 4e-9 + 2 * period, first[1] + 4e-9 + 2 * period + reading)
    flipped = [(second[1] + 2 * period, second[1] + 2 * period + reading)] if inverted else []
    last = (flipped or [second])[0]
    high = (last[1] + 2 * period, last[1] + 2 * period + reading)
    low = (high[1] + 2 * period, high[1] + 2 * period + reading)
    return [first, second] + flipped + [high, low]


class Plan(NamedTuple):
    """Where a pre-run reads and what drives it."""
    readings: list      # (start, end) of each Table of `choose`, then of the supply steps
    flipped: tuple      # (start, end) of the reading with the input inverted, or None
    stop: float
    probes: list
    levels: dict        # vdd and the logic's outputs: name -> [(time, V), ...]


def pre_run_plan(c, period, supply_steps=False, skew=False, inverted=False):
    """The pre-run's readings and sources (see `pre_run`)."""
    if inverted and supply_steps:
        raise ValueError("the inverted reading and the supply steps do not share a pre-run")
    times = pre_run_times(period, inverted)
    flipped_time = times.pop(2) if inverted else None
    readings = times[:4 if supply_steps else 2]
    t_stop = max(readings[-1][1], flipped_time[1] if inverted else 0.0)
    probes = (["ext_clk", "int_clk", "xcore.vcm", "xcore.vcp_p", "xcore.vcp_n"]
              + [f"xcore.t{k}_{s}" for k in range(1, 17) for s in "pn"]
              + (DETECTOR_INPUTS if skew else []))
    vdd, sel = c.vdd, PRE_SEL
    levels = {"vdd": [(0.0, vdd)]}
    if supply_steps:
        up, down = readings[1][1], readings[2][1]
        levels["vdd"] += [(up, vdd), (up + 1e-9, vdd + SUPPLY_STEP),
                          (down, vdd + SUPPLY_STEP), (down + 1e-9, vdd - SUPPLY_STEP)]
    for i in range(4):
        levels[f"sel{i}"] = [(0.0, vdd * ((sel >> i) & 1))]
    levels["inv"] = [(0.0, 0.0)]
    if inverted:
        flip = readings[1][1]
        levels["inv"] += [(flip, 0.0), (flip + 50e-12, vdd),
                          (flipped_time[1], vdd), (flipped_time[1] + 50e-12, 0.0)]
    centre_on, centre_off = readings[0][1], readings[0][1] + 4e-9
    levels["centre"] = [(0.0, 0.0), (centre_on, 0.0), (centre_on + 50e-12, vdd),
                        (centre_off, vdd), (centre_off + 50e-12, 0.0)]
    levels["clr"] = [(0.0, 0.0)]
    levels["pd_en"] = [(0.0, 0.0)]
    return Plan(readings, flipped_time, t_stop, probes, levels)


def sources(levels, names, changing=()):
    """Sources for `names` of a Plan's levels: a constant as a DC level, unless the name is in
    `changing`, which keeps a PWL that `alter` can rewrite."""
    text = ""
    for name in names:
        points = levels[name]
        label = source_name(name)
        if len(points) == 1 and name not in changing:
            text += f"{label} {name} 0 {points[0][1]:.4f}\n"
        else:
            text += f"{label} {name} 0 pwl({pwl_points(points)})\n"
    return text


def source_name(node):
    return node if node == "vdd" else f"v{node}"


def pwl_points(points, unit=".4f"):
    if len(points) == 1:
        points = points + [(points[0][0] + 1.0, points[0][1])]
    return " ".join(f"{t:.6g} {v:{unit}}" if v else f"{t:.6g} 0" for t, v in points)


LOGIC_LEVELS = ["sel0", "sel1", "sel2", "sel3", "inv", "centre", "clr", "pd_en"]


def pre_run(c, period, tag="pre", supply_steps=False, rule="sequencer", options=deck.OPTIONS,
            steps=50, skew=False, inverted=False):
    """Open loop with the pump held: the delays at vd = PRE_VD (preset by .ic) and, after a
    centring pulse, at vd = 0, each read at the vd measured then; with supply_steps, also at
    vd = 0 and vdd + and - SUPPLY_STEP. These pick the codes. The lock point is then read with
    those codes around its first guess (`PreRun.read_preset`). With skew, the lock point is taken
    where int_clk leads by the detector's input skew measured at vd = 0 (`input_skew`), which
    is where the closed loop settles, instead of on ext_clk's edge. With inverted, one more
    reading at vd = 0 with the input inverted gives the sequencer the inverted path's own delays
    (see `choose`). Returns the Preset."""
    plan = pre_run_plan(c, period, supply_steps, skew, inverted)
    run = PreRun(c, tag, period, plan, options, steps)
    preset = run.read_preset(rule, skew)
    cpu = run.spice.close()
    work = run.spice.work
    return preset._replace(cpu=cpu, timepoints=work.timepoints, iterations=work.iterations)


class Guess(NamedTuple):
    """What the pre-run's plan gives: the codes and a first guess at their lock point."""
    inv: int
    taps: int
    vd: float
    delay: float
    gain: float
    cm: float
    half: float
    supply: float
    offset: float


def read_plan(w, vdd, period, plan, rule="sequencer", skew=False):
    """The codes and the first guess at their lock point from the plan's readings (`choose`
    through its two control points); notes what it read."""
    vd = w["xcore.vcp_p"] - w["xcore.vcp_n"]
    tables = []
    for start, stop in plan.readings:
        inside = (w.time >= start) & (w.time <= stop)
        tables.append(Table(float(vd[inside].mean()), *tap_delays(w, vdd, start)))
    flipped = None
    if plan.flipped:
        inside = (w.time >= plan.flipped[0]) & (w.time <= plan.flipped[1])
        flipped = Table(float(vd[inside].mean()), *tap_delays(w, vdd, plan.flipped[0]))

    # the common mode at vd = 0 and the nominal supply
    centred = (w.time >= plan.readings[1][0]) & (w.time <= plan.readings[1][1])
    vcm = float(w["xcore.vcm"][centred].mean())
    offset = -input_skew(w, vdd, period, *plan.readings[1]) if skew else 0.0
    inv, taps, vd_guess, delay, gain = choose(tables[:2], period, span=GUESS_SPAN, rule=rule,
                                              target=offset, flipped=flipped)
    sensitivity = math.nan
    if len(tables) == 4:
        high, low = tables[2], tables[3]
        path = (lambda tab: tab.fall[taps - 1] + tab.out) if inv else (lambda tab: tab.rise[taps - 1] + tab.out)
        sensitivity = (path(high) - path(low)) / (2 * SUPPLY_STEP * 1e3)
    note(f"pre-run: vd {tables[0].vd * 1e3:+.1f} and {tables[1].vd * 1e3:+.1f} mV read; "
         f"inv {inv}, {taps} taps, first guess vd {vd_guess * 1e3:+.1f} mV, "
         f"{gain * 1e12 * 1e-3:.2f} ps/mV between the two, vcm {vcm:.4f} V, "
         f"preset edge error {offset * 1e12:+.1f} ps")
    return Guess(inv, taps, vd_guess, delay, gain, vcm, tables[1].half, sensitivity, offset)


def _points(vds, errors, delays=None):
    """Control points sorted by vd, checked: finite, as many errors as points, distinct."""
    vds = np.asarray(vds, dtype=float)
    errors = np.asarray(errors, dtype=float)
    delays = errors if delays is None else np.asarray(delays, dtype=float)
    if vds.ndim != 1 or vds.shape != errors.shape or vds.shape != delays.shape:
        raise MeasureError(f"{vds.size} control points against {errors.size} edge errors "
                           f"and {delays.size} delays")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(errors)) and np.all(np.isfinite(delays))):
        raise MeasureError("a control point, edge error or delay is not a number")
    order = np.argsort(vds)
    vds, errors, delays = vds[order], errors[order], delays[order]
    if vds.size > 1 and np.min(np.diff(vds)) < 1e-3:
        raise MeasureError(f"two control points within 1 mV (vd {list(np.round(vds * 1e3, 1))} mV)")
    return vds, errors, delays


def _crossing(vds, errors):
    """Index i of the first pair of points with the edge error falling through zero from
    vds[i] to vds[i + 1], or None; MeasureError where it only rises through zero."""
    for i in range(vds.size - 1):
        if errors[i] > 0 >= errors[i + 1]:
            return i
    if any(errors[i] <= 0 < errors[i + 1] for i in range(vds.size - 1)):
        raise MeasureError("the edge error rises through zero as vd rises: the codes' path does "
                           "not shorten with vd there")
    return None


def _third(vds, i, step):
    """Index of the point next to the pair (i, i + 1) nearer to it, if within 2 step."""
    near = []
    if i > 0 and vds[i] - vds[i - 1] <= 2 * step:
        near.append((vds[i] - vds[i - 1], i - 1))
    if i + 2 < vds.size and vds[i + 2] - vds[i + 1] <= 2 * step:
        near.append((vds[i + 2] - vds[i + 1], i + 2))
    return min(near)[1] if near else None


def next_reading(vds, errors, step=LOCK_STEP, limit=None):
    """The control point to read next for the lock fit, or None once three points lie around
    the lock: a pair at most 1.5 step apart with the edge error falling through zero between
    them, and a third within 2 step of the pair. The error falls as vd rises (more vd, less
    delay). A pair further apart is split at its straight-line zero. Without a pair, the next
    point lies half a step past the zero that the two nearest points point to, so that it
    brackets; a point past `limit` (V, default READ_LIMIT) is not read."""
    limit = READ_LIMIT if limit is None else limit
    vds, errors, _ = _points(vds, errors)
    if vds.size == 0:
        raise MeasureError("the lock fit needs a first control point")
    i = _crossing(vds, errors)
    if i is not None:
        lo, hi = vds[i], vds[i + 1]
        zero = lo + (hi - lo) * errors[i] / (errors[i] - errors[i + 1])
        if hi - lo > 1.5 * step:
            return float(np.clip(zero, lo + step / 4, hi - step / 4))
        if _third(vds, i, step) is not None:
            return None
        after = lo - step if zero - lo < hi - zero else hi + step
    else:
        late = errors[0] > 0
        ends = vds[-2:] if late else vds[:2]
        edge = vds[-1] if late else vds[0]
        slope = np.nan
        if ends.size == 2:
            pair = errors[-2:] if late else errors[:2]
            slope = (pair[1] - pair[0]) / (ends[1] - ends[0])
        if slope < 0:
            zero = edge - errors[-1 if late else 0] / slope
            after = max(zero + step / 2, edge + step / 4) if late else min(zero - step / 2, edge - step / 4)
        else:
            after = edge + step if late else edge - step
    if abs(after) > limit:
        raise MeasureError(f"the lock fit would read vd {after * 1e3:+.0f} mV, past +-{limit * 1e3:.0f} mV "
                           f"(points at {list(np.round(vds * 1e3, 1))} mV)")
    return float(after)


def lock_fit(vds, errors, delays, step=LOCK_STEP):
    """The lock point from edge errors read around it: the root of the quadratic through the
    pair of points either side of the zero and the third next to them (`next_reading`), and
    that quadratic's slope there. Returns (vd, gain, delay): V, s/V and the delays' own
    quadratic at the root, s. MeasureError unless the points bracket the lock: the fit never
    extrapolates."""
    vds, errors, delays = _points(vds, errors, delays)
    i = _crossing(vds, errors)
    if i is None:
        raise MeasureError(f"no two control points bracket the lock (edge errors "
                           f"{list(np.round(errors * 1e12, 1))} ps at {list(np.round(vds * 1e3, 1))} mV)")
    third = _third(vds, i, step)
    if vds[i + 1] - vds[i] > 1.5 * step or third is None:
        raise MeasureError(f"fewer than three control points around the lock between "
                           f"{vds[i] * 1e3:+.1f} and {vds[i + 1] * 1e3:+.1f} mV")
    used = sorted((i, i + 1, third))
    error = np.polyfit(vds[used], errors[used], 2)
    roots = np.roots(error)
    roots = np.real(roots[np.abs(np.imag(roots)) < 1e-9])
    inside = [r for r in roots if vds[i] - 1e-9 <= r <= vds[i + 1] + 1e-9
              and np.polyval(np.polyder(error), r) < 0]
    if not inside:
        raise MeasureError(f"the quadratic through {list(np.round(vds[used] * 1e3, 1))} mV has no "
                           f"falling zero between {vds[i] * 1e3:+.1f} and {vds[i + 1] * 1e3:+.1f} mV")
    vd = float(inside[0])
    gain = float(np.polyval(np.polyder(error), vd))
    delay = float(np.polyval(np.polyfit(vds[used], delays[used], 2), vd))
    return vd, gain, delay


LAG_THRESHOLD = 140e-12   # the lag sampler's threshold delta, s (window rows: 120-160 ps)


def choose(tables, period, span=SPAN, rule="sequencer", target=0.0, flipped=None):
    """The inversion, tap count and vd that put int_clk's rising edge on ext_clk's (or
    `target` after it, s).

    For each inversion and tap count, the edge error against the nearest ext_clk rising edge
    is fitted in vd through the control points (a line through two, a quadratic through
    three). With the plan's two points the vd it returns is only a first guess, which
    `PreRun.read_preset` replaces with the codes' lock read around itself. rule "sequencer" takes the codes that the logic's coarse lock reaches from vd = 0:
    inverted when int_clk's edge at 4 taps lies within half a period after ext_clk's, then
    the fewest taps from 4 whose edge is at or after ext_clk's, one tap fewer where that edge
    lies past lag's threshold (the search's step back, never below 4 taps). rule "centre" takes, of every
    inversion and tap count, the lock point nearest the span's centre; rule "fallback" takes
    16 taps without inversion (fallback mode). `target` moves only the lock point's vd, not
    the codes.

    Without `flipped`, the inverted path is taken as ext_clk's falling edge through the
    falling crossings of the taps. With the input inverted, that edge actually runs through
    the line as a rising crossing, and under mismatch a tap's rising and falling crossings
    can differ by 100 ps at 4 taps. `flipped` is a Table read with the input inverted (its
    `rise` holds ext_clk's rising edge to the tap crossings that its falling edge starts, so
    half a period plus the inverted path): the inverted path then takes the rising path's
    shape in vd, moved to pass through that reading. Returns (inv, taps, vd, delay, gain); MeasureError where the codes have no lock
    point inside the span.
    """
    vds = np.array([tab.vd for tab in tables])
    if len(vds) < 2 or np.min(np.abs(np.diff(np.sort(vds)))) < 1e-3:
        raise MeasureError(f"the pre-run needs two or more distinct control points (got {list(vds)})")
    if rule not in ("sequencer", "centre", "fallback"):
        raise ValueError(f"rule must be 'sequencer', 'centre' or 'fallback', not {rule!r}")
    degree = min(2, len(vds) - 1)

    def fits(inv, taps, shift=0.0):
        if inv and flipped is not None:
            rising = np.array([tab.rise[taps - 1] + tab.out for tab in tables])
            through = flipped.rise[taps - 1] + flipped.out
            lead = rising + through - np.polyval(np.polyfit(vds, rising, degree), flipped.vd)
            delay = lead - np.array([tab.half for tab in tables])
        elif inv:
            delay = np.array([tab.fall[taps - 1] + tab.out for tab in tables])
            lead = delay + np.array([tab.half for tab in tables])
        else:
            delay = np.array([tab.rise[taps - 1] + tab.out for tab in tables])
            lead = delay
        # the edge error against the ext_clk rising edge nearest the centre's edge
        at_centre = np.polyval(np.polyfit(vds, lead, degree), 0.0)
        turns = np.round(at_centre / period)
        return np.polyfit(vds, lead - turns * period - shift, degree), np.polyfit(vds, delay, degree)

    def lock_point(inv, taps):
        error, delay = fits(inv, taps, target)
        roots = np.roots(error) if degree > 1 else np.array([-error[1] / error[0]])
        roots = np.real(roots[np.abs(np.imag(roots)) < 1e-12])
        found = []
        for vd in roots[(roots >= span[0]) & (roots <= span[1])]:
            gain = float(np.polyval(np.polyder(error), vd))
            if gain < 0:
                found.append((inv, taps, float(vd), float(np.polyval(delay, vd)), gain))
        return min(found, key=lambda x: abs(x[2])) if found else None

    if rule == "centre":
        points = [lock_point(inv, taps) for inv in (0, 1) for taps in range(1, 17)]
        points = [x for x in points if x is not None]
        if not points:
            raise MeasureError(f"no tap count and inversion puts int_clk on ext_clk inside the span "
                               f"at {1e-6 / period:.0f} MHz")
        return min(points, key=lambda x: abs(x[2]))

    if rule == "fallback":
        point = lock_point(0, 16)
        if point is None:
            raise MeasureError(f"16 taps without inversion have no lock point inside the span "
                               f"at {1e-6 / period:.0f} MHz")
        return point

    # the sequencer: INVERT at 4 taps, then SEARCH upwards
    start = np.polyval(fits(0, 4)[0], 0.0) % period
    inv = int(start < period / 2)
    for taps in range(4, 17):
        late = np.polyval(fits(inv, taps)[0], 0.0)
        if late >= 0:
            # the search's step back: lag reads 1 past its threshold, never below 4 taps
            if late > LAG_THRESHOLD and taps > 4:
                taps -= 1
            point = lock_point(inv, taps)
            if point is None:
                raise MeasureError(f"the sequencer's codes (inv {inv}, {taps} taps) have no lock "
                                   f"point inside the span at {1e-6 / period:.0f} MHz")
            return point
    raise MeasureError(f"no tap count up to 16 reaches ext_clk's edge at {1e-6 / period:.0f} MHz "
                       f"(inv {inv})")


class Preset(NamedTuple):
    inv: int
    taps: int
    vd: float
    cm: float
    delay: float     # ext_clk edge (rising, or falling when inverted) to int_clk's rising edge
    gain: float      # d(delay)/d(vd), s/V (negative: more vd, less delay)
    latency: int     # m = ceil(delay / T)
    beta: float      # per-cycle correction 2 Icp |gain| / C
    cpu: float
    supply: float = math.nan   # the path's delay per mV of vdd at vd = 0, s/mV (supply_steps)
    offset: float = 0.0        # edge error aimed at by the preset, s (skew)
    timepoints: int = 0        # the pre-run's, where it ran in an ngspice of its own
    iterations: int = 0


def edge_scatter(errors):
    """The edges' rms scatter about their drift, s: the median absolute deviation of an error
    series from a quadratic fitted to it, as a Gaussian's rms, which a few kicks hardly move.

    Differences from cycle to cycle would miss the solver's slower wander: in the fallback
    pull-in at tt the second differences read 0.95 ps rms where the edges scattered by 2.1 ps
    and 8-cycle means by 1.4 ps."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 8 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"the edge scatter needs 8 or more finite edge errors (got {errors.size})")
    cycles = np.arange(errors.size)
    left = errors - np.polyval(np.polyfit(cycles, errors, 2), cycles)
    return float(1.4826 * np.median(np.abs(left - np.median(left))))


def settle_window(beta, errors=None):
    """Cycles in one settling window: three of them fill the 5/beta cycles that the loop needs
    to take out its starting error, so the test can pass as soon as the loop may have settled.
    With `errors`, also long enough for their scatter (`edge_scatter`, SCATTER_SHARE), read
    over their last SCATTER_CYCLES, or three windows of the first length if more."""
    if not beta > 0:
        raise MeasureError(f"the loop's per-cycle gain must be positive (got {beta})")
    window = max(SETTLE_LEAST_WINDOW, math.ceil(5 / (SETTLE_WINDOWS * beta)))
    if errors is None:
        return window
    count = max(SETTLE_WINDOWS * window, SCATTER_CYCLES)
    scatter = edge_scatter(measure.window(errors, min(len(errors), count)))
    return max(window, math.ceil(2 * (scatter / (SCATTER_SHARE * SETTLE_TOL)) ** 2))


def settle_needed(beta, least=0):
    """Cycles after the loop closes before the settling test may pass: 5/beta, and at least
    its three windows and `least`."""
    return max(math.ceil(5 / beta), SETTLE_WINDOWS * settle_window(beta), least)


def cm_settled(cm, window, tol=CM_TOL, count=SETTLE_WINDOWS):
    """Whether the pump's common mode, sampled once a cycle, has settled: the travel still to
    come, read from the steps between its last `count` window means as a geometric series, is
    within tol. A ratio of the last step to the one before of 0.9 or more counts as 0.9 (nine
    times the last step to come); a step of the other sign, a common mode that rings, leaves
    the last step's size to come. Returns (settled, that travel, V)."""
    cm = measure.window(cm, window * count)
    steps = np.diff(cm.reshape(count, window).mean(axis=1))
    last = abs(float(steps[-1]))
    ratio = float(steps[-1] / steps[-2]) if steps[-2] != 0 else math.inf
    travel = last * min(ratio, 0.9) / (1 - min(ratio, 0.9)) if ratio > 0 else last
    return travel <= tol, travel


def settled(errors, window, tol=SETTLE_TOL, count=SETTLE_WINDOWS):
    """Whether the means of the last `count` successive `window`-cycle windows of an error
    series each agree with the one before within tol; returns (settled, the largest of those
    differences).

    Three windows, not two: a pair of windows either side of the loop's overshoot agrees
    while the error is still moving (power at tt: 0.61 ps at 80 cycles, then 5 ps more).
    """
    errors = measure.window(errors, window * count)
    means = errors.reshape(count, window).mean(axis=1)
    diff = float(np.abs(np.diff(means)).max())
    return diff <= tol, diff


# ---------------------------------------------------------------------------------------------
# The main run, driven through ngspice's pipe mode so that it can stop once settled

class Ngspice:
    """One ngspice process in pipe mode: commands in, the log kept, errors stop the bench.

    As in deck.run, a deck whose operating point overflows the kit resistor's expression in
    dynamic gmin stepping is started once more with true gmin stepping, and the commands sent
    so far are sent again."""

    def __init__(self, c, name, text):
        self.c = c
        self.text = text
        self.history = []
        self.retried = False
        self.work = measure.Work(0, 0)
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.marks = 0
        self.open(name)

    def open(self, name):
        self.name = name
        self.path = os.path.join(self.c.dir, name + ".sp")
        with open(self.path, "w") as out:
            out.write(self.text)
        self.log = open(os.path.join(self.c.dir, name + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.path], cwd=self.c.dir, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.send("set num_threads=1\nset wr_singlescale\nset wr_vecnames")

    def command(self, text):
        self.history.append(text)
        return self.send(text)

    def send(self, text):
        self.marks += 1
        mark = f"bench_mark_{self.marks}"
        self.process.stdin.write(text.rstrip("\n") + f"\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.fail(lines, "ngspice ended")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.flush()
        errors = [x for x in lines if x.startswith("Error") or "Timestep too small" in x
                  or "simulation(s) aborted" in x]
        said = "".join(errors)
        why = deck.stepping_retry(said, said)
        if errors and not self.retried and why and deck.OPTIONS in self.text:
            note(f"{self.name}: the operating point {why} in dynamic gmin stepping; the deck runs "
                 "again with true gmin stepping")
            self.stop()
            self.retried = True
            self.text = self.text.replace(deck.OPTIONS, deck.STEPPED_OPTIONS)
            self.open(self.name + "_stepped")
            for earlier in self.history:
                lines = self.send(earlier)
            return lines
        if errors:
            self.fail(lines, errors[0].strip())
        return lines

    def cpu_so_far(self):
        """CPU seconds of the running ngspice process so far (user time, as `close` counts)."""
        with open(f"/proc/{self.process.pid}/stat") as stat:
            fields = stat.read().rsplit(")", 1)[1].split()
        return int(fields[11]) / os.sysconf("SC_CLK_TCK")

    def last(self, expression):
        """The value of a vector expression at the latest timepoint."""
        self.command(f"let bench_value = {expression}\nlet bench_last = length(bench_value) - 1")
        for line in self.command("print bench_value[bench_last]"):
            if line.startswith("bench_value[bench_last]"):
                return float(line.split("=")[1])
        self.fail([], f"no value printed for {expression}")

    def stop(self):
        self.process.kill()
        self.process.wait()
        self.log.close()

    def fail(self, lines, why):
        sys.stdout.write("".join("# " + x for x in lines[-30:]))
        self.stop()
        sys.exit(f"ngspice failed on {self.name}.sp: {why}")

    def close(self):
        """End ngspice; returns its CPU seconds (with a voided first attempt's), and notes its
        timepoints and iterations."""
        work = measure.solver_work("".join(self.command("rusage all")))
        note(f"{self.name}: {work.timepoints} timepoints, {work.iterations} Newton iterations")
        self.work = work
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.before


class Session:
    """A transient in one ngspice process in pipe mode, stopped to be read and altered."""

    def run_to(self, t_stop):
        """Run on until t_stop."""
        if t_stop <= self.now:
            return
        self.spice.command(f"delete all\nstop when time > {t_stop:.6g}\nresume")
        self.now = t_stop

    def alter(self, text):
        self.spice.command(text)

    @staticmethod
    def save_name(vector):
        return vector if vector.startswith(("i(", "@")) else f"v({vector})"

    def waveforms(self):
        path = os.path.join(self.c.dir, self.name + ".txt")
        self.spice.command(f"wrdata {path} " + " ".join(self.save_name(v) for v in self.vectors))
        return measure.read_wrdata(path)


class Locked(Session):
    """A main run started in lock, driven to settled; benches run on from `now` and read `errors`."""

    def __init__(self, c, name, period, preset, save=(), supply=None, extra="", steps=200,
                 options=deck.OPTIONS, max_cycles=MAX_CYCLES, check_cycles=CHECK_CYCLES, least=0):
        self.c, self.name, self.period, self.preset = c, name, period, preset
        self.max_cycles = max_cycles
        self.check_cycles = check_cycles
        self.least = least
        self.margin = period / 4
        self.t_first = period / 2
        self.t_enable = self.t_first + (preset.latency + 2) * period + period / 2
        self.vectors = ["ext_clk", "int_clk", "xcore.vcp_p", "xcore.vcp_n"] + list(save)
        pd_en = (f"pwl(0 0 {self.t_enable:.6g} 0 {self.t_enable + 50e-12:.6g} {c.vdd:.4f})")
        text = (f"{name}: started in lock at {1e-6 / period:.0f} MHz, {c.name}\n"
                + c.includes()
                + (supply or f"vdd vdd 0 {c.vdd:.4f}\n")
                + driver(c.vdd, period, self.t_first)
                + deck.core()
                + held(preset.taps, preset.inv, pd_en, c.vdd)
                + preset_ic(preset.vd, preset.cm)
                + extra
                + options
                + ".save " + " ".join(self.save_name(v) for v in self.vectors) + "\n"
                + ".end\n")
        self.spice = Ngspice(c, name, text)
        self.t_end = self.t_first + (preset.latency + 3 + max_cycles + 200) * period
        self.spice.command(f"stop when time > {self.t_enable:.6g}\n"
                           f"tran 2p {self.t_end:.6g} 0 {period / steps:.6g}")
        self.now = self.t_enable
        self.settle = None
        self.errors = None
        self.cpu = None

    def edge_errors(self, w=None, since=None):
        """int_clk minus ext_clk edge error for each ext_clk rising edge from `since` (default:
        the loop's closing) up to a half period before the run's end; returns (ext edges, errors)."""
        w = w or self.waveforms()
        hyst = 0.2 * self.c.vdd
        ext = measure.edges(w.time, w["ext_clk"], self.c.vdd / 2, "rise", hyst)
        fb = measure.edges(w.time, w["int_clk"], self.c.vdd / 2, "rise", hyst)
        since = self.t_enable if since is None else since
        ext = ext[(ext > since) & (ext < w.time[-1] - self.period / 2)]
        if ext.size == 0:
            raise MeasureError(f"{self.name}: no ext_clk edge to measure after {since * 1e9:.2f} ns")
        return ext, measure.phase_error(ext, fb, period=self.period)

    def run_cycles(self, cycles):
        """Run `cycles` reference cycles and two spare from now; returns the start, the
        waveforms, and the ext_clk edges and edge errors from the start on."""
        start = self.now
        self.run_to(start + (cycles + 2) * self.period)
        w = self.waveforms()
        ext, errors = self.edge_errors(w, since=start)
        return start, w, ext, errors

    def settling_series(self):
        """The edge errors since the loop closed, and the pump's common mode at each of their
        ext_clk edges."""
        w = self.waveforms()
        ext, errors = self.edge_errors(w)
        return errors, np.interp(ext, w.time, (w["xcore.vcp_p"] + w["xcore.vcp_n"]) / 2)

    def run_until_settled(self):
        """Run until the loop has settled, or until max_cycles: windows of `settle_window`
        cycles whose edge means agree (`settled`) with the pump's common mode settled
        (`cm_settled`), tested first after `settle_needed` cycles from the loop's closing and
        then every check_cycles (or one window, if shorter). Prints settle_ps, settle_cm_mv and
        settle_cycles and returns whether it settled. A run whose cycle limit does not hold
        three whole windows is tested, unsettled, on three windows that fit.

        Each check runs `margin` past its last cycle: pd_en rises half a period before
        ext_clk's source edge and the port's edge comes later than that, so at no margin the
        check after n cycles would read n - 1 edges (doc/notes/inlock-first-check.md)."""
        beta = self.preset.beta
        needed = settle_needed(beta, self.least)
        step = min(self.check_cycles, settle_window(beta))
        cycles = min(needed, self.max_cycles)
        self.run_to(self.now + cycles * self.period + self.margin)
        while True:
            errors, cm = self.settling_series()
            if errors.size >= min(needed, self.max_cycles):
                self.window = settle_window(beta, errors)
                window = min(self.window, errors.size // SETTLE_WINDOWS)
                edge_ok, diff = settled(errors, window)
                cm_ok, travel = cm_settled(cm, window)
                ok = edge_ok and cm_ok and window == self.window and errors.size >= needed
                self.settle = measure.Settle(ok, errors.size if ok else None, diff)
                self.errors = errors
                if ok or cycles >= self.max_cycles:
                    break
            elif cycles >= self.max_cycles:
                raise MeasureError(f"{self.name}: {errors.size} edges read after {cycles} cycles")
            more = min(step, self.max_cycles - cycles)
            self.run_to(self.now + more * self.period)
            cycles += more
        figure("settle_ps", diff * 1e12)
        figure("settle_cm_mv", travel * 1e3)
        figure("settle_cycles", errors.size)
        note(f"{self.name}: mean edge error {errors[-window:].mean() * 1e12:+.2f} ps and pump common "
             f"mode {cm[-window:].mean() * 1e3:.1f} mV over the last {window} cycles; windows of "
             f"{window} cycles, 5/beta = {5 / beta:.0f} cycles (beta {beta:.3f}), edge scatter "
             f"{edge_scatter(errors[-SETTLE_WINDOWS * window:]) * 1e12:.2f} ps rms")
        return ok

    def close(self):
        self.cpu = self.spice.close() + self.preset.cpu
        self.timepoints = self.spice.work.timepoints + self.preset.timepoints
        self.iterations = self.spice.work.iterations + self.preset.iterations
        return self.cpu

    def finish(self):
        """End the run: print cpu_minutes, timepoints and newton_iterations (the pre-run's
        included), and exit non-zero where the loop did not settle (the figures printed before
        are then those of an unsettled loop and pass no row)."""
        work_figures(self.close(), self.timepoints, self.iterations)
        if not self.settle.settled:
            sys.exit(f"{self.name}: the loop did not settle to {SETTLE_TOL * 1e12:.0f} ps within "
                     f"{self.max_cycles} cycles (last difference {self.settle.diff * 1e12:.2f} ps)")


def work_figures(cpu, timepoints, iterations):
    """The run's cost: CPU minutes, and the solver's timepoints and Newton iterations."""
    figure("cpu_minutes", cpu / 60)
    figure("timepoints", timepoints)
    figure("newton_iterations", iterations)


# Edges after pd_en rises before the detector pumps, and after it falls before it stops
ARMING_CYCLES = 2


class Zero(NamedTuple):
    vd: float        # vd that puts the open-loop edge on the zero, V
    zero: float      # edge error at which the pump's charge nets to zero, s
    slope: float     # vd step a cycle per second of edge error, V/s
    before: float    # mean open-loop edge error before the detector armed, s
    vd_open: float
    cycles: int
    first: float
    last: float


def loop_zero(time, vd, ext, errors, t_close, t_open, period, gain):
    """Where a loop closed from t_close to t_open (each half a period from an ext_clk edge)
    nets its pump charge to zero, from its edge errors (at the ext_clk edges `ext`) and vd.
    The detector pumps from the third edge after pd_en rises, once it has armed, so the first
    ARMING_CYCLES edges are left out.

    Each closed cycle's vd step, read half a period either side of its edge, is slope * (error
    - zero). The slope is fitted where the errors spread over 2 ps, within half and four times
    2 Icp / C (the spe samples fitted up to 2.8 times), since the pump's gain moves with
    corner and mismatch; otherwise it takes that nominal value. The open-loop edges, the one before t_close and those before the detector arms,
    whose mean evens out the line's settling after the codes change, and `gain` (s/V) then
    give the vd of the zero."""
    ext, errors = np.asarray(ext, float), np.asarray(errors, float)
    open_loop = (ext > t_close - period) & (ext < t_close + ARMING_CYCLES * period)
    closed = (ext > t_close + ARMING_CYCLES * period) & (ext < t_open)
    if not open_loop.any():
        raise MeasureError(f"no ext_clk edge while the loop was open, around its closing at {t_close * 1e9:.3f} ns")
    if closed.sum() < 3:
        raise MeasureError(f"{int(closed.sum())} closed cycles between {t_close * 1e9:.3f} and "
                           f"{t_open * 1e9:.3f} ns: the loop's zero needs 3 or more")
    if ext[closed][-1] + period / 2 > time[-1]:
        raise MeasureError("the waveform ends before the last closed cycle's vd step")
    before = float(errors[open_loop].mean())
    vd_open = float(np.interp(t_close, time, vd))
    late, edges = errors[closed], ext[closed]
    steps = np.interp(edges + period / 2, time, vd) - np.interp(edges - period / 2, time, vd)
    nominal = 2 * ICP / CLOOP
    slope = nominal
    if np.ptp(late) > 2e-12:
        fitted = float(np.polyfit(late, steps, 1)[0])
        if 0.5 * nominal < fitted < 4 * nominal:
            slope = fitted
    zero = float(np.mean(late - steps / slope))
    return Zero(vd_open + (zero - before) / gain, zero, slope, before, vd_open, int(closed.sum()),
                float(late[0]), float(late[-1]))


# Charge moved into the loop capacitors at most a pulse, C (1 pF moves vd by 1 V)
PRESET_CHARGE = 1e-12
PRESET_PULSE = 1e-9
PRESET_TOL = 0.1e-3
PRESET_PULSES = 4
TRIM_CYCLES = 10


class PreRun(Session):
    """The pre-run in a process of its own (`pre_run`) or ahead of the main run (`Warm`): the
    plan's open-loop readings, then the chosen codes read around their lock (`read_preset`).

    The logic's outputs that change are PWL sources rewritten with `alter`, and a bench current
    source across the loop capacitors moves vd in a few 1 ns pulses (`preset_vd`). The source
    is open at zero current, so outside its pulses it leaves the loop capacitors as alone as the
    .ic preset does."""

    def __init__(self, c, name, period, plan, options=deck.OPTIONS, steps=50, save=(), cycles=0,
                 title=None):
        self.c, self.name, self.period, self.plan = c, name, period, plan
        self.t_first = period / 2
        self.levels = {node: list(points) for node, points in plan.levels.items()}
        self.vectors = ["ext_clk", "int_clk", "xcore.vcp_p", "xcore.vcp_n"] + list(save)
        saved = list(dict.fromkeys(self.vectors + plan.probes))
        changing = ["sel0", "sel1", "sel2", "sel3", "inv", "pd_en"]
        self.charge_points = [(0.0, 0.0)]
        text = ((title or f"started-in-lock pre-run at {1e-6 / period:.0f} MHz, {c.name}") + "\n"
                + c.includes()
                + sources(self.levels, ["vdd"])
                + driver(c.vdd, period, self.t_first)
                + deck.core()
                + sources(self.levels, LOGIC_LEVELS, changing)
                + preset_ic(PRE_VD, 4 * c.vdd / 9)
                + f"ipreset xcore.vcp_n xcore.vcp_p pwl({pwl_points(self.charge_points)})\n"
                + options
                + ".save " + " ".join(self.save_name(v) for v in saved) + "\n"
                + ".end\n")
        self.spice = Ngspice(c, name, text)
        reading = PRESET_PULSES * (PRESET_PULSE + 540e-12) + 4 * period + 10e-9
        self.t_end = plan.stop + LOCK_READINGS * reading + cycles * period
        self.spice.command(f"stop when time > {plan.stop:.6g}\n"
                           f"tran 2p {self.t_end:.6g} 0 {period / steps:.6g}")
        self.now = plan.stop

    def probes(self, suffix):
        """The pre-run's probes so far."""
        path = os.path.join(self.c.dir, f"{self.name}_{suffix}.txt")
        self.spice.command(f"wrdata {path} " + " ".join(f"v({v})" for v in self.plan.probes))
        return measure.read_wrdata(path)

    def read_preset(self, rule="sequencer", skew=False):
        """The plan's codes and first guess (`read_plan`), then the codes' edge read at
        LOCK_STEP either side of the guess and further points until three bracket the lock
        (`next_reading`), fitted there (`lock_fit`). The codes stay set and the supply at its
        nominal value. Returns the Preset; notes what it read."""
        c, period = self.c, self.period
        guess = read_plan(self.probes("pre"), c.vdd, period, self.plan, rule, skew)

        # the chosen codes at the nominal supply
        at = self.now + 20e-12
        for i in range(4):
            self.set_level(f"sel{i}", c.vdd * (((guess.taps - 1) >> i) & 1), at)
        self.set_level("inv", c.vdd * guess.inv, at)
        self.set_level("vdd", c.vdd, at)

        # the edge error against the same ext_clk edge at every point
        turns = round((guess.delay + guess.inv * guess.half - guess.offset) / period)
        length = 1.5 * period + 1.3 * guess.delay + 1e-9
        vds, errors, delays = [], [], []
        wanted = [guess.vd - LOCK_STEP, guess.vd + LOCK_STEP]
        while True:
            vd = wanted.pop(0) if wanted else next_reading(vds, errors)
            if vd is None:
                break
            if len(vds) == LOCK_READINGS:
                raise MeasureError(f"pre-run: {LOCK_READINGS} control points read and still no "
                                   f"three around the lock (vd {list(np.round(np.array(vds) * 1e3, 1))} mV)")
            table = self.lock_reading(vd, guess.taps, length)
            lead = table.rise[-1] + table.out
            vds.append(table.vd)
            errors.append(lead - turns * period - guess.offset)
            delays.append(lead - guess.inv * table.half)
        vd, gain, delay = lock_fit(vds, errors, delays)
        if not SPAN[0] <= vd <= SPAN[1]:
            raise MeasureError(f"pre-run: the lock of inv {guess.inv}, {guess.taps} taps lies at vd "
                               f"{vd * 1e3:+.1f} mV, outside the span")
        beta = 2 * ICP * abs(gain) / CLOOP
        latency = math.ceil(delay / period - 1e-6)
        cpu = self.spice.cpu_so_far()
        note(f"pre-run: the codes read at " + ", ".join(
            f"{v * 1e3:+.1f} mV ({e * 1e12:+.1f} ps)" for v, e in sorted(zip(vds, errors)))
             + f"; lock at vd {vd * 1e3:+.1f} mV ({(vd - guess.vd) * 1e3:+.1f} mV from the guess), "
             f"delay {delay * 1e12:.0f} ps (m = {latency}), gain {gain * 1e12 * 1e-3:.2f} ps/mV, "
             f"beta {beta:.3f}, {cpu / 60:.2f} CPU minutes")
        return Preset(guess.inv, guess.taps, vd, guess.cm, delay, gain, latency, beta, cpu,
                      guess.supply, guess.offset)

    def lock_reading(self, vd, taps, length):
        """The selected path at one control point: vd moved there, two cycles to settle, then
        one Table of taps 1 to `taps` and int_clk's edge after the last."""
        if abs(vd) > READ_LIMIT:
            raise MeasureError(f"pre-run: a control point at vd {vd * 1e3:+.0f} mV is past "
                               f"+-{READ_LIMIT * 1e3:.0f} mV")
        self.preset_vd(vd)
        start = self.now + 2 * self.period
        self.run_to(start + length)
        w = self.probes("lock")
        inside = w.time >= start
        read = w["xcore.vcp_p"][inside] - w["xcore.vcp_n"][inside]
        return Table(float(read.mean()), *tap_delays(w, self.c.vdd, start, sel=taps - 1, taps=taps))

    def next_edge(self, after):
        """The first ext_clk source edge after `after`."""
        return self.t_first + math.ceil((after - self.t_first) / self.period) * self.period

    def set_level(self, node, value, at):
        points = self.levels[node]
        if points[-1][1] != value:
            points += [(at, points[-1][1]), (at + 50e-12, value)]
            self.alter(f"alter @{source_name(node)}[pwl] = [ {pwl_points(points)} ]")

    def preset_vd(self, target):
        """Move vd to `target` with charge pulses, each sized from the response to the last."""
        vd = self.spice.last("v(xcore.vcp_p) - v(xcore.vcp_n)")
        per_volt = CLOOP / 2
        for _ in range(PRESET_PULSES):
            if abs(target - vd) <= PRESET_TOL:
                break
            charge = float(np.clip((target - vd) * per_volt, -PRESET_CHARGE, PRESET_CHARGE))
            current = charge / PRESET_PULSE
            t0 = self.now + 20e-12
            self.charge_points += [(t0, 0.0), (t0 + 20e-12, current),
                                   (t0 + PRESET_PULSE, current), (t0 + PRESET_PULSE + 20e-12, 0.0)]
            self.alter(f"alter @ipreset[pwl] = [ {pwl_points(self.charge_points, '.6g')} ]")
            self.run_to(t0 + PRESET_PULSE + 500e-12)
            moved = self.spice.last("v(xcore.vcp_p) - v(xcore.vcp_n)")
            if abs(moved - vd) > 5e-3:
                per_volt = charge / (moved - vd)
            vd = moved
        note(f"{self.name}: vd preset to {vd * 1e3:+.2f} mV against {target * 1e3:+.2f} mV, "
             f"{self.now * 1e9:.2f} ns")


class Warm(PreRun, Locked):
    """A started-in-lock main run that goes on in its own pre-run's process.

    The pre-run leaves the line switching, so the main run starts warm and has no operating
    point of its own. After the readings vd is moved to the pre-run's lock
    point. The loop then closes for TRIM_CYCLES to find its own zero (`loop_zero`), opens, has
    vd moved there, and closes for good m + 2 cycles later."""

    def __init__(self, c, name, period, save=(), rule="sequencer", skew=False, inverted=False,
                 steps=200, options=deck.OPTIONS, max_cycles=MAX_CYCLES, check_cycles=CHECK_CYCLES,
                 least=0):
        plan = pre_run_plan(c, period, skew=skew, inverted=inverted)
        PreRun.__init__(self, c, name, period, plan, options, steps, save, 40 + max_cycles + 200,
                        f"{name}: pre-run, then started in lock at {1e-6 / period:.0f} MHz, {c.name}")
        self.max_cycles = max_cycles
        self.check_cycles = check_cycles
        self.least = least
        self.margin = period / 4
        preset = self.read_preset(rule, skew)
        self.preset = preset._replace(cpu=0.0)

        # vd to the lock point, pd_en low for m + 2 cycles after the codes were last set
        self.preset_vd(preset.vd)
        edge = self.next_edge(self.now + period / 4)
        t_close = edge + (preset.latency + 2) * period - period / 2

        # the loop's own zero over a few closed cycles
        t_open = t_close + TRIM_CYCLES * period
        self.set_level("pd_en", c.vdd, t_close)
        self.set_level("pd_en", 0.0, t_open)
        self.run_to(t_open + (ARMING_CYCLES + 1) * period)
        target = self.loop_zero(t_close, t_open)

        # vd to that zero, pd_en low for m + 2 cycles, then closed for good
        self.preset_vd(target)
        edge = self.next_edge(self.now + period / 4)
        self.t_enable = edge + (preset.latency + 2) * period - period / 2
        self.set_level("pd_en", c.vdd, self.t_enable)
        self.run_to(self.t_enable)
        self.settle = None
        self.errors = None
        self.cpu = None

    def loop_zero(self, t_close, t_open):
        """The vd of the closed loop's zero (see `loop_zero`); notes what it read."""
        w = self.waveforms()
        ext, errors = self.edge_errors(w, since=t_close - self.period)
        found = loop_zero(w.time, w["xcore.vcp_p"] - w["xcore.vcp_n"], ext, errors, t_close,
                          t_open, self.period, self.preset.gain)
        note(f"{self.name}: open-loop edge error {found.before * 1e12:+.2f} ps (mean of 3) at vd "
             f"{found.vd_open * 1e3:+.2f} mV; closed, {found.cycles} cycles from "
             f"{found.first * 1e12:+.2f} to {found.last * 1e12:+.2f} ps, pump "
             f"{found.slope * 1e-6:.1f} uV/ps of error ({found.slope / (2 * ICP / CLOOP):.2f} of "
             f"nominal); the loop's zero at {found.zero * 1e12:+.2f} ps, vd {found.vd * 1e3:+.2f} mV")
        return found.vd


def pump_figures(w):
    """Print vd and the pump's common mode at the run's end; returns the common mode."""
    vd = w["xcore.vcp_p"] - w["xcore.vcp_n"]
    cm = (w["xcore.vcp_p"] + w["xcore.vcp_n"]) / 2
    figure("vd_mv", vd[-1] * 1e3)
    figure("cm_mv", cm[-1] * 1e3)
    return cm


def start(c, name, f_ref, supply_steps=False, pre_options=deck.OPTIONS, pre_steps=50, skew=False,
          inverted=False, warm=False, **options):
    """Pre-run, then the main run until settled or its cycle limit; the bench reads its figures
    from there and ends with `finish`, which fails the run if the loop did not settle. With
    warm, both run in one ngspice process (`Warm`), at the main run's options and steps."""
    period = 1 / f_ref
    if warm:
        if supply_steps:
            raise ValueError("a warm start has no supply steps in its pre-run")
        run = Warm(c, name, period, skew=skew, inverted=inverted, **options)
    else:
        preset = pre_run(c, period, tag=name + "_pre", supply_steps=supply_steps, options=pre_options,
                         steps=pre_steps, skew=skew, inverted=inverted)
        run = Locked(c, name, period, preset, **options)
    if not run.run_until_settled():
        note(f"{name}: NOT SETTLED within {run.max_cycles} cycles; the figures below are read "
             f"all the same and the bench ends with an error")
    return run
