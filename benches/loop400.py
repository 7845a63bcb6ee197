#!/usr/bin/env python3
"""loop400: the whole transistor loop with its logic, locking at 400 MHz."""

import os
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import inlock                                # noqa: E402
import measure                               # noqa: E402
from measure import MeasureError, figure, note  # noqa: E402

F_REF = 400e6
T = 1 / F_REF
HOLD_CYCLES = 64          # lock must hold this long
MAX_CYCLES = 1600         # the lock-time limit is 1,500 reference cycles; beyond that it failed
T_RESET = 30e-9           # rst_n released here
T_WRITE_END = 110e-9      # the MODE write's reg_we falls here
ERROR_LIMIT = 80e-12      # the static phase error limit, +-80 ps
STEPS = 50                # the longest time step, T / 50: a run for frequency and lock
                          # (tools notes: 50 steps a cycle for frequency, 200 for jitter)
CHUNK = 100e-9            # the run reports its progress this often (in its log)
MODE_AUTO_RELOCK = 0x02   # MODE[1]
MODE_START_INV = 0x04     # MODE[2]
SAVED = ["ext_clk", "int_clk", "xcore.vcp_p", "xcore.vcp_n", "sel0", "sel1", "sel2", "sel3", "inv",
         "centre", "pd_en", "locked", "cal_fail"]


def pre_run(c, options=None, clock=None):
    """Open loop, taps = 4, inv = 0, centred: the delay still needed at the third cycle."""
    text = (f"loop400 pre-run: open loop at taps = 4, inv = 0, Vctrl centred\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + (clock or inlock.driver(c.vdd, T, 0))
            + deck.core()
            # the logic's outputs held: inv 0, sel 3 (taps 4), centre 1, PD off, clr 0
            + "".join(deck.level(n, c.vdd, v) for n, v in
                      [("inv", 0), ("sel0", 1), ("sel1", 1), ("sel2", 0), ("sel3", 0),
                       ("centre", 1), ("pd_en", 0), ("clr", 0)])
            + (options or deck.OPTIONS)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 5p {4 * T:.6g} 0 {T / STEPS:.6g}\n"
            + "wrdata pre.txt v(ext_clk) v(int_clk)\n"
            + deck.DONE + ".endc\n.end\n")
    deck.run(c, "pre", text)
    w = measure.read_wrdata(os.path.join(c.dir, "pre.txt"))
    half = c.vdd / 2
    ext = measure.edges(w.time, w["ext_clk"], half, "rise", hysteresis=0.2 * c.vdd)
    fb = measure.edges(w.time, w["int_clk"], half, "rise", hysteresis=0.2 * c.vdd)
    fb = fb[fb > 2 * T]
    if fb.size == 0:
        sys.exit("pre-run: no int_clk edge after two cycles: the open line passes no clock")
    needed = measure.needed_delay(ext, fb[:1])[0]
    return needed


def main_run(c, mode, options=None, clock=None):
    write = mode != MODE_AUTO_RELOCK
    # reg_we high for 30 ns up to T_WRITE_END: at least one clk_div edge after the reset's release
    # (the logic leaves reset on the second divided edge); a second write restarts again.
    t0 = T_WRITE_END - 30e-9
    we = (f"vreg_we reg_we 0 pwl(0 0 {t0:.6g} 0 {t0 + 50e-12:.6g} {c.vdd:.4f} "
          f"{T_WRITE_END:.6g} {c.vdd:.4f} {T_WRITE_END + 50e-12:.6g} 0)\n"
          if write else deck.level("reg_we", c.vdd, 0))
    regs = "".join(deck.level(f"reg_wd{i}", c.vdd, (mode >> i) & 1) for i in range(8))
    regs += deck.level("reg_a1", c.vdd, 0) + deck.level("reg_a0", c.vdd, 0)
    t_max = T_RESET + MAX_CYCLES * T
    half = f"{c.vdd / 2:.4f}"
    stops = (f"stop when time > $&t_next\nstop when v(locked) > {half}\n"
             f"stop when v(cal_fail) > {half}\n")
    text = (f"loop400 main run: transistor loop with the logic, 400 MHz, {c.name}\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + (clock or inlock.driver(c.vdd, T, 0))
            + deck.core()
            # rst_n starts high and falls at 10 ps: the logic sees the asserting edge
            + f"vrst_n rst_n 0 pwl(0 {c.vdd:.4f} 10p {c.vdd:.4f} 60p 0 {T_RESET:.6g} 0 "
              f"{T_RESET + 50e-12:.6g} {c.vdd:.4f})\n"
            + we + regs
            + deck.logic(c.vdd)
            + (options or deck.LOCK_OPTIONS)
            + ".save " + " ".join(f"v({n})" for n in SAVED) + "\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            # the run goes in 100 ns pieces, each printing its progress to the log, until
            # the logic raises locked or cal_fail, or the time runs out
            + f"let t_next = {CHUNK:.6g}\n"
            + stops
            + f"tran 5p {t_max:.6g} 0 {T / STEPS:.6g}\n"
            + "let going = 1\n"
            + "while going > 0\n"
            + "  let last = length(time) - 1\n"
            + "  let now = time[last]\n"
            + "  let lk = v(locked)[last]\n"
            + "  let cf = v(cal_fail)[last]\n"
            + "  echo progress $&now locked $&lk cal_fail $&cf\n"
            + f"  if lk > {half} | cf > {half} | now >= {t_max - T:.6g}\n"
            + "    let going = 0\n"
            + "  else\n"
            + f"    let t_next = now + {CHUNK:.6g}\n"
            + "    delete all\n" + "".join("    " + x + "\n" for x in stops.splitlines())
            + "    resume\n"
            + "  end\n"
            + "end\n"
            # stopped at lock: run on for the hold window, then stop again; stopped at a
            # failure (cal_fail): the run ends there
            + f"if v(cal_fail)[last] < {half}\n"
            + f"  let t_end = time[last] + {(HOLD_CYCLES + 1) * T:.6g}\n"
            + f"  if t_end < {t_max:.6g}\n"
            + "    delete all\n    stop when time > $&t_end\n    resume\n  end\nend\n"
            + "wrdata loop400.txt " + " ".join(f"v({n})" for n in SAVED) + "\n"
            + "rusage all\n"
            + deck.DONE + ".endc\n.end\n")
    out, cpu = deck.run(c, "loop400", text)
    work = measure.solver_work(out)
    note(f"main run: {work.timepoints} timepoints, {work.iterations} Newton iterations")
    return cpu


class Hold(NamedTuple):
    locked: bool
    flag: bool          # the logic's locked flag high over the whole hold window
    edges_ok: bool      # exactly one int_clk rising edge in each ext_clk cycle of the window
    within: bool        # every edge error of the window within +-ERROR_LIMIT
    vd_ok: bool         # the final vd inside the span
    errors: np.ndarray  # edge errors of the window, s (NaN where no int_clk edge is near)
    vd: float           # the final vd, V
    flag_rises: np.ndarray


def judge(t, ext_clk, int_clk, locked, vd, vdd, period=T, hold=HOLD_CYCLES, limit=ERROR_LIMIT,
          span=inlock.SPAN):
    """Lock over the run's last `hold` ext_clk cycles.

    Locked needs all four: the logic's flag high over the window, exactly one int_clk rising
    edge in each cycle of it (cycles taken from half a period before each ext_clk edge to half
    a period after), every edge error within +-limit, and the final vd inside the span. A run
    shorter than the window, or a garbled waveform, raises MeasureError.
    """
    t = np.asarray(t, dtype=float)
    for name, wave in (("ext_clk", ext_clk), ("int_clk", int_clk), ("locked", locked), ("vd", vd)):
        if np.shape(wave) != t.shape:
            raise MeasureError(f"{name} has {np.size(wave)} samples, time has {t.size}")
        if not np.isfinite(wave).all():
            raise MeasureError(f"{name} holds NaN or inf")
    half, hyst = vdd / 2, 0.2 * vdd
    ext = measure.edges(t, ext_clk, half, "rise", hysteresis=hyst)
    fb = measure.edges(t, int_clk, half, "rise", hysteresis=hyst)
    hold_from = t[-1] - hold * period
    if hold_from < t[0]:
        raise MeasureError(f"the run lasts {(t[-1] - t[0]) / period:.1f} cycles, under the "
                           f"{hold}-cycle hold window")
    window = ext[(ext >= hold_from) & (ext <= t[-1] - period / 2)]
    if window.size < hold - 2:
        raise MeasureError(f"{window.size} ext_clk edges in the hold window of {hold} cycles")
    counts = (np.searchsorted(fb, window + period / 2) - np.searchsorted(fb, window - period / 2))
    edges_ok = fb.size > 0 and bool((counts == 1).all())
    errors = (measure.phase_error(window, fb, period=period, strict=False) if fb.size
              else np.full(window.size, np.nan))
    within = bool((np.abs(errors) <= limit).all())
    flag = measure.held_high(t, locked, half, since=hold_from)
    high = np.asarray(locked) > half
    rises = t[1:][high[1:] & ~high[:-1]]
    vd_end = float(vd[-1])
    vd_ok = span[0] <= vd_end <= span[1]
    return Hold(flag and edges_ok and within and vd_ok, flag, edges_ok, within, vd_ok,
                errors, vd_end, rises)


def evaluate(c, mode, cpu, prefix=""):
    """Print the lock figures, each name after `prefix`, and return them by name."""
    result = {}

    def report(name, value):
        result[name] = value
        figure(prefix + name, value)

    w = measure.read_wrdata(os.path.join(c.dir, "loop400.txt"))
    t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    fb = measure.edges(t, w["int_clk"], half, "rise", hysteresis=hyst)

    def level_at(name, when):
        return int(w[name][min(t.searchsorted(when), t.size - 1)] > half)

    # the start error: the last int_clk edge before the logic's first decision, the first
    # change of tap count or inversion once CENTRE (4 divided cycles) has passed after the
    # restart that the MODE write (or the reset's release) caused
    restart = T_WRITE_END if mode != MODE_AUTO_RELOCK else T_RESET
    settled = restart + 6 * 8 * T
    if level_at("inv", settled) != int(bool(mode & MODE_START_INV)):
        sys.exit("the start inversion written to MODE did not reach inv")
    code = (sum((w[f"sel{i}"] > half).astype(int) << i for i in range(4))
            + 16 * (w["inv"] > half).astype(int))
    changes = (code[1:] != code[:-1]) & (t[1:] > settled)
    if not changes.any():
        sys.exit("the logic never left its first tap count and inversion")
    t_decide = t[1:][changes][0]
    before = fb[(fb < t_decide - T) & (fb > settled - 4 * 8 * T)]
    if before.size == 0:
        sys.exit("no int_clk edge before the logic's first decision")
    needed = measure.needed_delay(ext, before[-1:])[0]
    report("start_error_deg", 360 * needed / T)

    hold = judge(t, w["ext_clk"], w["int_clk"], w["locked"], w["xcore.vcp_p"] - w["xcore.vcp_n"], c.vdd)
    report("locked", hold.locked)
    if hold.flag_rises.size:
        report("lock_cycles", (hold.flag_rises[0] - T_RESET) / T)
    good = hold.errors[~np.isnan(hold.errors)]
    if good.size:
        report("error_ps", good.mean() * 1e12)
        report("error_pp_ps", measure.peak_to_peak(good) * 1e12)
    report("edges_ok", hold.edges_ok)
    report("vd_mv", hold.vd * 1e3)
    report("taps", 1 + sum(level_at(f"sel{i}", t[-1]) << i for i in range(4)))
    report("inv", level_at("inv", t[-1]))
    report("cal_fail", level_at("cal_fail", t[-1]))
    report("cpu_minutes", cpu / 60)
    note(f"{c.name}: start inversion {'set' if mode & MODE_START_INV else 'clear'}; "
         f"run ended at {t[-1] * 1e9:.1f} ns; locked flag rose at "
         f"{', '.join(f'{x * 1e9:.1f} ns' for x in hold.flag_rises) or 'never'}; hold window: "
         f"flag {int(hold.flag)}, one edge a cycle {int(hold.edges_ok)}, within "
         f"+-{ERROR_LIMIT * 1e12:.0f} ps {int(hold.within)}, vd in the span {int(hold.vd_ok)}")
    return result


def main():
    c = deck.Corner()
    deck.build_logic()
    needed = pre_run(c)
    note(f"pre-run: delay still needed at taps = 4, inv = 0: {needed * 1e12:.0f} ps "
         f"({360 * needed / T:.0f} deg)")
    # Start inverted when less than half a period is still needed, so that the search starts
    # above pi.
    mode = MODE_AUTO_RELOCK | (MODE_START_INV if needed <= T / 2 else 0)
    cpu = main_run(c, mode)
    evaluate(c, mode, cpu)


if __name__ == "__main__":
    main()
