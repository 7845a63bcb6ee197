#!/usr/bin/env python3
"""model: the phase-domain model at one corner, fitted to block benches run here."""

import dataclasses
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import deck                                  # noqa: E402
import inlock                                # noqa: E402
import measure                               # noqa: E402
import noise_line                            # noqa: E402
from measure import figure, note             # noqa: E402
from model import fit, loop, sequence        # noqa: E402
from model.dll import FAILED, Dll, band_frequencies, beta_band, frequency_grid  # noqa: E402
from model.path import TAPS, FitError, Window      # noqa: E402

F_TAPS = 500e6
VD_POINTS = [0.45, 0.3, 0.15, 0.0, -0.15, -0.3, -0.45]   # the span, spice/dll_vctrl_buf.spice
PUMP_ERROR = 250e-12
PUMP_CYCLES = 40
# The compare bench fits its pump on fewer cycles to keep its run under 30 CPU minutes at ff
COMPARE_PUMP_CYCLES = 24
# The PD arms on the third ext_clk edge after pd_en rises, or the fourth (doc/blocks/pd_div8.md);
# the first three are left out of the fit.
PUMP_ARMING = 3
TWIN_CURRENT = 40e-6
WINDOW_RATIO = 1.375      # W / td_c: the middle of the window's budget, 1.25..1.5
STEPS = 100
# The compare bench reads its taps deck at T/50, where the line bench found the delays within
# 2 ps of T/100's, to keep its run under 30 CPU minutes
COMPARE_TAPS_STEPS = 50
# Each step of vd in the taps deck is a ramp, the control buffer's settling and one edge
# followed through the line's longest path. The buffer settles with a time constant of about
# 2.6 ns at tt, and a point read on the next ext_clk edges was still 100 ps off in D_16.
RAMP = 0.5e-9
SETTLE = 12e-9
PATH = 9.5e-9
# The first step, 0 to +0.45 V, is the largest, and the line's delays drift by 10 to 40 ps over
# its first cycles of switching, so the first point waits longer
WARM = 8e-9


def driver(c, period, delay):
    """ext_clk through 50 ohm from a source with 100 ps edges."""
    high = period / 2 - 100e-12
    return (f"vext ext_src 0 pulse(0 {c.vdd:.4f} {delay:.6g} 100p 100p {high:.6g} {period:.6g})\n"
            "rext ext_src ext_clk 50\n")


def held(c, sel, driven=()):
    """The logic's outputs as static levels: taps sel + 1, no inversion, PD off, centre low;
    the nets in `driven` are left to the deck."""
    values = {f"sel{i}": (sel >> i) & 1 for i in range(4)}
    values.update(inv=0, centre=0, pd_en=0, clr=0)
    return "".join(deck.level(n, c.vdd, v) for n, v in values.items() if n not in driven)


# ---------------------------------------------------------------------------------------------
# Operating point of the centred core

# The taps deck starts its operating point from the centred core's (a .nodeset) with a plain
# Newton iteration. At ff, gmin stepping from zero overflowed a kit resistor's expression, and
# true gmin stepping then fell through to the transient operating point. The pump deck takes
# the .nodeset with the options of every deck, so that deck.run can retry it.
NEWTON_OPTIONS = ".options method=trap\n"

# The compare bench's decks solve with KLU: the same timepoints and edges as the default
# solver, and at ff about a fifth less factor and solve time
KLU = ".options klu\n"


def operating_point(c):
    """The centred core's node voltages as a .nodeset, and the CPU seconds it took."""
    text = ("model bench, operating point: dll_core, Vctrl centred\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + driver(c, 1 / F_TAPS, 1e-9)
            + deck.core()
            + held(c, 15, driven=("centre",))
            + deck.level("centre", c.vdd, 1)
            + deck.control("op\nprint all\n"))
    out, cpu = deck.run(c, "op", text)
    return nodeset(out), cpu


def nodeset(out):
    """A .nodeset of the core's nodes from ngspice's `print all` in `out`, less vcp_p and vcp_n."""
    values = deck.printed_core_nodes(out)
    if "xcore.vcm" not in values:
        raise FitError("the centred core's operating point printed no vcm")
    return deck.nodeset(values, [n for n in values if n not in ("xcore.vcp_p", "xcore.vcp_n")])


# ---------------------------------------------------------------------------------------------
# Deck 1: delay against vd

def taps_deck(c, initial, steps=STEPS, options=NEWTON_OPTIONS):
    T = 1 / F_TAPS
    saved = ["ext_clk", "int_clk"] + [f"xcore.t{k}_{s}" for k in TAPS for s in "pn"]
    parts = segments()
    # Hold vcp_p and vcp_n at vcm +- vd/2, as the line's tuning table holds the control
    # buffer's inputs. One transient from the centred core (vd = 0, the .nodeset's own point)
    # steps vd from point to point: an operating point at each point needed gmin stepping,
    # which overflowed a kit resistor's expression at ff and costs 2 CPU minutes there.
    hold = ["0 0"]
    for (t, _, _), vd in zip(parts, VD_POINTS):
        hold += [f"{t:.6g} {hold[-1].split()[1]}", f"{t + RAMP:.6g} {vd / 2:.5f}"]
    source = "pwl(" + " ".join(hold) + ")"
    stop = parts[-1][2]
    return ("model bench, taps: dll_core, mux on tap 16, Vctrl held\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + driver(c, T, 1e-9)
            + deck.core()
            + held(c, 15)
            + deck.held_about_vcm(source)
            + initial
            + deck.control(f"tran 2p {stop:.6g} 0 {T / steps:.6g}\n"
                      "wrdata taps.txt " + " ".join(f"v({n})" for n in saved)
                      + " v(xcore.vcp_p) v(xcore.vcp_n)\n", options))


def segments():
    """For each control point of the taps deck: when vd starts to move to it, when its reading
    may start and when vd moves on."""
    parts, t = [], 0.2e-9
    for i in range(len(VD_POINTS)):
        read = t + RAMP + SETTLE + (WARM if i == 0 else 0.0)
        parts.append((t, read, read + PATH))
        t = read + PATH
    return parts


def read_taps(c):
    """D_k at each control point, each from the first ext_clk edge SETTLE after vd reached
    it, and vd at that edge."""
    w = measure.read_wrdata(os.path.join(c.dir, "taps.txt"))
    t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
    taps = {k: measure.edges(t, w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"], 0.0, "rise",
                             hysteresis=0.08) for k in TAPS}
    vd = w["xcore.vcp_p"] - w["xcore.vcp_n"]
    rows = []
    for _, read, moves in segments():
        followed = ext[ext >= read]
        delays = fit.tap_delays(followed, taps, out, n=0)
        end = followed[0] + delays[16]
        if end > moves:
            raise FitError(f"int_clk's edge at {end * 1e9:.2f} ns comes after vd moves on at "
                           f"{moves * 1e9:.2f} ns")
        rows.append((delays, float(np.interp(followed[0], t, vd)), float(np.interp(end, t, vd))))
    return rows


def falling(rows):
    """Indices of the control points less an end point of the span beyond which the delay of
    some tap no longer falls as vd rises (at ff every tap's rises again from +0.3 to +0.45 V).
    Any other break in the order is left to the Line's own check."""
    keep = sorted(range(len(rows)), key=lambda i: rows[i][1])
    delay = lambda i: np.array([rows[i][0][k] for k in TAPS])
    if not np.all(delay(keep[-1]) < delay(keep[-2])):
        keep = keep[:-1]
    if not np.all(delay(keep[0]) > delay(keep[1])):
        keep = keep[1:]
    return sorted(keep)


# ---------------------------------------------------------------------------------------------
# Deck 2: PD and pump

def pump_setting(line):
    """A tap count and two periods in 2..4 ns that put int_clk PUMP_ERROR late and early with
    Vctrl centred, the tap count as near 8 as allows."""
    for k in sorted(range(4, 17), key=lambda k: (abs(k - 8), k)):
        d = line.delay(k, 0.0)
        for j in (1, 2, 3):
            late, early = (d - PUMP_ERROR) / j, (d + PUMP_ERROR) / j
            if late >= 2e-9 and early <= 4e-9:
                return k, (late, early)
    raise FitError(f"no tap count and period in 2..4 ns put int_clk +-{PUMP_ERROR * 1e12:.0f} ps off")


def pump_deck(c, line, initial, cycles=PUMP_CYCLES, options=deck.OPTIONS):
    taps, periods = pump_setting(line)
    fill = line.delay(16, 0.0) + 4e-9
    runs = ""
    for i, T in enumerate(periods):
        t_stop = fill + cycles * T
        high = T / 2 - 100e-12
        runs += (f"alter @vext[pulse] = [ 0 {c.vdd:.4f} 1n 100p 100p {high:.6g} {T:.6g} ]\n"
                 f"tran 2p {t_stop:.6g} 0 {T / 50:.6g}\n"
                 f"wrdata pump_{i}.txt v(ext_clk) v(int_clk) v(xcore.vcp_p) v(xcore.vcp_n) v(pd_en) v(ct)\n"
                 "destroy all\n")
    # centre holds Vctrl at the span's centre while the line fills; then centre falls and the
    # PD starts, as when the sequencer enters FINE
    step = (f"pwl(0 {{a}} {fill:.6g} {{a}} {fill + 50e-12:.6g} {{b}})")
    text = ("model bench, pump: dll_core, PD and pump from a known edge error\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + driver(c, periods[0], 1e-9)
            + deck.core()
            + held(c, taps - 1, driven=("centre", "pd_en"))
            + f"vcentre centre 0 {step.format(a=f'{c.vdd:.4f}', b='0')}\n"
            + f"vpd_en pd_en 0 {step.format(a='0', b=f'{c.vdd:.4f}')}\n"
            # twin of one loop capacitor, charged by a known current from 1 to 9 ns
            + "xtwin ct 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33\n"
            # A DC path for the operating point, which found ct floating and fell through to
            # the transient operating point. It takes 0.2 pA of the 40 uA.
            + "rtwin ct 0 1T\n"
            + f"itwin 0 ct pwl(0 0 1n 0 1.01n {TWIN_CURRENT:g} 9n {TWIN_CURRENT:g} 9.01n 0)\n"
            + initial
            + deck.control(runs, options))
    return text, taps, periods, fill


def read_pump(c, periods, fill):
    errors, changes, caps = [], [], []
    for i, T in enumerate(periods):
        w = measure.read_wrdata(os.path.join(c.dir, f"pump_{i}.txt"))
        t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
        ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
        out = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)
        ext = ext[ext > fill][PUMP_ARMING:]
        e, dvd = fit.per_cycle(t, w["xcore.vcp_p"] - w["xcore.vcp_n"], ext, out, T)
        errors.append(e)
        changes.append(dvd)
        caps.append(fit.capacitance(t, w["ct"], TWIN_CURRENT, 2e-9, 8e-9))
    return errors, changes, float(np.mean(caps))


# ---------------------------------------------------------------------------------------------
# Deck 3: the pump's current at every code

# The pump alone on the bias, as in the core, with ideal UP and DN pulses: for each code, the
# outputs centred while the code's masters settle, then four UP and four DN pulses of 500 ps at
# 400 MHz; the first pulse of each direction is left out (an idle cascode's source node takes
# part of its charge, doc/blocks/cp_bias.md). Before code 0, 30 cycles of reset pulses with the
# outputs free let the pump's P trim settle, as it does at lock: without them codes 0-2 read
# 2-4 % under code 3.
CODE_PERIOD = 2.5e-9
CODE_WIDTH = 500e-12
CODE_SETTLE = 60
CODE_PULSES = 4
CODE_START = 20e-9
CODE_WARM = (20, 50)


def code_cycle(code, n):
    """Start of cycle n (0-based) of `code`'s pulses."""
    span = CODE_SETTLE + 2 * CODE_PULSES
    return CODE_START + (code * span + CODE_SETTLE + n) * CODE_PERIOD


def codes_deck(c):
    span = CODE_SETTLE + 2 * CODE_PULSES
    stop = code_cycle(15, 2 * CODE_PULSES) + 0.5e-9

    def pwl(points):
        words = [f"{t:.6g} {v:.4f}" for t, v in points]
        lines = [" ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
        return "pwl(" + "\n+ ".join(lines) + ")"

    # sel bits, centre and the two pulse enables, switched at cycle starts while no pulse is on
    sel = {i: [(0.0, 0.0)] for i in range(4)}
    centre, up_on, dn_on = [(0.0, c.vdd)], [(0.0, 0.0)], [(0.0, 0.0)]
    warm = [CODE_START + n * CODE_PERIOD for n in CODE_WARM]
    reset_on = [(0.0, 0.0), (warm[0], 0.0), (warm[0] + 0.1e-9, 1.0), (warm[1], 1.0),
                (warm[1] + 0.1e-9, 0.0)]
    for code in range(16):
        begin = CODE_START + code * span * CODE_PERIOD
        release = code_cycle(code, 0)
        for i in range(4):
            level = c.vdd * ((code >> i) & 1)
            sel[i] += [(begin, sel[i][-1][1]), (begin + 0.1e-9, level)]
        if code == 0:
            centre += [(warm[0], c.vdd), (warm[0] + 0.1e-9, 0.0), (warm[1], 0.0),
                       (warm[1] + 0.1e-9, c.vdd)]
        else:
            centre += [(begin, centre[-1][1]), (begin + 0.1e-9, c.vdd)]
        centre += [(release, c.vdd), (release + 0.1e-9, 0.0)]
        middle = code_cycle(code, CODE_PULSES)
        end = code_cycle(code, 2 * CODE_PULSES)
        up_on += [(release, 0.0), (release + 0.1e-9, 1.0), (middle, 1.0), (middle + 0.1e-9, 0.0)]
        dn_on += [(middle, 0.0), (middle + 0.1e-9, 1.0), (end, 1.0), (end + 0.1e-9, 0.0)]
    first = CODE_START + (CODE_WARM[0] + 0.2) * CODE_PERIOD
    text = ("model bench, codes: dll_cp on dll_bias, ideal pulses at every code\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + "xbias ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win vcm vdd 0 dll_bias\n"
            + "xcp up upb dn dnb centre sel0 sel1 sel2 sel3 ib_cp vcm vcp_p vcp_n vdd 0 dll_cp\n"
            + f"vclk clk 0 pulse(0 1 {first:.6g} 40p 40p {CODE_WIDTH - 40e-12:.6g} {CODE_PERIOD:.6g})\n"
            + f"vup_on up_on 0 {pwl(up_on)}\n"
            + f"vdn_on dn_on 0 {pwl(dn_on)}\n"
            + f"vreset_on reset_on 0 {pwl(reset_on)}\n"
            + f"bup up 0 v = {c.vdd:.4f} * v(clk) * (v(up_on) + v(reset_on))\n"
            + f"bdn dn 0 v = {c.vdd:.4f} * v(clk) * (v(dn_on) + v(reset_on))\n"
            + f"bupb upb 0 v = {c.vdd:.4f} - v(up)\n"
            + f"bdnb dnb 0 v = {c.vdd:.4f} - v(dn)\n"
            + f"vcentre centre 0 {pwl(centre)}\n"
            + "".join(f"vsel{i} sel{i} 0 {pwl(sel[i])}\n" for i in range(4))
            + deck.control(f"tran 5p {stop:.6g} 0 50p\n"
                           "wrdata codes.txt v(vcp_p) v(vcp_n)\n"))
    return text


def read_codes(c, cap):
    """Icp (A) of each code from the codes deck's waveform."""
    w = measure.read_wrdata(os.path.join(c.dir, "codes.txt"))
    vd = w["vcp_p"] - w["vcp_n"]
    sample = 0.25e-9
    windows = {}
    for code in range(16):
        pairs = [(code_cycle(code, n) + sample, code_cycle(code, n + 1) + sample)
                 for n in range(2 * CODE_PULSES)]
        windows[code] = (pairs[1:CODE_PULSES], pairs[CODE_PULSES + 1:])
    return fit.code_currents(w.time, vd, windows, cap, CODE_WIDTH)


# ---------------------------------------------------------------------------------------------
# The model on the fits

def report_band(c, dll):
    """beta and the span position over every lock point the sequence reaches."""
    points, missing = beta_band(dll, band_frequencies())
    for f, mode, why in missing:
        note(f"{c.name}, {mode} {f / 1e6:.0f} MHz: {why}; not a lock point of the band")
    if not points:
        raise FitError("the sequence reaches no lock point: no beta band to give")
    low, high = min(points), max(points)
    near, far = min(points, key=lambda p: p[1]), max(points, key=lambda p: p[1])
    describe = lambda p: f"{p[5]} {p[2] / 1e6:.0f} MHz, {p[3]} taps, inv {p[4]}"
    note(f"{c.name}: {len(points)} lock points (wide 250-500 MHz every 10 MHz from both start "
         f"inversions, fallback 250 MHz); least beta {low[0]:.3f} ({describe(low)}, {low[1]:.1f} %), "
         f"largest {high[0]:.3f} ({describe(high)}, {high[1]:.1f} %)")
    note(f"{c.name}: lock points from {near[1]:.1f} % ({describe(near)}) to {far[1]:.1f} % "
         f"({describe(far)}) of the span")
    backs = sum(dll.sequence(1 / f, True, s).stepped_back for f in band_frequencies() for s in (0, 1))
    note(f"{c.name}: the search stepped back one tap at {backs} of {2 * len(band_frequencies())} wide starts")
    figure("beta_min", low[0])
    figure("beta_max", high[0])
    figure("lock_pos_min_pct", near[1])
    figure("lock_pos_max_pct", far[1])
    figure("beta_points", len(points))
    figure("beta_missing", len(missing))


def report(c, dll, cap):
    pump = dll.pump
    figure("icp_ua", pump.kcp * cap / 2 * 1e6)
    figure("mismatch_pct", pump.mismatch * 100)
    figure("dead_zone_ps", pump.dead_zone * 1e12)
    figure("pump_offset_ps", pump.drift / pump.kcp * 1e12)
    figure("loop_cap_pf", cap * 1e12)
    figure("td_c_ps", dll.line.cell_delay(0.0) * 1e12)

    for f, tag in ((250e6, "250"), (400e6, "400"), (500e6, "500")):
        point = dll.lock_point(1 / f)
        if point is None:
            note(f"{c.name}, {tag} MHz: the model finds no lock point")
            continue
        k, inv, vd, gain, m = point
        figure(f"taps_{tag}", k)
        figure(f"inv_{tag}", inv)
        figure(f"vd_{tag}", vd)
        figure(f"gain_{tag}_ps_per_v", gain * 1e12)
        figure(f"beta_{tag}", dll.beta(k, vd))
        figure(f"m_{tag}", m)

    for f, tag, wide in ((250e6, "250", True), (500e6, "500", True), (250e6, "fallback_250", False)):
        cycles, outcome = dll.lock_time(1 / f, wide)
        if not outcome.locked:
            note(f"{c.name}, {tag}: the sequence ends in FAIL ({outcome.fail}) at "
                 f"{outcome.taps} taps, inv {outcome.inv}; printed as {FAILED} cycles")
        else:
            note(f"{c.name}, {tag}: {outcome.taps} taps, inv {outcome.inv}, "
                 f"{outcome.fine_edges} divided cycles in FINE")
        figure(f"lock_cycles_{tag}", cycles)

    # the longest lock over the whole range, for the datasheet
    worst = max((dll.lock_time(1 / f)[0], f) for f in frequency_grid())
    note(f"{c.name}: longest lock over 250-500 MHz at {worst[1] / 1e6:.0f} MHz")
    figure("lock_cycles_range_max", worst[0])

    # bandwidth at every lock point the search reaches, and fallback's at 250 MHz, whether or
    # not FINE then locks there: a loop too fast to settle fails to lock, and its bandwidth
    # must not drop out of the largest
    betas = []
    for f in frequency_grid():
        point = dll.lock_point(1 / f, reached=True)
        if point is not None:
            betas.append((dll.beta(point[0], point[2]), f, point[0]))
    point = dll.lock_point(1 / 250e6, wide=False, reached=True)
    if point is not None:
        betas.append((dll.beta(point[0], point[2]), 250e6, point[0]))
    if not betas:
        raise FitError("no lock point over 250-500 MHz: no bandwidth to give")
    b, f, k = max(betas)
    note(f"{c.name}: largest beta {b:.3f} at {f / 1e6:.0f} MHz, {k} taps; "
         f"{len(betas)} lock points on the 1 % grid")
    figure("bw_ratio_max", loop.bandwidth_ratio(b))
    steepest = max(dll.beta(16, v) for v in np.linspace(*dll.line.span, 91))
    figure("bw_ratio_span_max", loop.bandwidth_ratio(steepest))


# ---------------------------------------------------------------------------------------------
# compare: the transistor loop started in lock against the model

F_COMPARE = 400e6
F_STEP = 416e6
PHASE_STEP = 100e-12
PHASE_CYCLES = 50
FREQUENCY_CYCLES = 40
# The frequency step's response is taken against the mean of the 16 cycles before it
FREQUENCY_BASE = 16
COMPARE_STEPS = 50
EDGE = 50e-12
ALIGN = 5e-12
# The settling test runs every 8 cycles, and a loop not settled after 160 fails the bench
CHECK_CYCLES = 8
SETTLE_LIMIT = 160
# The started-in-lock benches' tolerances, without the lock runs' chgtol of 1e-13. That one
# damps the pump's common-mode loop, moved the edges 5 ps in 25 cycles at ff and saved no
# time there (doc/notes/compare-settling.md).
COMPARE_OPTIONS = inlock.OFFSET_OPTIONS + KLU


def split_core():
    """dll_core with the PD's ref on a port of its own, pd_ref, read from spice/dll_core.spice.

    The phase step must reach the PD alone while the receiver's input stays as it was; the core
    ties both to ext_clk, so the bench renames that one connection and changes nothing else.
    """
    with open(os.path.join(deck.ROOT, "spice", "dll_core.spice")) as file:
        text = file.read()
    header = ".subckt dll_core ext_clk "
    pd = "\nxpd ext_clk int_clk "
    end = ".ends dll_core"
    if text.count(header) != 1 or text.count(pd) != 1 or text.count(end) != 1:
        raise FitError("spice/dll_core.spice: the subcircuit line or the PD's instance has changed; "
                       "the compare bench cannot give the PD a ref of its own")
    return (text.replace(header, ".subckt dll_core_pd_ref pd_ref ext_clk ")
            .replace(pd, "\nxpd pd_ref int_clk ").replace(end, ".ends dll_core_pd_ref"))


def pulse(vdd, delay, period):
    """The parameters of a clock source with 50 ps edges, high half of each cycle, first rising
    at `delay`."""
    return f"0 {vdd:.4f} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g}"


def clock(name, vdd, delay, period):
    """A source into node `name`_src and the bench's two kit inverters from there to `name`."""
    return (f"v{name} {name}_src 0 pulse({pulse(vdd, delay, period)})\n"
            + deck.driven(name, f"{name}_src"))


def retime(name, vdd, delay, period):
    """The ngspice command that gives clock `name` a new first edge and period."""
    return f"alter @v{name}[pulse] = [ {pulse(vdd, delay, period)} ]"


def compare_edges(m, settle_cycles):
    """The sources' rising edges for ext_clk and pd_ref, and the indices of the first edge
    with the PD on, of the phase step and of the frequency step: pd_en low for m + 2 cycles,
    the loop settling, then the phase step on pd_ref alone, then 400 -> 416 MHz on both."""
    T, T2 = 1 / F_COMPARE, 1 / F_STEP
    start = m + 3
    step = start + settle_cycles
    freq = step + PHASE_CYCLES
    total = freq + FREQUENCY_CYCLES + 2
    first = T / 2
    ext = [first + n * T if n <= freq else first + freq * T + (n - freq) * T2 for n in range(total)]
    ref = [t + (PHASE_STEP if n >= step else 0.0) for n, t in enumerate(ext)]
    return np.array(ext), np.array(ref), start, step, freq


def quiet(n):
    """A quarter period before 400 MHz edge n, when both clocks are low, with or without the
    phase step: the time to stop the run and retime a source."""
    T = 1 / F_COMPARE
    return T / 2 + n * T - T / 4


def compare_deck(c, preset):
    T = 1 / F_COMPARE
    t_on = quiet(preset.latency + 3) - T / 4
    saved = ["pd_ref", "ext_clk", "int_clk", "xcore.vcp_p", "xcore.vcp_n"]
    return ("model bench, compare: transistor loop started in lock, phase step on the PD's ref\n"
            + c.includes()
            + split_core()
            + deck.DRIVER
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + clock("ext_clk", c.vdd, T / 2, T)
            + clock("pd_ref", c.vdd, T / 2, T)
            + "xcore pd_ref ext_clk int_clk inv sel0 sel1 sel2 sel3 centre pd_en clr\n"
            + "+ early late lag lead alive clk_div vdd 0 dll_core_pd_ref\n"
            + "cport int_clk 0 50f\n"
            + inlock.held(preset.taps, preset.inv,
                          f"pwl(0 0 {t_on:.6g} 0 {t_on + 50e-12:.6g} {c.vdd:.4f})", c.vdd)
            + inlock.preset_ic(preset.vd, preset.cm)
            + COMPARE_OPTIONS
            + ".save " + " ".join(f"v({n})" for n in saved) + "\n"
            + ".end\n"), saved


def process_cpu(pid):
    """CPU seconds a running process has used so far."""
    with open(f"/proc/{pid}/stat") as file:
        fields = file.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class CompareRun:
    """The transistor loop in one ngspice process in pipe mode, stopped between edges to test
    its settling and to retime the clocks."""

    def __init__(self, c, preset):
        self.c, self.preset = c, preset
        self.period = 1 / F_COMPARE
        self.start = preset.latency + 3
        text, self.saved = compare_deck(c, preset)
        self.spice = inlock.Ngspice(c, "compare", text)
        cycles = self.start + SETTLE_LIMIT + PHASE_CYCLES + FREQUENCY_CYCLES + 4
        self.spice.command(f"stop when time > {quiet(self.start):.6g}\n"
                           f"tran 2p {cycles * self.period:.6g} 0 {self.period / COMPARE_STEPS:.6g}")

    def run_to(self, t_stop):
        self.spice.command(f"delete all\nstop when time > {t_stop:.6g}\nresume")

    def waveforms(self):
        path = os.path.join(self.c.dir, "compare.txt")
        self.spice.command(f"wrdata {path} " + " ".join(f"v({n})" for n in self.saved))
        return measure.read_wrdata(path)

    def errors(self, count):
        """The edge errors of the first `count` pd_ref edges from the loop's closing, and the
        pump's common mode at those edges."""
        w = self.waveforms()
        ref, out = edges_of(w, self.c.vdd)
        ref = ref[self.start:self.start + count]
        cm = np.interp(ref, w.time, (w["xcore.vcp_p"] + w["xcore.vcp_n"]) / 2)
        return measure.phase_error(ref, out, period=self.period), cm

    def settle(self):
        """Run until the loop meets the started-in-lock settling test (`inlock.settled` with
        `inlock.cm_settled`), testing first after `inlock.settle_needed` cycles and then every
        CHECK_CYCLES, or until SETTLE_LIMIT; returns (settled, cycles, largest window
        difference, the common mode's travel still to come)."""
        needed = inlock.settle_needed(self.preset.beta)
        cycles = min(needed, SETTLE_LIMIT)
        while True:
            self.run_to(quiet(self.start + cycles))
            errors, cm = self.errors(cycles)
            full = inlock.settle_window(self.preset.beta, errors)
            window = min(full, cycles // inlock.SETTLE_WINDOWS)
            edge_ok, diff = inlock.settled(errors, window)
            cm_ok, travel = inlock.cm_settled(cm, window)
            ok = edge_ok and cm_ok and cycles >= needed and window == full
            if ok or cycles >= SETTLE_LIMIT:
                return ok, cycles, diff, travel
            cycles = min(cycles + CHECK_CYCLES, SETTLE_LIMIT)

    def steps(self, settle_cycles):
        """The phase step on pd_ref alone, then 400 -> 416 MHz on both clocks; returns the
        waveforms."""
        vdd, T = self.c.vdd, self.period
        ext, _, _, _, freq = compare_edges(self.preset.latency, settle_cycles)
        self.spice.command(retime("pd_ref", vdd, T / 2 + PHASE_STEP, T))
        self.run_to(quiet(freq))
        self.spice.command(retime("ext_clk", vdd, ext[freq], 1 / F_STEP) + "\n"
                           + retime("pd_ref", vdd, ext[freq] + PHASE_STEP, 1 / F_STEP))
        self.run_to(ext[-1] + T / 2)
        return self.waveforms()


def edges_of(w, vdd):
    """pd_ref's and int_clk's rising edges."""
    half, hyst = vdd / 2, 0.2 * vdd
    return (measure.edges(w.time, w["pd_ref"], half, "rise", hysteresis=hyst),
            measure.edges(w.time, w["int_clk"], half, "rise", hysteresis=hyst))


def compare(c, dll):
    """The transistor run and the comparison; returns (CPU seconds, settled)."""
    preset = inlock.pre_run(c, 1 / F_COMPARE, tag="compare_pre")
    run = CompareRun(c, preset)
    settled, cycles, diff, travel = run.settle()
    figure("settle_ps", diff * 1e12)
    figure("settle_cm_mv", travel * 1e3)
    figure("settle_cycles", cycles)
    note(f"compare: {'settled' if settled else 'NOT SETTLED'} after {cycles} cycles, "
         f"{process_cpu(run.spice.process.pid) / 60:.2f} CPU minutes into the transistor run")
    w = run.steps(cycles)
    cpu = run.spice.close()
    note(f"compare: transistor run {cpu / 60:.2f} CPU minutes, pre-run {preset.cpu / 60:.2f}")
    figure("timepoints", run.spice.work.timepoints + preset.timepoints)
    figure("newton_iterations", run.spice.work.iterations + preset.iterations)
    read_compare(c, dll, preset, cycles, w)
    return cpu + preset.cpu, settled


def read_compare(c, dll, preset, settle_cycles, w):
    """Print the compare figures from the transistor run's waveforms `w`, the model at the
    transistor loop's codes and vd."""
    T = 1 / F_COMPARE
    k, inv = preset.taps, preset.inv
    ext, ref, start, step, freq = compare_edges(preset.latency, settle_cycles)
    t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
    ref_edges, out = edges_of(w, c.vdd)
    ext_edges = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    if ref_edges.size != ref.size or ext_edges.size != ext.size:
        raise measure.MeasureError(f"pd_ref and ext_clk show {ref_edges.size} and {ext_edges.size} "
                                   f"rising edges, the sources drew {ref.size}")
    # pd_ref's edges follow its source's by the driver's delay. ext_clk's do not serve as the
    # reference here: they moved 4.4 ps with int_clk's timing at tt (the window's samplers).
    # The 5 ps allow for edges read between coarse timepoints.
    drift = ref_edges - ref
    drift -= drift[:step].mean()
    if np.abs(drift).max() > ALIGN:
        raise measure.MeasureError(f"pd_ref's edges move up to {np.abs(drift).max() * 1e12:.1f} ps "
                                   "against its source's besides the step")
    skew = float((ref_edges - ext_edges)[:step].mean())
    errors = measure.phase_error(ref_edges[start:freq + FREQUENCY_CYCLES], out, period=T)
    errors = np.concatenate([np.full(start, np.nan), errors])

    base = errors[step - inlock.settle_window(preset.beta):step].mean()
    vd_lock = float(np.interp(ref_edges[step], t, w["xcore.vcp_p"] - w["xcore.vcp_n"]))

    # phase step: the model at the transistor loop's codes and vd, pump gain of the error's sign
    gain = dll.line.gain(k, vd_lock)
    m = loop.latency(dll.line.delay(k, vd_lock), T)
    b = dll.pump.dn * gain
    measured = errors[step:step + PHASE_CYCLES] - base
    model = loop.first_order(0.0, b, m, PHASE_CYCLES, step=-PHASE_STEP)
    step_error = fit.step_error(model, measured, PHASE_STEP)

    # frequency step: the needed delay from the edges themselves, the line holding j of them
    j = round(dll.line.delay(k, vd_lock) / T + inv / 2)
    falls = ext[:-1] + np.diff(ext) / 2
    source = falls if inv else ext[:-1]
    needed = fit.needed_delays(ref, source, j, freq, FREQUENCY_CYCLES)
    settled_f = errors[freq - FREQUENCY_BASE:freq].mean()
    measured_f = errors[freq:freq + FREQUENCY_CYCLES] - settled_f
    b_f = dll.pump.up * gain
    model_f = loop.track(needed, b_f, m, delay0=needed[0])
    swing = abs(needed[-1] - needed[0])
    freq_error = fit.step_error(model_f, measured_f, swing)

    note(f"{c.name}: transistor loop at {k} taps, inv {inv}, preset vd {preset.vd * 1e3:+.1f} mV, "
         f"vd {vd_lock * 1e3:+.1f} mV before the step; model beta {b:.4f} (dn), {b_f:.4f} (up), "
         f"m = {m} (pre-run's m = {preset.latency}); error before the step {base * 1e12:+.1f} ps")
    note("phase step, cycle: transistors / model (ps): " + " ".join(
        f"{n}:{measured[n] * 1e12:.0f}/{model[n] * 1e12:.0f}" for n in range(0, PHASE_CYCLES, 3)))
    note("frequency step, cycle: transistors / model (ps): " + " ".join(
        f"{n}:{measured_f[n] * 1e12:.0f}/{model_f[n] * 1e12:.0f}" for n in range(0, FREQUENCY_CYCLES, 3)))
    with open(os.path.join(c.dir, "compare_response.json"), "w") as file:
        json.dump({"corner": c.name, "taps": k, "inv": inv, "m": m, "beta": b,
                   "phase_ps": {"transistors": list(measured * 1e12), "model": list(model * 1e12)},
                   "frequency_ps": {"transistors": list(measured_f * 1e12),
                                    "model": list(model_f * 1e12)}}, file, indent=1)
    figure("m", m)
    figure("beta", b)
    figure("ref_skew_ps", skew * 1e12)
    figure("step_error_pct", step_error)
    figure("freq_step_peak_ps", np.abs(measured_f).max() * 1e12)
    figure("freq_step_model_peak_ps", np.abs(model_f).max() * 1e12)
    figure("freq_step_error_pct", freq_error)


def main():
    c = deck.Corner()
    comparing = sys.argv[1:] == ["compare"]
    if sys.argv[1:] not in ([], ["compare"]):
        sys.exit("usage: model_bench.py [compare]")
    counts = sequence.load_counts()

    start, cpu_op = operating_point(c)
    if comparing:
        taps = taps_deck(c, start, COMPARE_TAPS_STEPS, NEWTON_OPTIONS + KLU)
    else:
        taps = taps_deck(c, start)
    _, cpu_taps = deck.run(c, "taps", taps)
    cpu_taps += cpu_op
    rows = read_taps(c)
    drift = max(abs(end - begin) for _, begin, end in rows)
    note(f"{c.name}: vd moved at most {drift * 1e3:.1f} mV while an edge crossed the line")
    kept = falling(rows)
    if len(kept) < len(rows):
        dropped = [f"{rows[i][1]:+.2f}" for i in range(len(rows)) if i not in kept]
        note(f"{c.name}: the delay stops falling towards the span's end; the model's span leaves "
             f"out vd = {', '.join(dropped)} V (D_16: "
             + ", ".join(f"{row[0][16] * 1e12:.0f}" for row in rows) + " ps)")
    rows = [rows[i] for i in kept]
    starts = [begin for _, begin, _ in rows]
    line = fit.line(starts, [row[0] for row in rows])
    note(f"{c.name}: vd at the control points (V): " + " ".join(f"{v:+.3f}" for v in starts))
    for k in (1, 4, 8, 16):
        note(f"{c.name}: D_{k} (ps): " + " ".join(f"{line.delay(k, v) * 1e12:.0f}" for v in starts))

    if comparing:
        text, taps, periods, fill = pump_deck(c, line, start, COMPARE_PUMP_CYCLES, deck.OPTIONS + KLU)
    else:
        text, taps, periods, fill = pump_deck(c, line, start)
    note(f"{c.name}: pump deck at {taps} taps, periods " + ", ".join(f"{T * 1e12:.0f}" for T in periods) + " ps")
    _, cpu_pump = deck.run(c, "pump", text)
    errors, changes, cap = read_pump(c, periods, fill)
    pump, resolution = fit.pump(np.concatenate(errors), np.concatenate(changes))
    note(f"{c.name}: kcp up {pump.up:.4g} V/s, dn {pump.dn:.4g} V/s, drift {pump.drift * 1e6:.1f} uV "
         f"a cycle; smallest error sampled {resolution * 1e12:.1f} ps")
    figure("dead_zone_resolution_ps", resolution * 1e12)
    _, cpu_codes = deck.run(c, "codes", codes_deck(c))
    alone = read_codes(c, cap)
    pump = dataclasses.replace(pump, icp_by_taps=fit.icp_by_taps(alone, taps, pump.kcp * cap / 2))
    note(f"{c.name}: Icp by tap count (uA), scaled to the core's {taps} taps: "
         + " ".join(f"{k}:{i * 1e6:.1f}" for k, i in sorted(pump.icp_by_taps.items())))
    for k in (4, 8, 16):
        figure(f"icp_k{k}_ua", pump.icp_by_taps[k] * 1e6)

    dll = Dll(line, pump, Window(WINDOW_RATIO * line.cell_delay(0.0)), counts,
              icp_by_taps=pump.icp_by_taps, cap=cap)
    cpu = cpu_taps + cpu_pump + cpu_codes
    report(c, dll, cap)
    if not comparing:
        report_band(c, dll)
    note(f"{c.name}: the model's decks took {cpu / 60:.2f} CPU minutes")
    settled = True
    if not comparing:
        cpu += noise_line.line_jitter(c, dll, start)
    if comparing:
        more, settled = compare(c, dll)
        cpu += more
    figure("cpu_minutes", cpu / 60)
    if not settled:
        sys.exit(f"compare: the transistor loop did not settle to {inlock.SETTLE_TOL * 1e12:.0f} ps "
                 f"within {SETTLE_LIMIT} cycles; its figures pass no row")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, FitError) as error:
        sys.exit(f"model: {error}")
