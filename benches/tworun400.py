#!/usr/bin/env python3
"""tworun400: the 400 MHz lock in two runs, at one corner."""

import copy
import math
import os
import re
import resource
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import inlock                                # noqa: E402
import lockcheck                             # noqa: E402
import loop400                               # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402

F_REF = 400e6
T = 1 / F_REF
FIRST_EDGE = T / 2              # ext_clk's first rising edge at its source
VD_POINTS = (0.30, 0.15, 0.0, -0.15, -0.30)
TAPS = range(1, 17)
FIT_TAPS = range(4, 17)         # the tap counts the search visits
READ_EDGE = 2                   # the ext_clk edge whose way through the line is read
SWING = 0.4
TUNE_STEPS = 100                # T/100: delays read to a picosecond
BEHAV = ("dll_line", "dll_mux16", "dll_cml2cmos", "dll_div8")
START_OFFSET = 40e-12           # the transistor runs' starts, either side of their lock point
CYCLES = 10
ERROR_LIMIT = 80e-12
HELD_STEPS = 100
TIGHT_STEPS = 400
# The tuning and hybrid decks start their operating point from the centred core's voltages
# (a .nodeset) with a plain Newton iteration, which at ss converges at once. Where it fails,
# true gmin stepping falls through to source stepping.
NEWTON_OPTIONS = ".options method=trap gminsteps=20\n"
# The settling run takes loop400's charge tolerance and reltol 2e-3, which saves 15 % of the
# hybrid's Newton iterations. On the transistor loop reltol 2e-3 (with abstol and vntol also
# loosened) moved int_clk's edges by at most 1.5 ps over the first 60 ns.
LOCK_OPTIONS = ".options method=trap gminsteps=20 chgtol=1e-13 reltol=2e-3\n"
# At ff (-40 C) the plain iteration from the centred core's voltages fails on every tuning deck
# with the pump preset, and so do true gmin and source stepping after it. Such decks then start
# from zero with dynamic gmin stepping, as the started-in-lock benches do, and the first failure
# switches every later deck of its kind in the run over.
ZERO_OPTIONS = {NEWTON_OPTIONS: deck.OPTIONS,
                LOCK_OPTIONS: deck.OPTIONS + ".options chgtol=1e-13 reltol=2e-3\n"}
# The held runs always start from zero: their preset common mode lies some 45 mV below vcm
# (ss), where the centred core's voltages lead nowhere but source stepping, which failed on
# one of them, while dynamic gmin stepping from zero took 639 iterations.
HELD_OPTIONS = deck.OPTIONS
TIGHT_OPTIONS = deck.OPTIONS + ".options reltol=1e-4 chgtol=1e-15\n"
from_zero = False
# The hybrid decks (Vctrl centred, no preset) fall back in the same way, on their own.
hybrid_from_zero = False
TIGHT_CYCLES = 4                # cycles after pd_en rises that the tighter run repeats
SAVED_TUNE = (["ext_clk", "int_clk", "clk_div", "xcore.rx_p", "xcore.rx_n", "xcore.mux_p",
               "xcore.mux_n", "xcore.vctrl", "xcore.vctrlb"] + inlock.DETECTOR_INPUTS
              + [f"xcore.t{k}_{s}" for k in TAPS for s in "pn"])


def clock(c):
    return inlock.driver(c.vdd, T, FIRST_EDGE)


def op_failed(log):
    """True when ngspice's operating point gave up: after failed source stepping it goes on
    from a wrong state (vcm at 2.7 V in one hybrid deck at ss) and prints no error."""
    return "source stepping failed" in log


def checked(c, name):
    """Stop the bench if the deck c.dir/name.log ran from a failed operating point."""
    with open(os.path.join(c.dir, name + ".log")) as f:
        if op_failed(f.read()):
            sys.exit(f"{name}: the operating point failed (source stepping), so the run is void")


def run(c, name, text):
    out, cpu = deck.run(c, name, text)
    if op_failed(out):
        sys.exit(f"{name}: the operating point failed (source stepping), so the run is void")
    return out, cpu


def preset_run(c, name, make, nodeset):
    """Run the deck make(options, nodeset), which has the pump preset, from the centred core's
    voltages, or from zero once that has failed in this run."""
    global from_zero
    if not from_zero:
        out, cpu = deck.run(c, name, make(NEWTON_OPTIONS, nodeset))
        if not op_failed(out):
            return out, cpu
        from_zero = True
        note(f"{name}: no operating point from the centred core's voltages; this and every later "
             "tuning deck start from zero")
    else:
        cpu = 0.0
    out, used = run(c, name, make(ZERO_OPTIONS[NEWTON_OPTIONS], ""))
    return out, cpu + used


def held(c, taps, centre=0):
    text = inlock.held(taps, 0, vdd=c.vdd)
    return text.replace(deck.level("centre", c.vdd, 0), deck.level("centre", c.vdd, centre))


def control(c, name, stop, steps, saved):
    return deck.transient(saved, stop, T / steps, f"{name}.txt")


# ---------------------------------------------------------------------------------------------
# Tuning table

def operating_point(c):
    """The bias's vcm at this corner and every core node's voltage as a .nodeset, for the
    transistor decks and (the four replaced blocks left out) for the hybrid decks, from an
    operating point of the transistor core with Vctrl centred."""
    text = ("tworun400: operating point\n" + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n" + "vext_clk ext_clk 0 0\n" + deck.core()
            + held(c, 16, centre=1)
            + deck.OPTIONS
            + ".control\nset num_threads=1\nop\nprint all\n" + deck.DONE + ".endc\n.end\n")
    out, cpu = run(c, "op", text)
    values = deck.printed_core_nodes(out)
    if "xcore.vcm" not in values:
        sys.exit("the operating point printed no vcm")
    inside = tuple(f"xcore.{x}." for x in ("xline", "xmux", "xc2c", "xdiv"))
    return (values["xcore.vcm"], deck.nodeset(values, values),
            deck.nodeset(values, [n for n in values if not n.startswith(inside)]), cpu)


def tune_deck(c, name, vcm, vd, options, nodeset):
    stop = FIRST_EDGE + READ_EDGE * T + 8e-9
    return (f"tworun400 tuning: open loop, 16 taps, vd = {vd:+.3f} V\n" + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n" + clock(c) + deck.core()
            + held(c, 16)
            + inlock.preset_ic(vd, vcm) + nodeset
            + options + control(c, name, stop, TUNE_STEPS, SAVED_TUNE))


def read_path(c, name):
    """One tuning transient's path, read from its wrdata (path_delays)."""
    return path_delays(measure.read_wrdata(os.path.join(c.dir, name + ".txt")), c.vdd, name)


def path_delays(w, vdd, name):
    """The receiver's delay, each tap's delay after the receiver, the mux's and the output
    buffer's delays (all in s), read on ext_clk's rising edge READ_EDGE; each tap's crossing
    after the falling edge that follows it (`fall`, from that edge, receiver included) and the
    time from the rising to the falling edge (`half`); and vctrl, vctrlb over the last cycle."""
    t, half, hyst = w.time, vdd / 2, 0.2 * vdd

    def after(signal, when, kind="rise", level=0.0, band=0.2 * SWING):
        found = measure.edges(t, signal, level, kind, hysteresis=band)
        found = found[found > when]
        if found.size == 0:
            raise measure.MeasureError(f"{name}: no {'rising' if kind == 'rise' else 'falling'} "
                                       f"edge after {when * 1e9:.3f} ns")
        return found[0]

    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    if ext.size <= READ_EDGE:
        raise measure.MeasureError(f"{name}: ext_clk has {ext.size} rising edges")
    start = ext[READ_EDGE]
    rx = after(w["xcore.rx_p"] - w["xcore.rx_n"], start)
    taps, last = [], rx
    for k in TAPS:
        last = after(w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"], last)
        taps.append(last - rx)
    mux = after(w["xcore.mux_p"] - w["xcore.mux_n"], last)
    out = after(w["int_clk"], mux, level=half, band=hyst)
    mux_delay = mux - last

    down = after(w["ext_clk"], start, "fall", half, hyst)
    fall, last = [], down
    for k in TAPS:
        last = after(w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"], last, "fall")
        fall.append(last - down)
    end = t >= t[-1] - T
    return dict(rx=rx - start, taps=np.array(taps), mux=mux_delay, c2c=out - mux,
                fall=np.array(fall), half=down - start,
                vctrl=float(w["xcore.vctrl"][end].mean()), vctrlb=float(w["xcore.vctrlb"][end].mean()))


def line_fit(taps):
    """Least-squares cell delay and offset over the searched tap counts: taps[k-1] = a + k td."""
    k = np.array(FIT_TAPS, dtype=float)
    td, a = np.polyfit(k, taps[k.astype(int) - 1], 1)
    return td, a


def divider_delay(c):
    """The divider alone: clk_div's rising edge after the ext_clk edge that causes it."""
    stop = FIRST_EDGE + 20 * T
    text = ("tworun400 tuning: the divider\n" + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n" + clock(c)
            + "xdiv ext_clk clk_div vdd 0 dll_div8\n"
            + deck.OPTIONS + control(c, "divider", stop, TUNE_STEPS, ["ext_clk", "clk_div"]))
    _, cpu = run(c, "divider", text)
    w = measure.read_wrdata(os.path.join(c.dir, "divider.txt"))
    half, hyst = c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(w.time, w["ext_clk"], half, "rise", hysteresis=hyst)
    div = measure.edges(w.time, w["clk_div"], half, "rise", hysteresis=hyst)
    div = div[div > ext[1]]
    if div.size < 2:
        raise measure.MeasureError("the divider gave fewer than two rising edges in 20 cycles")
    gaps = np.diff(div)
    if (np.abs(gaps - 8 * T) > 0.05 * T).any():
        raise measure.MeasureError(f"the divider's period is not 8 T: {gaps * 1e9} ns")
    cause = ext[np.searchsorted(ext, div) - 1]
    return float(np.mean(div - cause)), cpu


# ---------------------------------------------------------------------------------------------
# Behavioural blocks fitted to the table

def control_fit(vctrl, vctrlb, centre):
    """The behavioural line's threshold and k2/k1 from the table's control voltages: k2/k1 puts
    vd_eq = 0 at the centre point, and of the thresholds that keep every point's vd_eq monotone
    and 0.05 V inside the model's +-0.4 V clamps, the one that spreads them widest is taken."""
    vctrl, vctrlb = np.asarray(vctrl), np.asarray(vctrlb)
    best, best_spread = None, 0.0
    for vt in np.arange(0.0, min(vctrl.min(), vctrlb.min()) - 0.05, 0.005):
        ratio = 3 * (vctrlb[centre] - vt) ** 2 / (vctrl[centre] - vt) ** 2
        x = vd_equivalent(vctrl, vctrlb, vt, ratio)
        spread = x.max() - x.min()
        if np.abs(x).max() <= 0.35 and (np.diff(x) < 0).all() and spread > best_spread:
            best, best_spread = (float(vt), float(ratio)), spread
    if best is None:
        sys.exit("no threshold keeps the control voltages inside the behavioural line's range")
    return best


def vd_equivalent(vctrl, vctrlb, vt, ratio):
    """The behavioural line's vd_eq: 0.4 - 1.6 I1 / (I1 + I2), I1 = k1 (vctrlb - vt)^2 and
    I2 = k2 (vctrl - vt)^2 with k2 = ratio k1."""
    i1 = np.maximum(np.asarray(vctrlb) - vt, 0) ** 2
    i2 = ratio * np.maximum(np.asarray(vctrl) - vt, 0) ** 2
    return np.clip(0.4 - 1.6 * i1 / (i1 + i2 + 1e-30), -0.4, 0.4)


def set_params(text, values, where, line_start=""):
    """Each `key=value` set anew, on the one line (of those starting `line_start`) that holds it."""
    lines = text.splitlines(keepends=True)
    for key, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){key}=[^\s)]+")
        hits = [i for i, line in enumerate(lines) if line.startswith(line_start) and pattern.search(line)]
        if len(hits) != 1 or len(pattern.findall(lines[hits[0]])) != 1:
            sys.exit(f"{where}: parameter {key} is not found exactly once")
        lines[hits[0]] = pattern.sub(f"{key}={value}", lines[hits[0]])
    return "".join(lines)


def write_behav(c, fit):
    """The four behavioural blocks with the fitted values, into the run folder."""
    values = {
        "dll_line": ("+ params:", {"tdc": f"{fit['tdc']:.6g}", "vt": f"{fit['vt']:.4f}",
                                   "k1": "220u", "k2": f"{220e-6 * fit['ratio']:.6g}",
                                   "a1": f"{fit['a1']:.6g}", "a2": f"{fit['a2']:.6g}",
                                   "a3": f"{fit['a3']:.6g}"}),
        "dll_mux16": ("+ params:", {"td": f"{fit['mux']:.5g}"}),
        "dll_cml2cmos": ("+ params:", {"td": f"{fit['c2c']:.5g}"}),
        "dll_div8": (".model div_8", {"rise_delay": f"{fit['div']:.4g}", "fall_delay": f"{fit['div']:.4g}"}),
    }
    paths = []
    for block in BEHAV:
        source = os.path.join(deck.ROOT, "benches", "behav", block + ".spice")
        line_start, new = values[block]
        with open(source) as f:
            text = set_params(f.read(), new, source, line_start)
        path = os.path.join(c.dir, f"behav_{block}.spice")
        with open(path, "w") as f:
            f.write(text)
        paths.append(path)
    return paths




def hybrid_corner(c, fit, nodeset):
    """A corner whose netlist has the four blocks behavioural and the other six in transistors."""
    with open(c.netlist) as f:
        text = deck.without_subckts(f.read(), BEHAV)
    text += "".join(f".include {p}\n" for p in write_behav(c, fit)) + nodeset
    hybrid = copy.copy(c)
    hybrid.netlist = os.path.join(c.dir, "hybrid_netlist.spice")
    with open(hybrid.netlist, "w") as f:
        f.write(text)
    return hybrid


def cubic_fit(x, y):
    """y = y0 (1 + a1 x + a2 x^2 + a3 x^3): y0, a1, a2, a3."""
    a3, a2, a1, a0 = np.polyfit(x, y, 3)
    return a0, a1 / a0, a2 / a0, a3 / a0


def line_alone(c, fit, table, name):
    """The behavioural line by itself, fed a CML edge pair, its controls held at each table
    point's vctrl and vctrlb: the model's cell delay at each point, one transient a point."""
    line = write_behav(c, fit)[0]
    taps = " ".join(f"t{k}_p t{k}_n" for k in TAPS)
    runs = ""
    for i, p in enumerate(table):
        runs += (f"alter vctrl dc = {p['vctrl']:.6f}\nalter vctrlb dc = {p['vctrlb']:.6f}\n"
                 f"tran 1p {FIRST_EDGE + T + 8e-9:.6g} 0 {T / TUNE_STEPS:.6g}\n"
                 f"wrdata {name}_{i}.txt " + " ".join(f"v(t{k}_p) v(t{k}_n)" for k in TAPS) + "\n"
                 "destroy all\n")
    high = c.vdd - SWING
    text = (f"tworun400: the fitted behavioural line alone\n.include {line}\n"
            f"vdd vdd 0 {c.vdd:.4f}\nvctrl vctrl 0 1\nvctrlb vctrlb 0 1\n"
            f"vin_p in_p 0 pulse({high:.4f} {c.vdd:.4f} {FIRST_EDGE:.6g} 60p 60p {T / 2 - 60e-12:.6g} {T:.6g})\n"
            f"vin_n in_n 0 pulse({c.vdd:.4f} {high:.4f} {FIRST_EDGE:.6g} 60p 60p {T / 2 - 60e-12:.6g} {T:.6g})\n"
            f"xline in_p in_n {taps} vctrl vctrlb ib vdd 0 dll_line\n"
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + runs + deck.DONE + ".endc\n.end\n")
    _, cpu = run(c, name, text)
    cells = []
    for i in range(len(table)):
        w = measure.read_wrdata(os.path.join(c.dir, f"{name}_{i}.txt"))
        crossings = [measure.edges(w.time, w[f"t{k}_p"] - w[f"t{k}_n"], 0.0, "rise", 0.2 * SWING) for k in TAPS]
        # the second input edge: the first leaves a line still settling from its operating point
        last, times = FIRST_EDGE + T, []
        for found in crossings:
            found = found[found > last]
            if found.size == 0:
                raise measure.MeasureError(f"{name}_{i}: the behavioural line lost its edge")
            last = found[0]
            times.append(last)
        cells.append(line_fit(np.array(times))[0])
    return np.array(cells), cpu


def hybrid_run(c, fit, nodeset, name):
    """The hybrid deck `name`, from the centred core's voltages, or from zero once that has
    failed in this run; returns its CPU seconds."""
    global hybrid_from_zero
    cpu = 0.0
    if not hybrid_from_zero:
        hybrid = hybrid_corner(c, fit, nodeset)
        out, cpu = deck.run(hybrid, name, hybrid_deck(c, hybrid, name, LOCK_OPTIONS))
        if not op_failed(out):
            return cpu
        hybrid_from_zero = True
        note(f"{name}: no operating point from the centred core's voltages; the hybrid decks "
             "start from zero")
    hybrid = hybrid_corner(c, fit, "")
    _, used = run(hybrid, name, hybrid_deck(c, hybrid, name, ZERO_OPTIONS[LOCK_OPTIONS]))
    return cpu + used


def hybrid_deck(c, hybrid, name, options):
    """The hybrid core open loop at vd = 0, held there by the pump's centring switch."""
    stop = FIRST_EDGE + READ_EDGE * T + 8e-9
    return (f"tworun400 tuning: behavioural line, mux, buffer and divider, vd = 0\n" + hybrid.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n" + clock(c) + deck.core()
            + held(c, 16, centre=1)
            + options + control(c, name, stop, TUNE_STEPS, SAVED_TUNE))


def path_of(p):
    return np.array([p["rx"] + p["taps"][k - 1] + p["mux"] + p["c2c"] for k in TAPS])


def inverted_path_of(p):
    """ext_clk's falling edge to int_clk's rising edge with the input inverted, taken as the
    taps' falling crossings without inversion: the line is differential and carries no
    mismatch here, so its rising and falling crossings differ by the receiver alone."""
    return np.array([p["fall"][k - 1] + p["mux"] + p["c2c"] for k in TAPS])


def tune(c):
    """Transistor table; the behavioural line fitted and checked alone at every point; its
    scale and the mux and buffer offsets fitted and checked in the hybrid core at vd = 0."""
    cpu = 0.0
    vcm, full, nodeset, used = operating_point(c)
    cpu += used
    table = []
    for i, vd in enumerate(VD_POINTS):
        name = f"tune_{i}"
        _, used = preset_run(c, name, lambda options, nodeset: tune_deck(c, name, vcm, vd, options, nodeset),
                             full)
        cpu += used
        table.append(read_path(c, name))
    div, used = divider_delay(c)
    cpu += used
    # the detector's input skew, which sets where the transistor loop settles
    centre_run = measure.read_wrdata(os.path.join(c.dir, f"tune_{VD_POINTS.index(0.0)}.txt"))
    skew = inlock.input_skew(centre_run, c.vdd, T, FIRST_EDGE + (READ_EDGE - 0.25) * T,
                             centre_run.time[-1])

    vctrl = np.array([p["vctrl"] for p in table])
    vctrlb = np.array([p["vctrlb"] for p in table])
    centre = VD_POINTS.index(0.0)
    vt, ratio = control_fit(vctrl, vctrlb, centre)
    x = vd_equivalent(vctrl, vctrlb, vt, ratio)
    line = [line_fit(p["taps"]) for p in table]
    td = np.array([a for a, _ in line])
    # the behavioural ramps add about 14 ps (mux) and 16 ps (output buffer) to their td
    fit = dict(vt=vt, ratio=ratio, div=max(div - 16e-12, 1e-12),
               mux=table[centre]["mux"] + line[centre][1] - 14e-12,
               c2c=table[centre]["c2c"] - 16e-12)
    fit["tdc"], fit["a1"], fit["a2"], fit["a3"] = cubic_fit(x, td)

    model, used = line_alone(c, fit, table, "line_alone1")
    cpu += used
    wanted = fit["tdc"] * (1 + fit["a1"] * x + fit["a2"] * x ** 2 + fit["a3"] * x ** 3) * td / model
    fit["tdc"], fit["a1"], fit["a2"], fit["a3"] = cubic_fit(x, wanted)
    model, used = line_alone(c, fit, table, "line_alone2")
    cpu += used
    cell_error = np.abs(model / td - 1).max()

    cpu += hybrid_run(c, fit, nodeset, "hybrid1")
    first = read_path(c, "hybrid1")
    fit["tdc"] *= td[centre] / line_fit(first["taps"])[0]
    fit["mux"] += (table[centre]["mux"] + line[centre][1]) - (first["mux"] + line_fit(first["taps"])[1])
    fit["c2c"] += table[centre]["c2c"] - first["c2c"]
    cpu += hybrid_run(c, fit, nodeset, "hybrid2")
    second = read_path(c, "hybrid2")
    second_run = measure.read_wrdata(os.path.join(c.dir, "hybrid2.txt"))
    hybrid_skew = inlock.input_skew(second_run, c.vdd, T, FIRST_EDGE + (READ_EDGE - 0.25) * T,
                                    second_run.time[-1])
    error = (path_of(second) - path_of(table[centre]))[[k - 1 for k in FIT_TAPS]]

    note(f"tuning, {c.name}: vcm {vcm:.4f} V; behavioural line vt {vt:.3f} V, k2/k1 {ratio:.3f}")
    for vd, p, xe, cell in zip(VD_POINTS, table, x, model):
        note(f"  vd {vd:+.2f} V (vd_eq {xe:+.3f}): cell {line_fit(p['taps'])[0] * 1e12:.1f} ps "
             f"(model {cell * 1e12:.1f}), rx {p['rx'] * 1e12:.1f}, mux {p['mux'] * 1e12:.1f}, "
             f"buffer {p['c2c'] * 1e12:.1f} ps; path at 4/8/12/16 taps "
             + " / ".join(f"{path_of(p)[k - 1] * 1e12:.0f}" for k in (4, 8, 12, 16)) + " ps")
    note(f"fit: tdc {fit['tdc'] * 1e12:.2f} ps, a1 {fit['a1']:.4f}, a2 {fit['a2']:.4f}, a3 {fit['a3']:.4f}, "
         f"mux td {fit['mux'] * 1e12:.1f} ps, buffer td {fit['c2c'] * 1e12:.1f} ps, divider {div * 1e12:.1f} ps "
         f"(its d_fdiv delay {fit['div'] * 1e12:.1f} ps)")
    note("hybrid at vd = 0 against transistors, 4..16 taps: "
         + " ".join(f"{e * 1e12:+.1f}" for e in error) + " ps")
    figure("tune_pd_skew_ps", skew * 1e12)
    figure("tune_hybrid_pd_skew_ps", hybrid_skew * 1e12)
    figure("tune_cell_ps", td[centre] * 1e12)
    figure("tune_divider_ps", div * 1e12)
    figure("tune_cell_error_pct", cell_error * 100)
    figure("tune_fit_error_ps", np.abs(error).max() * 1e12)
    figure("tune_cpu_minutes", cpu / 60)
    return dict(fit=fit, vcm=vcm, nodeset=nodeset, skew=skew, hybrid_skew=hybrid_skew,
                paths=np.array([path_of(p) for p in table]),
                inverted=np.array([inverted_path_of(p) for p in table]),
                halves=np.array([p["half"] for p in table]), cpu=cpu)


# ---------------------------------------------------------------------------------------------
# The settling run (behavioural line, mux, output buffer and divider; the logic in d_cosim)

def smooth_clock(vdd):
    """loop400's ext_clk driver with a squared sine in place of its pulse source, rising through
    vdd/2 where the pulse does (25 ps into each cycle)."""
    pulse = deck.clock("ext_src", vdd, T, 0)
    text = inlock.driver(vdd, T, 0)
    if pulse not in text:
        sys.exit("the ext_clk driver no longer starts from deck.clock's pulse")
    source = (f"bext_src ext_src 0 v = {vdd / 2:.4f}*(1 + tanh(12*sin({2 * math.pi * F_REF:.10g}"
              f"*(time - 25p))))\n")
    return text.replace(pulse, source)


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def settle(c, tuned):
    global hybrid_from_zero
    before = children_cpu()
    folder = os.path.join(c.dir, "settle")
    os.makedirs(folder, exist_ok=True)

    def corner():
        hybrid = hybrid_corner(c, tuned["fit"], "" if hybrid_from_zero else tuned["nodeset"])
        hybrid.dir = folder
        return hybrid

    def options(text):
        return ZERO_OPTIONS[text] if hybrid_from_zero else text

    # A pulse's four corners a cycle are breakpoints, and the step restarts at a tenth after
    # each. The smooth source saves 8 % of the run's Newton iterations; the two inverters
    # square its edges as they do the pulse's.
    clock = smooth_clock(c.vdd)
    hybrid = corner()
    needed = loop400.pre_run(hybrid, options=options(NEWTON_OPTIONS), clock=clock)
    with open(os.path.join(folder, "pre.log")) as f:
        failed = op_failed(f.read())
    if failed and not hybrid_from_zero:
        hybrid_from_zero = True
        note("settling pre-run: no operating point from the centred core's voltages; it and the "
             "main run start from zero")
        hybrid = corner()
        needed = loop400.pre_run(hybrid, options=options(NEWTON_OPTIONS), clock=clock)
    checked(hybrid, "pre")
    note(f"settling pre-run: delay still needed at taps = 4, inv = 0: {needed * 1e12:.0f} ps")
    mode = loop400.MODE_AUTO_RELOCK | (loop400.MODE_START_INV if needed <= T / 2 else 0)
    loop400.main_run(hybrid, mode, options=options(LOCK_OPTIONS), clock=clock)
    cpu = children_cpu() - before
    checked(hybrid, "loop400")
    result = loop400.evaluate(hybrid, mode, cpu, prefix="settle_")
    vd, cm = pump_at_end(measure.read_wrdata(os.path.join(hybrid.dir, "loop400.txt")))
    start_inv = int(bool(mode & loop400.MODE_START_INV))
    figure("settle_inverted", int(result["inv"] != start_inv))
    return dict(taps=int(result["taps"]), inv=int(result["inv"]), vd=vd, cm=cm,
                error=result.get("error_ps", math.nan) * 1e-12, cpu=cpu, locked=result["locked"])


def pump_at_end(w, cycles=32):
    """The pump's vd and common mode, each the time-weighted mean over the run's last
    `cycles` reference cycles."""
    t = w.time
    if t[-1] - t[0] < cycles * T:
        raise measure.MeasureError(f"the run lasts {(t[-1] - t[0]) / T:.1f} cycles, under {cycles}")
    p, n = np.asarray(w["xcore.vcp_p"], dtype=float), np.asarray(w["xcore.vcp_n"], dtype=float)
    if not (np.isfinite(p).all() and np.isfinite(n).all()):
        raise measure.MeasureError("the pump's voltages hold NaN or inf")
    end = t >= t[-1] - cycles * T
    tt = t[end]

    def mean(v):
        return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(tt)) / (tt[-1] - tt[0]))

    return mean(p[end] - n[end]), mean((p[end] + n[end]) / 2)


# ---------------------------------------------------------------------------------------------
# The transistor run, twice, from the settled codes

def ten_cycles(c, name, preset, steps, options, cycles):
    """The core on transistors with the logic's outputs held, started from a preset vd, pd_en
    low for m + 2 cycles, then `cycles` reference cycles: ext_clk's edges, int_clk's edge
    errors and lag and lead half a cycle after each ext_clk edge."""
    run = inlock.Locked(c, name, T, preset, save=["lag", "lead"], steps=steps, options=options,
                        max_cycles=cycles)
    run.run_to(run.t_enable + (cycles + 0.5) * T)
    reading = held_cycles(run.waveforms(), run.t_enable, cycles, c.vdd, name)
    cpu = run.close()
    checked(c, run.spice.name)
    return dict(reading, t_enable=run.t_enable, cpu=cpu)


def held_cycles(w, t_enable, cycles, vdd, name):
    """The first `cycles` ext_clk rising edges after t_enable, int_clk's rising edges, each
    cycle's edge error (int_clk late positive, NaN where int_clk has no edge within half a
    cycle) and lag and lead sampled half a cycle after each ext_clk edge."""
    half, hyst = vdd / 2, 0.2 * vdd
    ext = measure.edges(w.time, w["ext_clk"], half, "rise", hyst)
    out = measure.edges(w.time, w["int_clk"], half, "rise", hyst)
    ext = ext[ext > t_enable][:cycles]
    if ext.size != cycles:
        raise measure.MeasureError(f"{name}: {ext.size} ext_clk edges after pd_en rose, not {cycles}")
    if ext[-1] + T / 2 > w.time[-1]:
        raise measure.MeasureError(f"{name}: the run ends before the last cycle's lag and lead are sampled")
    errors = (measure.phase_error(ext, out, period=T, strict=False) if out.size
              else np.full(cycles, np.nan))
    sample = np.searchsorted(w.time, ext + T / 2)
    levels = {n: (w[n][sample] > half).astype(int) for n in ("lag", "lead")}
    return dict(ext=ext, out=out, errors=errors, levels=levels)


class LockPoint(NamedTuple):
    vd: float        # V
    delay: float     # ext_clk's edge (falling, when inverted) to int_clk's rising edge, s
    gain: float      # the edge's move with vd, s/V
    error: float     # int_clk's edge after ext_clk's at the hybrid's vd, s


def lock_point(leads, delays, target, near, span=inlock.SPAN):
    """Where the transistor path puts int_clk's rising edge `target` after ext_clk's, from the
    tuning table: `leads` are ext_clk's rising edge to int_clk's at each of VD_POINTS (half a
    period more than `delays` when inverted), each fitted as a quadratic in vd. Of the roots
    inside the span on which the delay falls as vd rises, the one nearest the hybrid's settled
    vd `near` is taken; `error` is the edge error at `near` itself."""
    leads = np.asarray(leads, dtype=float)
    delays = np.asarray(delays, dtype=float)
    for what, values in (("leads", leads), ("delays", delays)):
        if values.shape != (len(VD_POINTS),) or not np.isfinite(values).all():
            raise measure.MeasureError(f"{len(VD_POINTS)} finite {what} needed, one a table point")
    if not (math.isfinite(target) and math.isfinite(near)):
        raise measure.MeasureError(f"target and vd must be finite (got {target}, {near})")
    vds = np.array(VD_POINTS)
    lead = np.polyfit(vds, leads, 2)
    turns = np.round((np.polyval(lead, near) - target) / T)
    error = lead - np.array([0, 0, turns * T + target])
    roots = np.roots(error)
    roots = np.real(roots[np.abs(np.imag(roots)) < 1e-12])
    roots = [x for x in roots if span[0] <= x <= span[1] and np.polyval(np.polyder(lead), x) < 0]
    if not roots:
        raise measure.MeasureError(f"the path reaches {target * 1e12:+.1f} ps nowhere inside the span "
                                   "on a falling slope")
    vd = float(min(roots, key=lambda x: abs(x - near)))
    delay = np.polyfit(vds, delays, 2)
    return LockPoint(vd, float(np.polyval(delay, vd)), float(np.polyval(np.polyder(lead), vd)),
                     float(np.polyval(lead, near) - turns * T))


def loop_target(settled_error, hybrid_skew, skew):
    """The edge error at which the transistor loop settles: the hybrid's settled error less its
    detector's input skew is the pump's own offset, common to both, and the transistor loop
    adds its own skew (each skew with the int_clk side later positive)."""
    for what, value in (("settled error", settled_error), ("hybrid skew", hybrid_skew), ("skew", skew)):
        if not math.isfinite(value):
            raise measure.MeasureError(f"the {what} must be finite (got {value})")
    return settled_error + hybrid_skew - skew


def read_point(leads, delays, target, near, reading):
    """The lock point with the table's path moved to pass through `reading`, the edge error read
    on transistors from vd = `near` at the pump's settled common mode."""
    if not math.isfinite(reading):
        raise measure.MeasureError(f"the edge error read at the settled vd must be finite (got {reading})")
    shift = reading - lock_point(leads, delays, target, near).error
    return lock_point(np.asarray(leads) + shift, np.asarray(delays) + shift, target, near)


def transistor(c, tuned, codes):
    k = codes["taps"]
    if codes["inv"]:
        delays = tuned["inverted"][:, k - 1]
        leads = delays + tuned["halves"]
    else:
        delays = leads = tuned["paths"][:, k - 1]

    # The starts are aimed at the transistor loop's own lock point (loop_target) on the
    # transistor path. The table holds the pump's common mode at vcm, but the loop settles some
    # 45 mV below it (ss), which the line reads as about 15 ps. So the path is read once more
    # on transistors from the hybrid's settled vd and common mode (pd_en low, the first cycle
    # as the starts read it), and the table's path is moved to pass through that reading.
    target = loop_target(codes["error"], tuned["hybrid_skew"], tuned["skew"])
    figure("transistor_target_ps", target * 1e12)
    table = lock_point(leads, delays, target, codes["vd"])
    latency = math.ceil(table.delay / T)
    figure("transistor_m", latency)

    def preset(vd, gain):
        beta = 2 * inlock.ICP * abs(gain) / inlock.CLOOP
        return inlock.Preset(codes["inv"], k, vd, codes["cm"], table.delay, gain, latency, beta, 0.0)

    probe = ten_cycles(c, "held_probe", preset(codes["vd"], table.gain), HELD_STEPS, HELD_OPTIONS, 1)
    cpu = probe["cpu"]
    point = read_point(leads, delays, target, codes["vd"], probe["errors"][0])
    gain = point.gain
    step = START_OFFSET / -gain
    note(f"transistor lock point at {k} taps, inv {codes['inv']}: the table puts it at vd "
         f"{table.vd * 1e3:+.1f} mV and the edge at the hybrid's settled vd {codes['vd'] * 1e3:+.1f} mV "
         f"(common mode {codes['cm'] * 1e3:.1f} mV) at {table.error * 1e12:+.1f} ps; read there on "
         f"transistors {probe['errors'][0] * 1e12:+.1f} ps, so vd {point.vd * 1e3:+.1f} mV; "
         f"gain {gain * 1e9:.2f} ps/mV")
    figure("transistor_probe_error_ps", probe["errors"][0] * 1e12)
    figure("transistor_lock_vd_mv", point.vd * 1e3)
    figure("transistor_start_vd_mv", step * 1e3)

    runs = {}
    for side, sign in (("early", +1), ("late", -1)):
        runs[side] = ten_cycles(c, f"held_{side}", preset(point.vd + sign * step, gain), HELD_STEPS,
                                HELD_OPTIONS, CYCLES)
        cpu += runs[side]["cpu"]
        note(f"{side} start, vd {(point.vd + sign * step) * 1e3:+.1f} mV: edge errors "
             + " ".join(f"{e * 1e12:+.1f}" for e in runs[side]["errors"]) + " ps")

    # the solver's edge error: the early start again over its first cycles with reltol 1e-4,
    # chgtol 1e-15 and a T/400 step, int_clk's edges compared with the bench's own
    tight = ten_cycles(c, "held_tight", preset(point.vd + step, gain), TIGHT_STEPS, TIGHT_OPTIONS,
                       TIGHT_CYCLES)
    cpu += tight["cpu"]
    solver = lockcheck.edge_difference(runs["early"]["out"], tight["out"], FIRST_EDGE + 2 * T,
                                       tight["ext"][-1] + T / 4)

    # a cycle without its int_clk edge fails both judgements
    missing = [s for s in runs if np.isnan(runs[s]["errors"]).any()]
    if missing:
        note(f"int_clk edges missing in the {' and '.join(missing)} start: count and sign fail")
        figure("transistor_count_ok", 0)
        figure("transistor_sign_ok", 0)
        figure("transistor_cpu_minutes", cpu / 60)
        return cpu
    count = all(lockcheck.count_ok(r["errors"], r["levels"]["lag"], r["levels"]["lead"], ERROR_LIMIT, CYCLES)
                for r in runs.values())
    sign = lockcheck.sign_ok(runs["early"]["errors"], runs["late"]["errors"], solver)
    figure("transistor_count_ok", int(count))
    figure("transistor_sign_ok", int(sign.ok))
    figure("transistor_early_start_ps", runs["early"]["errors"][0] * 1e12)
    figure("transistor_early_moved_ps", sign.early_moved * 1e12)
    figure("transistor_late_start_ps", runs["late"]["errors"][0] * 1e12)
    figure("transistor_late_moved_ps", sign.late_moved * 1e12)
    figure("transistor_solver_error_ps", solver * 1e12)
    figure("transistor_cpu_minutes", cpu / 60)
    return cpu


def main():
    c = deck.Corner()
    deck.build_logic()
    before = children_cpu()
    tuned = tune(c)
    codes = settle(c, tuned)
    transistor(c, tuned, codes)
    figure("cpu_minutes", (children_cpu() - before) / 60)


if __name__ == "__main__":
    main()
