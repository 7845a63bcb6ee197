#!/usr/bin/env python3
"""power: supply power at lock at 500 MHz, started in lock, 50 fF on int_clk."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
from measure import figure, note  # noqa: E402

F_REF = 500e6
CYCLES = 32


def main():
    c = deck.Corner()
    period = 1 / F_REF
    run = inlock.start(c, "power", F_REF, save=["i(vdd)"], steps=50)

    # mean power over whole cycles, ext_clk edge to edge
    t0 = run.now
    run.run_to(t0 + (CYCLES + 2) * period)
    w = run.waveforms()
    ext, errors = run.edge_errors(w, since=t0)
    start, stop = ext[0], ext[CYCLES]
    t = w.time
    inside = (t >= start) & (t <= stop)
    current = -np.interp(np.concatenate(([start], t[inside], [stop])), t, w["i(vdd)"])
    times = np.concatenate(([start], t[inside], [stop]))
    power = c.vdd * np.trapezoid(current, times) / (stop - start)
    figure("power_mw", power * 1e3)
    figure("error_ps", errors[:CYCLES].mean() * 1e12)
    figure("cpu_minutes", run.close() / 60)
    note(f"power: {CYCLES} cycles from {start * 1e9:.2f} ns, vdd {c.vdd:.3f} V")


if __name__ == "__main__":
    main()
