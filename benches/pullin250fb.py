#!/usr/bin/env python3
"""pullin250fb: fallback mode pulls in at 250 MHz on transistors from centred Vctrl."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import lockcheck                             # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402

F_REF = 250e6
T = 1 / F_REF
FIRST_EDGE = T / 2
TAPS = 16
STEPS = 50
FIRST_CYCLES = 128              # most corners settle inside this; a run that has not goes on to
MAX_CYCLES = 400                # the row's limit, from the start again
ERROR_LIMIT = 80e-12
SAVED = ["ext_clk", "int_clk", "pd_en", "xcore.vcp_p", "xcore.vcp_n"]


def run_deck(c, name, stop, pd_en_at, saved):
    return (f"pullin250fb: fallback, 16 taps, inv 0, from centred Vctrl, {c.name}\n" + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + deck.driver("ext_clk", c.vdd, T, delay=FIRST_EDGE) + deck.core()
            + deck.held(c.vdd, 0, TAPS, pd_en_at=pd_en_at, centre_until=pd_en_at or stop)
            + deck.OPTIONS
            + ".save " + " ".join(f"v({n})" for n in saved) + "\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 5p {stop:.6g} 0 {T / STEPS:.6g}\n"
            + f"wrdata {name}.txt " + " ".join(f"v({n})" for n in saved) + "\n"
            + deck.DONE + ".endc\n.end\n")


def line_latency(c):
    """Open loop, centred: ext_clk's second edge through the receiver, each tap in turn and the
    output buffer (the path is longer than a cycle at the slow corner)."""
    saved = (["ext_clk", "int_clk", "xcore.rx_p", "xcore.rx_n"]
             + [f"xcore.t{k}_{s}" for k in range(1, TAPS + 1) for s in "pn"])
    stop = FIRST_EDGE + T + 10e-9
    _, cpu = deck.run(c, "fill", run_deck(c, "fill", stop, None, saved))
    w = measure.read_wrdata(os.path.join(c.dir, "fill.txt"))
    t, half, hyst = w.time, c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(t, w["ext_clk"], half, "rise", hysteresis=hyst)
    chain = ([(w["xcore.rx_p"] - w["xcore.rx_n"], 0.0, 0.08)]
             + [(w[f"xcore.t{k}_p"] - w[f"xcore.t{k}_n"], 0.0, 0.08) for k in range(1, TAPS + 1)]
             + [(w["int_clk"], half, hyst)])
    when = ext[1]
    for signal, level, band in chain:
        found = measure.edges(t, signal, level, "rise", hysteresis=band)
        found = found[found > when]
        if found.size == 0:
            sys.exit("the open line passes no edge to int_clk")
        when = found[0]
    return when - ext[1], cpu


def pull_in(c, cycles, fill):
    pd_en_at = FIRST_EDGE + fill * T - T / 4
    stop = FIRST_EDGE + (fill + cycles) * T + T / 2
    name = f"pullin_{cycles}"
    _, cpu = deck.run(c, name, run_deck(c, name, stop, pd_en_at, SAVED))
    w = measure.read_wrdata(os.path.join(c.dir, name + ".txt"))
    half, hyst = c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(w.time, w["ext_clk"], half, "rise", hysteresis=hyst)
    out = measure.edges(w.time, w["int_clk"], half, "rise", hysteresis=hyst)
    ref = ext[ext > pd_en_at]
    result = lockcheck.pull_in(ref, out, T, ERROR_LIMIT, max_cycles=cycles)
    vd = float(w["xcore.vcp_p"][-1] - w["xcore.vcp_n"][-1])
    first = measure.phase_error(ref[:1], out, period=T, strict=False)[0]
    return result, cpu, vd, first


def main():
    c = deck.Corner()
    delay, cpu = line_latency(c)
    m = math.ceil(delay / T)
    note(f"{c.name}: path at 16 taps, centred: {delay * 1e12:.0f} ps, m = {m}")
    result, used, vd, first = pull_in(c, FIRST_CYCLES, m + 2)
    cpu += used
    if not result.settled:
        note(f"not settled in {FIRST_CYCLES} cycles (windows {result.settle * 1e12:.2f} ps apart): "
             f"run again to {MAX_CYCLES}")
        result, used, vd, first = pull_in(c, MAX_CYCLES, m + 2)
        cpu += used
    note(f"edge error when pd_en rose: {first * 1e12:+.0f} ps; vd at the end {vd * 1e3:+.1f} mV")
    figure("locked", int(result.locked))
    for name, value in (("settle_ps", result.settle), ("error_ps", result.error)):
        if math.isfinite(value):
            figure(name, value * 1e12)
        else:
            note(f"{name}: not measured (int_clk misses or doubles edges up to the run's end)")
    if result.cycles is not None:
        figure("cycles", result.cycles)
    figure("m", m)
    figure("vd_mv", vd * 1e3)
    figure("cpu_minutes", cpu / 60)


if __name__ == "__main__":
    main()
