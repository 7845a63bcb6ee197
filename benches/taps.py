#!/usr/bin/env python3
"""taps: the line at 500 MHz over the control span, tap 16's least swing and td_c."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import span                                  # noqa: E402
import measure                               # noqa: E402
from measure import MeasureError, figure, note  # noqa: E402

F_TAPS = 500e6
SWING = 0.4                   # V, single-ended CML swing
IB = 20e-6                    # the control buffer's ib
# The pump's common mode, fixed: the buffer's I1 moves under 0.1 of its vd response with it
VCM = 0.8
POINTS = 11
STEPS = 50                    # longest step T/50
SOURCE_DELAY = 0.2e-9         # the source's first rising edge
EDGE_TIME = 100e-12           # the source's 10-90 edges, as the receiver's
READ_EDGE = 1                 # the source's second rising edge is followed down the line
STOP = 13e-9                  # room for 16 cells of 0.5 ns after the read edge, and one period
PROBE_DRAIN = 0.5             # V on the tail copies that read I1 and I2
TAPS = range(1, 17)

# Every tap drives one input pair of the mux's first level, as in the core. sel0 = 1 steers the
# leaves' current into the even taps' pairs, as for tap 16.
LOADS = "".join(
    f"xleaf{j} t{2 * j - 1}_p t{2 * j - 1}_n t{2 * j}_p t{2 * j}_n sel selb mux_vt "
    f"leaf{j}_p leaf{j}_n vdd 0 dll_mux16_m2\n" for j in range(1, 9))
CORE = os.path.join(deck.ROOT, "spice", "dll_core.spice")


def tap_routes(core=CORE):
    """The core's route estimate from each tap pin to the mux, as capacitor lines to ground.

    The extracted line holds only what is drawn; the route to the mux is not, so the bench takes
    the core's own capacitors on t1_p ... t16_n. A tap without one is an error."""
    routes = {}
    for line in deck.subckt_lines(core, "dll_core"):
        terms = line.split()
        if terms[0].lower().startswith("c") and len(terms) == 4 and terms[2].lower() == "vss":
            routes[terms[1].lower()] = terms[3]
    wanted = [f"t{k}_{side}" for k in TAPS for side in "pn"]
    missing = [net for net in wanted if net not in routes]
    if missing:
        raise MeasureError(f"{core}: no route estimate on {', '.join(missing)}")
    return "".join(f"cw_{net} {net} 0 {routes[net]}\n" for net in wanted)


def points(short, long):
    """POINTS values of vd evenly from the span's short end to its long end."""
    return [short + (long - short) * i / (POINTS - 1) for i in range(POINTS)]


def circuit(c, hold, clocked=True):
    """The line, its control buffer on the pump's outputs held at VCM +- vd/2 by `hold`, the
    CML source (held at in_p high when not `clocked`) and the taps' loads (the mux's first
    level and the core's route estimate)."""
    vdd, period = c.vdd, 1 / F_TAPS
    low, high = vdd - SWING, vdd
    width = period / 2 - EDGE_TIME
    taps = " ".join(f"t{k}_p t{k}_n" for k in TAPS)
    return (f".include {c.header}\n.include {c.netlist}\n"
            + f".include {deck.ROOT}/spice/dll_vctrl_buf.spice\n"
            + f".include {deck.ROOT}/spice/dll_mux16.spice\n"
            + deck.OPTIONS
            + f"vsup vdd 0 {vdd:.4f}\n"
            # CML source behind the receiver's load resistance (high-res poly, w = 1, l = 5)
            + (f"vsrc_p src_p 0 pulse({low:.4f} {high:.4f} {SOURCE_DELAY:.3g} {EDGE_TIME:.3g} "
               f"{EDGE_TIME:.3g} {width:.6g} {period:.6g})\n"
               f"vsrc_n src_n 0 pulse({high:.4f} {low:.4f} {SOURCE_DELAY:.3g} {EDGE_TIME:.3g} "
               f"{EDGE_TIME:.3g} {width:.6g} {period:.6g})\n" if clocked else
               f"vsrc_p src_p 0 {high:.4f}\nvsrc_n src_n 0 {low:.4f}\n")
            + "xrs_p src_p in_p 0 sky130_fd_pr__res_high_po w=1 l=5\n"
            + "xrs_n src_n in_n 0 sky130_fd_pr__res_high_po w=1 l=5\n"
            # control: the buffer as in the core with the core's 15 fF wire estimate on each
            # control line, the replica on its ib_rep
            + f"vcm vcm 0 {VCM}\n" + hold
            + f"ibuf vdd ib_buf dc {IB:.6g}\n"
            + "xbuf vcp_p vcp_n ib_buf vctrl vctrlb ib_rep vdd 0 dll_vctrl_buf\n"
            + "cw_vctrl vctrl 0 15f\ncw_vctrlb vctrlb 0 15f\n"
            + f"xline in_p in_n {taps} vctrl vctrlb ib_rep vdd 0 dll_line\n"
            # copies of a cell's tails read I1 and I2
            + f"vprobe probe 0 {PROBE_DRAIN}\n"
            + "xi1 probe vctrlb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            + "xi2 probe vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            # the mux's first level: its reference diode on 20 uA, select levels for tap 16
            + "imux vdd mux_vt dc 20u\n"
            + tap_routes()
            + "xmux_ref mux_vt mux_vt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            + f"vsel sel 0 {vdd:.4f}\nvselb selb 0 0\n"
            + LOADS)


def span_deck(c):
    """vd ramped slowly up and back down, I1 read in the tail copy, the source still."""
    return ("* taps: the control span, vd ramped\n"
            + circuit(c, span.sweep_elements(), clocked=False)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "save v(span_vd) @m.xi1.msky130_fd_pr__nfet_01v8[id]\n"
            + span.ramp_command()
            + "wrdata taps_span.txt v(span_vd) @m.xi1.msky130_fd_pr__nfet_01v8[id]\n"
            + deck.DONE + ".endc\n.end\n")


def taps_deck(c, vds):
    """One transient at 500 MHz for each vd in `vds`, each written to taps_I.txt."""
    saved = " ".join(["v(in_p)", "v(in_n)"] + [f"v(t{k}_p) v(t{k}_n)" for k in TAPS])
    current = "@m.xi1.msky130_fd_pr__nfet_01v8[id] @m.xi2.msky130_fd_pr__nfet_01v8[id]"
    runs = ""
    for i, vd in enumerate(vds):
        runs += (f"alter {span.SOURCE} dc = {vd:.6g}\n"
                 f"tran 2p {STOP:.6g} 0 {1 / F_TAPS / STEPS:.6g}\n"
                 f"wrdata taps_{i}.txt {saved}\n"
                 f"wrdata taps_{i}_tails.txt {current}\n")
    hold = span.held_elements("vcp_p", "vcp_n", "vcm", [(0, vds[0])]).replace(
        f"{span.SOURCE} span_vd 0 pwl(0 {vds[0]:.6g})", f"{span.SOURCE} span_vd 0 dc {vds[0]:.6g}")
    return (f"* taps: dll_line at 500 MHz, {len(vds)} control points\n"
            + circuit(c, hold)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {saved} {current}\n"
            + runs + deck.DONE + ".endc\n.end\n")


def follow(t, taps, start, period):
    """Edge times (s) of taps 1..16 that follow the source's rising edge at `start`.

    Every signal is differential (p - n). Tap k's edge is its first rising crossing of zero after
    tap k - 1's (the source's for tap 1). An edge that comes half a period or more after the one
    before it means a pulse was lost on the way and raises MeasureError.
    """
    edge, times = start, []
    for k, v in enumerate(taps, start=1):
        rising = measure.edges(t, v, 0.0, "rise", hysteresis=0.2 * SWING)
        later = rising[rising > edge]
        if later.size == 0:
            raise MeasureError(f"tap {k} has no rising edge after {edge * 1e9:.3f} ns")
        if later[0] - edge >= period / 2:
            raise MeasureError(f"tap {k}'s edge comes {(later[0] - edge) * 1e12:.0f} ps after the "
                               "edge before it: a pulse was lost on the way")
        edge = later[0]
        times.append(edge)
    return times


def swing_after(t, sides, edge, period):
    """The least single-ended swing (V) of a tap's sides over the period after its edge."""
    t = measure._waveform(t, t)[0]
    if t[-1] < edge + period:
        raise MeasureError(f"the run ends {(edge + period - t[-1]) * 1e12:.0f} ps before the "
                           "period after the edge does")
    window = (t >= edge) & (t <= edge + period)
    if window.sum() < 2:
        raise MeasureError("fewer than two samples in the period after the edge")
    swings = []
    for v in sides:
        v = measure._waveform(t, v)[1]
        swings.append(float(v[window].max() - v[window].min()))
    return min(swings)


def read_point(w, period):
    """Cell delay (s, tap 1 to tap 16 over 15) and tap 16's least swing (V) of one transient."""
    t = w.time
    source = measure.edges(t, w["in_p"] - w["in_n"], 0.0, "rise", hysteresis=0.2 * SWING)
    if source.size <= READ_EDGE:
        raise MeasureError(f"the source has {source.size} rising edges, {READ_EDGE + 1} needed")
    taps = [w[f"t{k}_p"] - w[f"t{k}_n"] for k in TAPS]
    times = follow(t, taps, source[READ_EDGE], period)
    swing = swing_after(t, (w["t16_p"], w["t16_n"]), times[-1], period)
    return (times[-1] - times[0]) / 15, swing


def tail_share(path):
    """I1 / (I1 + I2) over the last tenth of a transient, from the tail copies."""
    w = measure.read_wrdata(path)
    names = list(w)[1:]
    if len(names) != 2:
        raise MeasureError(f"{path}: columns {list(w)}, not I1 and I2")
    last = w.time >= 0.9 * w.time[-1]
    i1, i2 = float(w[names[0]][last].mean()), float(w[names[1]][last].mean())
    if not i1 + i2 > 0:
        raise MeasureError(f"{path}: no tail current (I1 {i1:.3g} A, I2 {i2:.3g} A)")
    return i1 / (i1 + i2)


def main():
    c = deck.Corner()
    period = 1 / F_TAPS
    _, cpu_span = deck.run(c, "taps_span", span_deck(c))
    w = measure.read_wrdata(os.path.join(c.dir, "taps_span.txt"))
    current = [n for n in list(w)[1:] if n.lower() not in ("span_vd", "v(span_vd)")]
    if len(current) != 1:
        raise MeasureError(f"taps_span.txt: columns {list(w)}, not vd and I1")
    vd, i1 = span.read_ramp(w.time, w["span_vd"], w[current[0]])
    short, long = span.ends(vd, i1)
    note(f"span: vd {short:+.3f} V (short end) to {long:+.3f} V (long end)")

    # the span's points from the short end, then vd = 0 for td_c
    vds = points(short, long) + [0.0]
    _, cpu = deck.run(c, "taps", taps_deck(c, vds))
    figure("cpu_minutes", (cpu_span + cpu) / 60)

    # every point is read; a point whose edge is lost on the way has no swing, and the bench
    # fails after noting them all
    delays, swings, lost = {}, {}, []
    for i, vd_i in enumerate(vds):
        share = tail_share(os.path.join(c.dir, f"taps_{i}_tails.txt"))
        try:
            delays[i], swings[i] = read_point(
                measure.read_wrdata(os.path.join(c.dir, f"taps_{i}.txt")), period)
        except MeasureError as error:
            lost.append(f"vd {vd_i:+.3f} V")
            note(f"vd {vd_i:+.3f} V, I1 {share:.3f} Ibias: {error}")
            continue
        note(f"vd {vd_i:+.3f} V, I1 {share:.3f} Ibias: cell delay {delays[i] * 1e12:.1f} ps, "
             f"tap 16 swing {swings[i]:.3f} V")

    figure("span_vd_short", short)
    figure("span_vd_long", long)
    if POINTS in delays:
        figure("td_c_ps", delays[POINTS] * 1e12)
    if lost:
        raise MeasureError(f"the line lost its pulse at {len(lost)} of {POINTS + 1} points "
                           f"({', '.join(lost)}): no least swing over the span")
    figure("swing_min_v", min(swings[i] for i in range(POINTS)))
    figure("swing_max_v", max(swings[i] for i in range(POINTS)))
    figure("td_short_ps", delays[0] * 1e12)
    figure("td_long_ps", delays[POINTS - 1] * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"taps: {error}")
