#!/usr/bin/env python3
"""vbuf: the control buffer on its real loads, DC, one corner a run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import measure                               # noqa: E402
import span                                  # noqa: E402
from measure import figure, note             # noqa: E402

CM_STEP = 0.02
OFFSETS = {"mid": 0.0, "up": CM_STEP, "down": -CM_STEP}

# The dead state that gmin stepping found on the whole core at tt, 125 C, at the span's short
# end, with the steering resistor's own nodes left to the operating point. vdd stands for the
# corner's supply. The folded buffer keeps the node names for the same places: the I1 side's
# source sa and drain da, the other side's source sb, the tails' inner nodes ta and tb.
DEAD_STATE = {"xcore.xbuf.sa": 37.54, "xcore.xbuf.sb": -0.779, "xcore.xbuf.ta": 0.259,
              "xcore.xbuf.tb": -0.578, "xcore.xbuf.da": "vdd", "xcore.vctrlb": 0.3745,
              "xcore.vctrl": 1.0895}
DEAD_RUN = 100e-9
DEAD_TOLERANCE = 0.02         # of Ibias, between the dead start's end and the ramp at vd = 0


def quiet_core(c):
    """The core on the corner's supply with ext_clk still, 16 taps, the pump and detector off."""
    return (c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + deck.core()
            + deck.DRIVER + deck.driven("ext_clk", "ext_src")
            + "vext ext_src 0 0\n"
            + "".join(deck.level(n, c.vdd, v) for n, v in
                      [("inv", 0), ("sel0", 1), ("sel1", 1), ("sel2", 1), ("sel3", 1),
                       ("centre", 0), ("pd_en", 0), ("clr", 0)]))


def vbuf_deck(c):
    i1, i2 = deck.line_tail(c.netlist, "i1"), deck.line_tail(c.netlist, "i2")
    runs = "".join(f"alter {span.CM_SOURCE} dc = {dcm}\n"
                   + span.ramp_command()
                   + f"wrdata vbuf_{name}.txt v(span_vd) {i1} {i2}\n" for name, dcm in OFFSETS.items())
    return ("vbuf: control buffer on the line's tails, pump held, vd ramped\n"
            + quiet_core(c)
            + span.sweep_elements("xcore.vcp_p", "xcore.vcp_n", "xcore.vcm")
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"save v(span_vd) {i1} {i2}\n" + runs + deck.DONE + ".endc\n.end\n")


def dead_deck(c):
    """The core with vd held at 0, every buffer node of DEAD_STATE pinned there for the
    operating point and let go at t = 0."""
    i1 = deck.line_tail(c.netlist, "i1")
    pinned = " ".join(f"v({n})={c.vdd if v == 'vdd' else v:.6g}" for n, v in DEAD_STATE.items())
    return ("vbuf: control buffer started in its dead state, vd held at 0\n"
            + quiet_core(c)
            + span.held_elements("xcore.vcp_p", "xcore.vcp_n", "xcore.vcm", [(0.0, 0.0), (DEAD_RUN, 0.0)])
            + f".ic {pinned}\n"
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"save v(xcore.xbuf.sa) v(xcore.vctrlb) {i1}\n"
            + f"tran 0.2n {DEAD_RUN:.6g} 0 1n\n"
            + f"let i1 = abs({i1})\n"
            + "wrdata vbuf_dead.txt v(xcore.xbuf.sa) v(xcore.vctrlb) i1\n"
            + deck.DONE + ".endc\n.end\n")


def dead_exit(t, sa, i1, i1_live, ibias, vdd):
    """(left, ns): whether I1 ends within DEAD_TOLERANCE of Ibias of its live value at vd = 0,
    and the time from which it stays there (NaN when it does not). The run must start in the
    dead state: sa far above vdd."""
    t, sa, i1 = (np.asarray(a, dtype=float) for a in (t, sa, i1))
    if t.ndim != 1 or t.size < 10 or sa.shape != t.shape or i1.shape != t.shape:
        raise measure.MeasureError("vbuf_dead.txt: fewer than 10 points, or columns of unequal length")
    if not (np.isfinite(sa).all() and np.isfinite(i1).all()):
        raise measure.MeasureError("vbuf_dead.txt: NaN or inf")
    if not sa[0] > 2 * vdd:
        raise measure.MeasureError(f"the dead start did not take: sa starts at {sa[0]:.3f} V")
    off = np.abs(i1 - i1_live) > DEAD_TOLERANCE * ibias
    if off[-1]:
        return False, float("nan")
    last = np.flatnonzero(off)
    return True, float(t[last[-1] + 1] if last.size else t[0]) * 1e9


def read(c, name):
    """vd (a grid inside the ramp), I1 and I2 (A, the mean of both ramp directions)."""
    w = measure.read_wrdata(os.path.join(c.dir, f"vbuf_{name}.txt"))
    names = [n for n in list(w)[1:] if n.lower() not in ("span_vd", "v(span_vd)")]
    if len(names) != 2:
        raise measure.MeasureError(f"vbuf_{name}.txt: columns {list(w)}, not vd, I1, I2")
    # the extracted line may name either end of a tail the drain, so its current's sign varies
    vd, i1 = span.read_ramp(w.time, w["span_vd"], np.abs(w[names[0]]))
    _, i2 = span.read_ramp(w.time, w["span_vd"], np.abs(w[names[1]]))
    return vd, i1, i2


def cm_ratio(vd, i1, i1_up, i1_down, vd_short, vd_long):
    """Largest |dI1/dVcm| / |dI1/dvd| over the span (sample points inside its ends)."""
    d_vd = np.gradient(i1, vd)
    d_cm = (i1_up - i1_down) / (2 * CM_STEP)
    inside = (vd <= vd_short) & (vd >= vd_long)
    if inside.sum() < 3:
        raise measure.MeasureError("vbuf: fewer than three sweep points inside the span")
    ratio = np.abs(d_cm[inside]) / np.abs(d_vd[inside])
    k = int(np.argmax(ratio))
    return float(ratio[k]), float(vd[inside][k])


def main():
    c = deck.Corner()
    _, cpu = deck.run(c, "vbuf", vbuf_deck(c))
    vd, i1, i2 = read(c, "mid")
    _, i1_up, _ = read(c, "up")
    _, i1_down, _ = read(c, "down")
    order = np.argsort(vd)
    vd, i1, i2, i1_up, i1_down = vd[order], i1[order], i2[order], i1_up[order], i1_down[order]
    vd_short, vd_long = span.ends(vd, i1)
    ratio, where = cm_ratio(vd, i1, i1_up, i1_down, vd_short, vd_long)
    ibias = i1 + i2
    share_short = span.value_at(vd, i1 / ibias, vd_short)
    share_long = span.value_at(vd, i1 / ibias, vd_long)
    inside = (vd <= vd_short) & (vd >= vd_long)
    note(f"{c.name}: Ibias {ibias[inside].min() * 1e6:.1f}-{ibias[inside].max() * 1e6:.1f} uA over the span; "
         f"I1 at vd = 0 {np.interp(0.0, vd, i1) * 1e6:.1f} uA; worst common-mode ratio at vd = {where:+.3f} V")
    figure("cm_ratio_max", ratio)
    figure("span_short_vd", vd_short)
    figure("span_long_vd", vd_long)
    figure("i1_short_share", share_short)
    figure("i1_long_share", share_long)
    figure("ibias_ua", float(np.interp(0.0, vd, ibias)) * 1e6)

    _, seconds = deck.run(c, "vbuf_dead", dead_deck(c))
    cpu += seconds
    w = measure.read_wrdata(os.path.join(c.dir, "vbuf_dead.txt"))
    live = float(np.interp(0.0, vd, i1))
    left, ns = dead_exit(w.time, w["xcore.xbuf.sa"], w["i1"], live, float(np.interp(0.0, vd, ibias)), c.vdd)
    note(f"dead start: sa {w['xcore.xbuf.sa'][0]:.2f} V at t = 0, I1 {w['i1'][-1] * 1e6:.2f} uA after "
         f"{DEAD_RUN * 1e9:.0f} ns against {live * 1e6:.2f} uA on the ramp; {seconds:.0f} s CPU")
    figure("dead_exit_ok", int(left))
    if left:
        figure("dead_exit_ns", ns)
    figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"vbuf: {error}")
