#!/usr/bin/env python3
"""line: the delay-line bench (architecture section 6, "line"), one corner a run.

Run through the sign-off:  signoff sim signoff/impasta.toml line --corner tt

Two decks, transistors throughout (bias, receiver, line, mux, output buffer, window, control
buffer; the PD in the second):

1. taps: ext_clk at 500 MHz (every cell must switch at full swing there, R7) through receiver,
   line, mux (sel = 15: tap 16) and output buffer, with the window and the PD on int_clk as in
   the core; vcp_p, vcp_n set to vcm +- vd/2 into the control buffer. One transient per
   (inv, control point) reads all 16 taps at once (R10): 11 points from vd = +0.45 V (0 % of
   the span, shortest delay) to -0.45 V (100 %), the span of spice/dll_vctrl_buf.spice. The
   delay for tap k, from the ext_clk edge that causes it to int_clk's rising edge, is the tap's
   own crossing plus the mux and output buffer's delay read on tap 16 (the mux's tap paths are
   equal within 0.6 ps, doc/blocks/path.md). The window's replica delay is read on its inner
   nodes at every point.
2. samplers: the window and the PD alone, ext_clk at 400 MHz and an int clock 5 ps a cycle
   slower, so int's edge sweeps from 250 ps early to 700 ps late, one step a cycle, with vd = 0
   (p_c, where the coarse search runs). Each sampler's switching point comes from its own
   output: early's zero, W (late), the lag and lead thresholds (+-delta, second review case 3),
   and the PD's zero (the error at which its up and dn pulses are equally wide). alive is
   cleared and set again.
The sign chain (R5) has a bench of its own, benches/sign.py.

benches/coarse.py runs the coarse-lock algorithm on the table (W at each point = the sweep's W
at p_c moved by the replica delay's change from p_c; z from the sweep, whose paths have no
element biased from vctrl) and prints the range rows' figures.
"""

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coarse                                # noqa: E402
import deck                                  # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402

F_TAPS = 500e6
F_SWEEP = 400e6
SWEEP_STEP = 5e-12            # int's edge moves this much a cycle against ext's
SWEEP_FROM = -250e-12
SWEEP_TO = 700e-12
VD_SHORT, VD_LONG = 0.45, -0.45   # span ends: spice/dll_vctrl_buf.spice
POINTS = 11
SWING = 0.4                   # V, single-ended CML swing (doc/conventions.md)
STEPS = 100                   # longest step T/100 for delays read to a picosecond
TAPS = range(1, 17)
# the bias generator, one 20 uA current for each block and vcm, in every deck
BIAS = "xbias ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win vcm vdd 0 dll_bias\n"


def vd_points():
    return [VD_SHORT + (VD_LONG - VD_SHORT) * i / (POINTS - 1) for i in range(POINTS)]


def line_path(c):
    """Receiver, line, mux on tap 16, output buffer, with the window and PD as int_clk's load."""
    taps = " ".join(f"t{k}_p t{k}_n" for k in TAPS)
    return (f"vdd vdd 0 {c.vdd:.4f}\n"
            + BIAS
            + "xrx ext_clk inv ib_rx rx_p rx_n vdd 0 dll_rx\n"
            f"xline rx_p rx_n {taps} vctrl vctrlb ib_rep vdd 0 dll_line\n"
            f"xmux {taps} sel0 sel1 sel2 sel3 ib_mux mux_p mux_n vdd 0 dll_mux16\n"
            "xc2c mux_p mux_n ib_c2c int_clk vdd 0 dll_cml2cmos\n"
            "cport int_clk 0 50f\n"
            "xbuf vcp_p vcp_n ib_buf vctrl vctrlb ib_rep vdd 0 dll_vctrl_buf\n"
            # vcp_p = vcm + vd/2, vcp_n = vcm - vd/2 around the bias's own vcm
            "vdp vcp_p vcm 0\nvdn vcm vcp_n 0\n"
            "xwin ext_clk int_clk vctrl vctrlb ib_win clr early late lag lead alive vdd 0 dll_window\n"
            "xpd ext_clk int_clk pd_en up upb dn dnb vdd 0 dll_pd\n"
            + "".join(deck.level(n, c.vdd, v) for n, v in
                      [("sel0", 1), ("sel1", 1), ("sel2", 1), ("sel3", 1), ("pd_en", 0), ("clr", 0)]))


def taps_deck(c):
    T = 1 / F_TAPS
    t_stop = 3 * T + 16 * 0.4e-9 + 1.5e-9
    runs = []
    saved = (["ext_clk", "int_clk"] + [f"t{k}_{s}" for k in TAPS for s in "pn"]
             + [f"xwin.{n}" for n in WINDOW_INNER])
    for inv in (0, 1):
        for i, vd in enumerate(vd_points()):
            runs.append(f"alter vinv dc = {c.vdd * inv:.4f}\n"
                        f"alter vdp dc = {vd / 2:.5f}\nalter vdn dc = {vd / 2:.5f}\n"
                        f"tran 2p {t_stop:.6g} 0 {T / STEPS:.6g}\n"
                        f"wrdata taps_{inv}_{i}.txt " + " ".join(f"v({n})" for n in saved) + "\n"
                        "destroy all\n")
    return ("line bench, taps: receiver, line, mux, output buffer, window\n"
            + c.includes() + line_path(c)
            + deck.clock("ext_clk", c.vdd, T, delay=1e-9)
            + "vinv inv 0 0\n"
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "".join(runs) + deck.DONE + ".endc\n.end\n")


# The window's inner nodes read for its replica delay (spice/dll_window.spice): ext after its
# converter pair, and extClkD after the same converter.
WINDOW_INNER = ["e0", "e2"]


def read_taps(c, inv, i):
    """One transient: D[k] for k = 1..16 (ps), tap 16's swing (V), the replica delay (ps)."""
    w = measure.read_wrdata(os.path.join(c.dir, f"taps_{inv}_{i}.txt"))
    t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(t, w["ext_clk"], half, "fall" if inv else "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    diff = {k: w[f"t{k}_p"] - w[f"t{k}_n"] for k in TAPS}
    tap = {k: measure.edges(t, diff[k], 0.0, "rise", hysteresis=0.2 * SWING) for k in TAPS}
    # the second causing edge: the line started from its operating point, so the n-th rising
    # edge of every tap and of int_clk belongs to the n-th causing edge
    n = 1
    for k in TAPS:
        if tap[k].size <= n:
            raise measure.MeasureError(f"inv {inv}, point {i}: tap {k} has {tap[k].size} rising edges")
    if out.size <= n or ext.size <= n:
        raise measure.MeasureError(f"inv {inv}, point {i}: int_clk or ext_clk lacks its second edge")
    after = out[n] - tap[16][n]           # mux and output buffer, read on tap 16
    D = [(tap[k][n] - ext[n] + after) * 1e12 for k in TAPS]
    last = t >= t[-1] - 1 / F_TAPS
    swing = float(w["t16_p"][last].max() - w["t16_p"][last].min())
    e0 = measure.edges(t, w["xwin.e0"], half, "rise", hysteresis=hyst)
    e2 = measure.edges(t, w["xwin.e2"], half, "rise", hysteresis=hyst)
    replica = (e2[n] - e0[n]) * 1e12 if min(e0.size, e2.size) > n else float("nan")
    return D, swing, replica


def sweep_deck(c):
    T = 1 / F_SWEEP
    cycles = int(round((SWEEP_TO - SWEEP_FROM) / SWEEP_STEP))
    t0 = 4 * T
    t_stop = t0 + (cycles + 1) * (T + SWEEP_STEP)
    return ("line bench, samplers: window and PD, int sweeping against ext\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + BIAS
            + "xbuf vcm vcm ib_buf vctrl vctrlb ib_rep vdd 0 dll_vctrl_buf\n"
            + "xwin ext_clk int_clk vctrl vctrlb ib_win clr early late lag lead alive vdd 0 dll_window\n"
            + "xpd ext_clk int_clk pd_en up upb dn dnb vdd 0 dll_pd\n"
            + "cport int_clk 0 50f\n"
            + deck.clock("ext_clk", c.vdd, T, delay=t0)
            + deck.clock("int_clk", c.vdd, T + SWEEP_STEP, delay=t0 + SWEEP_FROM)
            + deck.level("pd_en", c.vdd, 1)
            # clr: high for the first two cycles, so alive must be set again by int
            + f"vclr clr 0 pwl(0 {c.vdd:.4f} {2 * T:.6g} {c.vdd:.4f} {2 * T + 50e-12:.6g} 0)\n"
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 2p {t_stop:.6g} 0 {T / STEPS:.6g}\n"
            + "wrdata sweep.txt v(ext_clk) v(int_clk) v(early) v(late) v(lag) v(lead) v(alive) v(up) v(dn)\n"
            + deck.DONE + ".endc\n.end\n"), t0


def switching_point(t_e, bits, rising):
    """The t_e at which a sampler's output switches (0 to 1 if rising), midway between the
    last sample before and the first after; a sampler that switches more than once, or never,
    is an error."""
    bits = np.asarray(bits, dtype=int)
    target = (0, 1) if rising else (1, 0)
    flips = np.flatnonzero(bits[1:] != bits[:-1])
    if flips.size != 1 or (bits[flips[0]], bits[flips[0] + 1]) != target:
        raise measure.MeasureError(f"sampler output {''.join(map(str, bits))} does not switch "
                                   f"once {'up' if rising else 'down'} over the sweep")
    j = flips[0]
    return (t_e[j] + t_e[j + 1]) / 2


def read_sweep(c, t0):
    w = measure.read_wrdata(os.path.join(c.dir, "sweep.txt"))
    t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    fb = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    fb = fb[fb > t0 + SWEEP_FROM - 1e-12]
    T = 1 / F_SWEEP
    # each int edge against the ext edge of the same cycle (the sweep starts 250 ps early)
    n = min(fb.size, ext[ext >= t0 - 1e-12].size) - 1
    ext = ext[ext >= t0 - 1e-12][:n]
    fb = fb[:n]
    t_e = fb - ext
    sample = np.minimum(fb + T / 2, t[-1])          # outputs are static half a cycle later
    idx = np.searchsorted(t, sample)
    bit = {name: (w[name][idx] > half).astype(int) for name in ("early", "late", "lag", "lead")}
    z = switching_point(t_e, bit["early"], rising=True)
    W = switching_point(t_e, bit["late"], rising=True)
    lag = switching_point(t_e, bit["lag"], rising=True)
    lead = switching_point(t_e, bit["lead"], rising=False)
    # the PD's zero: up minus dn pulse width per cycle, crossing zero
    widths = []
    for name in ("up", "dn"):
        r = measure.edges(t, w[name], half, "rise", hysteresis=hyst)
        f = measure.edges(t, w[name], half, "fall", hysteresis=hyst)
        per = []
        for e, x in zip(ext, fb):
            start = min(e, x) - T / 4
            rr = r[(r > start) & (r < start + T / 2)]
            ff = f[(f > rr[0]) & (f < rr[0] + T / 2)] if rr.size else np.array([])
            per.append(ff[0] - rr[0] if rr.size and ff.size else 0.0)
        widths.append(np.array(per))
    gap = widths[0] - widths[1]
    cross = np.flatnonzero((gap[:-1] <= 0) & (gap[1:] > 0))
    if cross.size == 0:
        raise measure.MeasureError("the PD's up - dn width never crosses zero over the sweep")
    j = cross[0]
    pd_zero = t_e[j] + (t_e[j + 1] - t_e[j]) * (-gap[j]) / (gap[j + 1] - gap[j])
    # alive: cleared by clr for the first two cycles, set by int afterwards
    alive_low = w["alive"][np.searchsorted(t, 1.5 * T)] < half
    alive_high = w["alive"][-1] > half
    return dict(z=z, W=W, lag=lag, lead=lead, pd_zero=pd_zero, alive_ok=alive_low and alive_high)


def main():
    c = deck.Corner()
    # 1. taps
    deck.run(c, "taps", taps_deck(c))
    vds = vd_points()
    p = [100.0 * i / (POINTS - 1) for i in range(POINTS)]
    D = {0: {}, 1: {}}
    swings, replica = [], []
    for inv in (0, 1):
        rows = [read_taps(c, inv, i) for i in range(POINTS)]
        for k in TAPS:
            D[inv][k] = [row[0][k - 1] for row in rows]
        swings += [row[1] for row in rows]
        if inv == 0:
            replica = [row[2] for row in rows]
    # 2. samplers at the centre
    text, t0 = sweep_deck(c)
    deck.run(c, "sweep", text)
    s = read_sweep(c, t0)

    i_c = POINTS // 2                       # vd = 0
    p_c = p[i_c]
    W = [s["W"] * 1e12 + (r - replica[i_c]) for r in replica]
    table = {"corner": c.name, "p": p, "vd": vds, "D": D, "W": W, "z": [s["z"] * 1e12] * POINTS,
             "p_c": p_c}
    with open(os.path.join(c.dir, "line_table.json"), "w") as out:
        json.dump(table, out, indent=1)
    td = [(D[0][16][i] - D[0][1][i]) / 15 for i in range(POINTS)]
    note(f"{c.name}: td per cell (ps) over the span 0..100 %: " + " ".join(f"{x:.0f}" for x in td))
    note(f"{c.name}: replica delay (ps) over the span: " + " ".join(f"{x:.0f}" for x in replica))
    figure("span_vd_short", VD_SHORT)
    figure("span_vd_long", VD_LONG)
    figure("td_c_ps", td[i_c])
    figure("t16_swing_min_v", min(swings))
    figure("window_ps", s["W"] * 1e12)
    figure("window_ratio", s["W"] * 1e12 / td[i_c])
    figure("early_zero_ps", s["z"] * 1e12)
    figure("pd_zero_ps", s["pd_zero"] * 1e12)
    figure("early_vs_pd_ps", (s["z"] - s["pd_zero"]) * 1e12)
    figure("lag_threshold_ps", s["lag"] * 1e12)
    figure("lead_threshold_ps", -s["lead"] * 1e12)
    figure("alive_ok", int(s["alive_ok"]))
    coarse.report(coarse.LineTable.from_dict(table, where="line table"))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
