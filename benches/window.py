#!/usr/bin/env python3
"""window: the window's and the PD's switching points on the core's own samplers."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402

# The sweep. int_clk comes from the output buffer, so its edge can only move against ext_clk's
# through ext_clk's period: int's edge from ext edge n meets ext edge n + m (m whole periods of
# line latency), and t_e = D - (T_n + ... + T_n+m-1). Each period is set to (D - target) / m,
# at one tap count and Vctrl centred. Three stretches with jumps between: around zero (early,
# lag, lead), around W (late, and td_c), both with pd_en low, then around zero again with the
# PD on. The PD's pulses reach the pump, which centre holds only through its switch's
# resistance, so they move vd and the line's delay: the loop closes and holds t_e wherever it
# starts. The PD runs last, on its own stretch, which steps PD_STEP a cycle so that t_e crosses
# the PD's zero before vd can follow.
F_NOMINAL = 400e6
# The pre-run selects a middle tap count, so that int_clk lands near ext_clk as it does in the
# sweep. With 16 taps it landed about 1 ns after ext_clk, and the line's delay at the sweep's
# tap count then came out 25-75 ps longer than the pre-run's (the window's and the PD's edges
# couple into the line's bias when they coincide with its own). With 11 taps t_e still lands
# 30 ps below its targets at tt and within 10 ps of them at ss, so each stretch covers its
# thresholds' bands by 35 ps.
PRE_TAPS = 11
# Around zero, a fine step a cycle across each threshold's band (lead's and lag's 120-160 ps,
# early's the PD's zero +-20 ps) and coarse steps of at most GAP_STEP between them.
ZERO_WINDOWS = ((-195e-12, -85e-12), (-70e-12, 45e-12), (85e-12, 195e-12))
# Early's band steps 5 ps, not 10: its row is +-20 ps, and at 10 ps the midpoint reading hid
# shifts of up to 10 ps (doc/notes/window-after-clamp.md)
ZERO_STEPS = (10e-12, 5e-12, 10e-12)
GAP_STEP = 25e-12
W_SPAN = (1.0, 1.7)           # x td_c (the pre-run's): W is read from 1.25 to 1.5 td_c
PD_SPAN = (-100e-12, 50e-12)
STEP = 10e-12
PD_STEP = 25e-12              # faster than the pump's pull can follow
SETTLE = 3                    # cycles at the first target while the line fills and clr is high
SKIP = 3                      # cycles read after a jump, while the line settles
PRE_CYCLES = 6                # the pre-run's, at 400 MHz; the line has settled from the fifth edge
ARM = 1                       # one more cycle after pd_en rises, while the PD arms
PERIOD_BAND = (2.2e-9, 2.8e-9)  # the sweep's mean period is picked inside this band
EDGE = 50e-12                 # the source's edges, into the two-inverter driver
STEPS = 100                   # longest time step T / 100
LOAD = 5e-15                  # a synchroniser flop's input and its wire, on each sampler output
TAPS = range(1, 17)
MIN_TAPS = 5


class Sweep(dict):
    """Per int_clk edge: t_e (s), the local period (s), and each sampler's bit."""


# ---------------------------------------------------------------------------------------------
# Decks

def source(vdd, rises, periods):
    """ext_clk from a PWL source through the two-inverter driver: a rising edge at each of
    `rises` (at the source), 50 % duty."""
    points = ["0 0"]
    for t, period in zip(rises, periods):
        points += [f"{t:.10g} 0", f"{t + EDGE:.10g} {vdd:.4f}",
                   f"{t + period / 2:.10g} {vdd:.4f}", f"{t + period / 2 + EDGE:.10g} 0"]
    lines = ["vsrc ext_src 0 pwl("]
    for i in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[i:i + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n" + deck.DRIVER + deck.driven("ext_clk", "ext_src")


def core_deck(c, title, taps, rises, periods, pd_en, clr, saved, t_stop, data):
    """dll_core with the logic's nets held, ext_clk from `source`, Vctrl centred (centre = 1)."""
    sel = taps - 1
    levels = [("inv", 0), ("centre", 1)] + ([("pd_en", pd_en)] if pd_en is not None else [])
    levels += [(f"sel{i}", (sel >> i) & 1) for i in range(4)]
    T = float(np.mean(periods))
    return (f"window bench, {title}\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + source(c.vdd, rises, periods)
            + deck.core()
            + "".join(f"cl_{n} {n} 0 {LOAD:.3g}\n" for n in ("early", "late", "lag", "lead", "alive"))
            + f"cl_clk_div clk_div 0 {2 * LOAD:.3g}\n"
            + "".join(deck.level(n, c.vdd, v) for n, v in levels)
            + clr
            + deck.OPTIONS
            + deck.transient(saved, t_stop, T / STEPS, data))


def tap_nodes(k):
    return [f"xcore.t{k}_p", f"xcore.t{k}_n"]


def pre_deck(c):
    """PRE_TAPS taps at 400 MHz, open loop: the delay of every tap count, and td_c."""
    T = 1 / F_NOMINAL
    n = PRE_CYCLES
    rises = [T * (i + 1) for i in range(n)]
    saved = ["ext_clk", "int_clk"] + [x for k in TAPS for x in tap_nodes(k)]
    clr = deck.level("clr", c.vdd, 0)
    return core_deck(c, f"pre-run: {PRE_TAPS} taps at 400 MHz", PRE_TAPS, rises, [T] * n, 0, clr,
                     saved, T * (n + 1), "pre.txt")


def read_pre(path, vdd):
    """(D[k] for k = 1..16, td_c), in s, from the pre-run's last ext_clk edge that reaches
    int_clk and tap 16. The first edges through the line come out some 70 ps early at 16 taps,
    while the line's bias settles from its operating point."""
    w = measure.read_wrdata(path)
    t = w.time
    ext = measure.edges(t, w["ext_clk"], vdd / 2, "rise", hysteresis=0.2 * vdd)
    out = measure.edges(t, w["int_clk"], vdd / 2, "rise", hysteresis=0.2 * vdd)
    tap = {}
    for k in TAPS:
        diff = w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"]
        tap[k] = measure.edges(t, diff, 0.0, "rise", hysteresis=0.1)
    return delays(ext, out, tap, n=min(out.size, tap[16].size) - 1, selected=PRE_TAPS)


def delays(ext, out, tap, n=1, selected=16):
    """The line started from its operating point, so the n-th rising edge of every tap and of
    int_clk belongs to ext_clk's n-th: D[k] = tap k's edge - ext's + (int_clk's - the selected
    tap's), the mux and output buffer's delay being the same from every tap."""
    for name, e in [("ext_clk", ext), ("int_clk", out)] + [(f"tap {k}", tap[k]) for k in TAPS]:
        if len(e) <= n:
            raise measure.MeasureError(f"pre-run: {name} has {len(e)} rising edges, {n + 1} needed")
    after = out[n] - tap[selected][n]
    D = np.array([tap[k][n] - ext[n] + after for k in TAPS])
    if (np.diff(D) <= 0).any() or after <= 0:
        raise measure.MeasureError("pre-run: tap delays do not grow along the line")
    return D, (D[15] - D[0]) / 15


def zero_targets():
    """The stretch around zero: each of ZERO_WINDOWS at its ZERO_STEPS step a cycle, and
    between two windows the fewest equal steps of at most GAP_STEP."""
    parts = []
    for i, ((low, high), step) in enumerate(zip(ZERO_WINDOWS, ZERO_STEPS)):
        if i:
            gap = low - ZERO_WINDOWS[i - 1][1]
            steps = int(np.ceil(gap / GAP_STEP - 1e-9))
            parts.append(ZERO_WINDOWS[i - 1][1] + gap * np.arange(1, steps) / steps)
        parts.append(np.arange(low, high + step / 2, step))
    return np.concatenate(parts)


def targets(td_c):
    """The sweep's t_e, cycle by cycle (SETTLE cycles at the first, then the three stretches),
    and the index where each stretch starts."""
    parts = [zero_targets(),
             np.concatenate([np.full(SKIP, W_SPAN[0] * td_c),
                             np.arange(W_SPAN[0] * td_c, W_SPAN[1] * td_c + STEP / 2, STEP)]),
             np.concatenate([np.full(SKIP + ARM, PD_SPAN[0]),
                             np.arange(PD_SPAN[0], PD_SPAN[1] + PD_STEP / 2, PD_STEP)])]
    starts = np.cumsum([SETTLE] + [len(p) for p in parts[:-1]])
    return np.concatenate([np.full(SETTLE, parts[0][0])] + parts), list(starts)


def plan(D, middle):
    """(taps, m) of the sweep: the most periods of latency, then the mean period nearest
    2.5 ns, that put the sweep's `middle` t_e inside PERIOD_BAND."""
    best = None
    for m in (3, 2, 1):
        for taps in range(MIN_TAPS, 17):
            T = (D[taps - 1] - middle) / m
            if PERIOD_BAND[0] <= T <= PERIOD_BAND[1]:
                score = abs(T - 1 / F_NOMINAL)
                if best is None or score < best[0]:
                    best = (score, taps, m)
        if best:
            break
    if best is None:
        raise measure.MeasureError(f"no tap count puts the sweep's middle inside the period band "
                                   f"(D = {np.round(D * 1e12)} ps)")
    return best[1], best[2]


def schedule(m, delay, target):
    """Rising-edge times and periods of ext_clk: period j = (delay - target[j]) / m, so that
    int's edge from ext edge n lands at the mean of target[n .. n+m-1] after ext edge n + m.
    m spare cycles at the end close the last target."""
    target = np.concatenate([target, np.full(m, target[-1])])
    periods = (delay - target) / m
    rises = np.cumsum(np.concatenate([[periods[0]], periods[:-1]]))
    return list(rises), list(periods)


def sweep_deck(c, taps, m, delay, td_c):
    target, starts = targets(td_c)
    rises, periods = schedule(m, delay, target)
    times = stretches(rises, periods, starts, m)
    v = f"{c.vdd:.4f}"
    t_clr, t_end, t_stop_clr, t_pd = (times[k] for k in ("t_clr", "t_end", "t_stop_clr", "t_pd_on"))
    clr = (f"vclr clr 0 pwl(0 {v} {t_clr:.10g} {v} {t_clr + 50e-12:.10g} 0 "
           f"{t_end:.10g} 0 {t_end + 50e-12:.10g} {v} {t_stop_clr:.10g} {v} {t_stop_clr + 50e-12:.10g} 0)\n"
           f"vpd_en_run pd_en 0 pwl(0 0 {t_pd:.10g} 0 {t_pd + 50e-12:.10g} {v})\n")
    saved = (["ext_clk", "int_clk", "early", "late", "lag", "lead", "alive", "clr",
              "xcore.up", "xcore.dn"] + tap_nodes(1) + tap_nodes(16))
    text = core_deck(c, f"sweep at {taps} taps", taps, rises, periods, None, clr, saved,
                     times["t_stop"], "sweep.txt")
    return text, times, len(target)


def stretches(rises, periods, starts, m):
    """The times that part the sweep: clr's fall; the int edges read around zero, around W and
    with the PD on (from, to); pd_en's rise; the sweep's end; and, with ext_clk stopped (held
    low) after it, clr's second pulse and the run's stop. int's edge from ext edge n comes
    near ext edge n + m."""
    def edge(n, side):
        return rises[n + m] + side * periods[n + m] / 2
    zero, late, pd = starts
    t_end = rises[-1] + periods[-1]
    t_stop_clr = t_end + 3 * periods[-1]
    return dict(t_clr=rises[SETTLE - 2] + periods[SETTLE - 2] / 2,
                zero=(edge(zero, -1), edge(late - 1, +1)),
                late=(edge(late + SKIP, -1), edge(pd - 1, +1)),
                pd=(edge(pd + SKIP + ARM, -1), t_end),
                t_pd_on=rises[pd] - periods[pd] / 2,
                t_end=t_end, t_stop_clr=t_stop_clr, t_stop=t_stop_clr + 3 * periods[-1])


# ---------------------------------------------------------------------------------------------
# Readers

def sample(t, ext, fb, outputs, vdd):
    """For each int_clk edge in fb: t_e against the nearest ext_clk edge, the local period, and
    each output's bit half a period after the edge (the samplers' outputs are static then)."""
    ext = np.asarray(ext, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ext.size < 3 or fb.size < 2:
        raise measure.MeasureError(f"too few clock edges to sweep (ext {ext.size}, int {fb.size})")
    j = np.clip(np.searchsorted(ext, fb), 1, ext.size - 1)
    nearest = np.where(fb - ext[j - 1] < ext[j] - fb, j - 1, j)
    t_e = fb - ext[nearest]
    period = np.diff(ext)[np.clip(nearest, 0, ext.size - 2)]
    keep = fb + period / 2 < t[-1]
    out = Sweep(t_e=t_e[keep], period=period[keep], fb=fb[keep], ext=ext[nearest][keep])
    idx = np.searchsorted(t, fb[keep] + period[keep] / 2)
    for name, v in outputs.items():
        out[name] = (np.asarray(v)[idx] > vdd / 2).astype(int)
    return out


def switching_point(t_e, bits, rising):
    """The t_e at which a sampler's output switches (0 to 1 if rising), midway between the
    largest t_e read on one side and the least on the other. The samples are taken in order of
    t_e, which the PD's pump pulses ruffle by a few ps from cycle to cycle; a sampler whose
    output switches more than once in that order, or never, is an error."""
    t_e = np.asarray(t_e, dtype=float)
    bits = np.asarray(bits)
    if t_e.size != bits.size or t_e.size < 2:
        raise measure.MeasureError(f"{t_e.size} sweep points against {bits.size} samples")
    if not np.isfinite(t_e).all():
        raise measure.MeasureError("the sweep's t_e is not finite")
    if not np.isin(bits, (0, 1)).all():
        raise measure.MeasureError("sampler samples are not 0 or 1")
    order = np.argsort(t_e, kind="stable")
    t_e, bits = t_e[order], bits[order].astype(int)
    target = (0, 1) if rising else (1, 0)
    flips = np.flatnonzero(bits[1:] != bits[:-1])
    if flips.size != 1 or (bits[flips[0]], bits[flips[0] + 1]) != target:
        raise measure.MeasureError(f"sampler output {''.join(map(str, bits))} does not switch "
                                   f"once {'up' if rising else 'down'} over the sweep")
    j = flips[0]
    return (t_e[j] + t_e[j + 1]) / 2


def pulse_widths(t, v, level, starts, span, hysteresis):
    """Per start time: the width of the first pulse of v that rises in [start, start + span),
    0 where none does (a detector output that stays low)."""
    rise = measure.edges(t, v, level, "rise", hysteresis=hysteresis)
    fall = measure.edges(t, v, level, "fall", hysteresis=hysteresis)
    widths = []
    for start, length in zip(starts, np.broadcast_to(span, np.shape(starts))):
        r = rise[(rise >= start) & (rise < start + length)]
        if r.size == 0:
            widths.append(0.0)
            continue
        f = fall[fall > r[0]]
        if f.size == 0:
            raise measure.MeasureError(f"a pulse rising at {r[0]:.4g} s never falls")
        widths.append(f[0] - r[0])
    return np.array(widths)


def pd_zero(t_e, up, dn):
    """The t_e at which the PD's up and dn pulses are equally wide: in order of t_e, up - dn must
    change sign once, from dn to up (int late widens up); found by linear interpolation."""
    t_e = np.asarray(t_e, dtype=float)
    gap = np.asarray(up, dtype=float) - np.asarray(dn, dtype=float)
    if gap.size != t_e.size or gap.size < 2 or not (np.isfinite(gap).all() and np.isfinite(t_e).all()):
        raise measure.MeasureError("PD widths do not match the sweep points")
    order = np.argsort(t_e, kind="stable")
    t_e, gap = t_e[order], gap[order]
    sign = np.sign(gap)
    sign[sign == 0] = 1
    changes = np.flatnonzero(sign[1:] != sign[:-1])
    if changes.size != 1 or sign[changes[0]] > 0:
        raise measure.MeasureError(f"the PD's up - dn width changes sign {changes.size} times "
                                   "over the sweep, not once from dn to up")
    j = changes[0]
    if t_e[j + 1] == t_e[j]:
        return t_e[j]
    return t_e[j] + (t_e[j + 1] - t_e[j]) * (-gap[j]) / (gap[j + 1] - gap[j])


def read_sweep(w, vdd, times):
    """Every switching point (s), td_c (s) and the alive checks from the sweep's waveforms, with
    the times that part the sweep (stretches)."""
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    fb = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    outputs = {n: w[n] for n in ("early", "late", "lag", "lead")}

    def part(name):
        start, end = times[name]
        return sample(t, ext, fb[(fb > start) & (fb < end)], outputs, vdd)
    zero, late, pd = part("zero"), part("late"), part("pd")
    result = dict(
        z=switching_point(zero["t_e"], zero["early"], rising=True),
        lag=switching_point(zero["t_e"], zero["lag"], rising=True),
        lead=switching_point(zero["t_e"], zero["lead"], rising=False),
        W=switching_point(late["t_e"], late["late"], rising=True))
    # the PD: each edge pair's pulses rise after the earlier of its two edges and before the
    # next pair's
    starts = np.minimum(pd["ext"], pd["fb"])
    up = pulse_widths(t, w["xcore.up"], half, starts, 0.9 * pd["period"], hyst)
    dn = pulse_widths(t, w["xcore.dn"], half, starts, 0.9 * pd["period"], hyst)
    result["pd_zero"] = pd_zero(pd["t_e"], up, dn)
    result["pd_min_width"] = float(np.minimum(up, dn).min())
    result["pd_span"] = (float(pd["t_e"].min()), float(pd["t_e"].max()))
    result["td_c"] = cell_delay(t, w, *times["late"])
    # the local period at each switching point
    for key, where in (("z", zero), ("lag", zero), ("lead", zero), ("W", late), ("pd_zero", pd)):
        order = np.argsort(where["t_e"])
        result[f"period_{key}"] = float(np.interp(result[key], where["t_e"][order], where["period"][order]))
    result["alive"] = alive_checks(t, w["alive"], half, times)
    return result


def cell_delay(t, w, start, end):
    """td_c: (tap 16 - tap 1) / 15 on the ext edges between start and end. The line started from
    its operating point, so the n-th rising edges of the two taps belong to one ext edge."""
    t1 = measure.edges(t, w["xcore.t1_p"] - w["xcore.t1_n"], 0.0, "rise", hysteresis=0.1)
    t16 = measure.edges(t, w["xcore.t16_p"] - w["xcore.t16_n"], 0.0, "rise", hysteresis=0.1)
    n = min(t1.size, t16.size)
    t1, t16 = t1[:n], t16[:n]
    inside = (t1 > start) & (t16 < end)
    if inside.sum() < 6:
        raise measure.MeasureError(f"{inside.sum()} tap 1 / tap 16 edge pairs in the sweep for td_c")
    td = (t16[inside] - t1[inside]) / 15
    if td.min() <= 0 or td.max() > 1.5 * td.min():
        raise measure.MeasureError("tap 16's edges do not follow tap 1's one for one")
    return float(td.mean())


def alive_checks(t, alive, half, times):
    """alive: low at the end of the first clr pulse (int running), high at the end of the sweep,
    low again after the second clr pulse with ext_clk stopped (int stopped, R6)."""
    def at(when):
        return float(np.interp(when, t, alive))
    return dict(cleared=at(times["t_clr"]) < half,
                set=at(times["t_end"]) > half,
                stopped=at(times["t_stop"]) < half)


# ---------------------------------------------------------------------------------------------

def main():
    c = deck.Corner()
    _, cpu_pre = deck.run(c, "pre", pre_deck(c))
    D, td_pre = read_pre(os.path.join(c.dir, "pre.txt"), c.vdd)
    target, _ = targets(td_pre)
    taps, m = plan(D, (target.min() + target.max()) / 2)
    text, times, cycles = sweep_deck(c, taps, m, D[taps - 1], td_pre)
    note(f"{c.name}: pre-run at 400 MHz: D(k) {D[0] * 1e12:.0f} .. {D[-1] * 1e12:.0f} ps, "
         f"td_c {td_pre * 1e12:.1f} ps; sweep at {taps} taps, {m} periods of latency, "
         f"{cycles} cycles")
    _, cpu_sweep = deck.run(c, "sweep", text)
    r = read_sweep(measure.read_wrdata(os.path.join(c.dir, "sweep.txt")), c.vdd, times)
    for key, name in (("z", "early"), ("W", "late"), ("lag", "lag"), ("lead", "lead"), ("pd_zero", "the PD")):
        note(f"{name} switches at t_e = {r[key] * 1e12:.1f} ps, period there "
             f"{r['period_' + key] * 1e9:.3f} ns")
    note(f"the PD's stretch read t_e {r['pd_span'][0] * 1e12:.0f} .. {r['pd_span'][1] * 1e12:.0f} ps")
    note(f"alive: cleared {r['alive']['cleared']}, set {r['alive']['set']}, "
         f"stays clear with int stopped {r['alive']['stopped']}")
    figure("td_c_ps", r["td_c"] * 1e12)
    figure("window_ps", r["W"] * 1e12)
    figure("window_ratio", r["W"] / r["td_c"])
    figure("early_zero_ps", r["z"] * 1e12)
    figure("pd_zero_ps", r["pd_zero"] * 1e12)
    figure("early_vs_pd_ps", (r["z"] - r["pd_zero"]) * 1e12)
    figure("lag_threshold_ps", r["lag"] * 1e12)
    figure("lead_threshold_ps", -r["lead"] * 1e12)
    figure("pd_min_width_ps", r["pd_min_width"] * 1e12)
    figure("alive_ok", int(all(r["alive"].values())))
    figure("cpu_minutes", (cpu_pre + cpu_sweep) / 60)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"window: {error}")
