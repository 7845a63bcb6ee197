#!/usr/bin/env python3
"""power: supply power at lock at 500 MHz, started in lock, 50 fF on int_clk."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
import measure                   # noqa: E402
from measure import MeasureError, figure, note  # noqa: E402

F_REF = 500e6
CYCLES = 32
MAX_CYCLES = 240


def mean_power(t, current, vdd, start, stop):
    """Mean power that a supply of `vdd` delivers from `start` to `stop`, from the current
    through its source as ngspice gives it (negative while the source delivers power)."""
    t, current = measure._waveform(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"power window {start:.6g}..{stop:.6g} is not inside the run "
                           f"({t[0]:.6g}..{t[-1]:.6g})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    delivered = -np.interp(times, t, current)
    return vdd * np.trapezoid(delivered, times) / (stop - start)


def main():
    c = deck.Corner()
    run = inlock.start(c, "power", F_REF, save=["i(vdd)"], steps=50, max_cycles=MAX_CYCLES)

    # mean power over whole cycles, ext_clk edge to edge
    _, w, ext, errors = run.run_cycles(CYCLES)
    start, stop = ext[0], ext[CYCLES]
    figure("power_mw", mean_power(w.time, w["i(vdd)"], c.vdd, start, stop) * 1e3)
    figure("error_ps", errors[:CYCLES].mean() * 1e12)
    note(f"power: {CYCLES} cycles from {start * 1e9:.2f} ns, vdd {c.vdd:.3f} V")
    run.finish()


if __name__ == "__main__":
    main()
