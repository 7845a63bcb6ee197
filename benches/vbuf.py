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
I1 = "@m.xcore.xline.xc8.xm6.msky130_fd_pr__nfet_01v8[id]"
I2 = "@m.xcore.xline.xc8.xm5.msky130_fd_pr__nfet_01v8[id]"
OFFSETS = {"mid": 0.0, "up": CM_STEP, "down": -CM_STEP}


def vbuf_deck(c):
    runs = "".join(f"alter {span.CM_SOURCE} dc = {dcm}\n"
                   + span.ramp_command()
                   + f"wrdata vbuf_{name}.txt v(span_vd) {I1} {I2}\n" for name, dcm in OFFSETS.items())
    return ("vbuf: control buffer on the line's tails, pump held, vd ramped\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + deck.core()
            + deck.DRIVER + deck.driven("ext_clk", "ext_src")
            + "vext ext_src 0 0\n"
            + "".join(deck.level(n, c.vdd, v) for n, v in
                      [("inv", 0), ("sel0", 1), ("sel1", 1), ("sel2", 1), ("sel3", 1),
                       ("centre", 0), ("pd_en", 0), ("clr", 0)])
            + span.sweep_elements("xcore.vcp_p", "xcore.vcp_n", "xcore.vcm")
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"save v(span_vd) {I1} {I2}\n" + runs + deck.DONE + ".endc\n.end\n")


def read(c, name):
    """vd (a grid inside the ramp), I1 and I2 (A, the mean of both ramp directions)."""
    w = measure.read_wrdata(os.path.join(c.dir, f"vbuf_{name}.txt"))
    names = [n for n in list(w)[1:] if n.lower() not in ("span_vd", "v(span_vd)")]
    if len(names) != 2:
        raise measure.MeasureError(f"vbuf_{name}.txt: columns {list(w)}, not vd, I1, I2")
    vd, i1 = span.read_ramp(w.time, w["span_vd"], w[names[0]])
    _, i2 = span.read_ramp(w.time, w["span_vd"], w[names[1]])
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
    figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"vbuf: {error}")
