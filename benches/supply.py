#!/usr/bin/env python3
"""supply: jitter from 18 mV of 10 MHz ripple on vdd at 400 MHz, started in lock."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
import measure                   # noqa: E402
from measure import MeasureError, figure, note  # noqa: E402

F_REF = 400e6
F_RIPPLE = 10e6
RIPPLE = 0.018
QUIET_CYCLES = 64
MEASURED_PERIODS = 3
# T/50, not the jitter bench's T/200: settling, one skipped and three read ripple periods come
# to about 300 cycles, over 50 CPU minutes at T/200 (doc/notes/supply-step-t50.md). At about
# 4.5 CPU seconds a cycle, a run that settles at its limit stays under 30 CPU minutes.
STEPS = 50
MAX_CYCLES = 160


def ripple_errors(ext, errors, start, stop, period):
    """The edge errors of the ext_clk edges from `start` up to `stop`; MeasureError unless
    there is exactly one a reference cycle over that span. The bench puts both ends near
    ext_clk's falling edges, half a period from any rising edge, so the count is exact."""
    ext = np.asarray(ext, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ext.shape != errors.shape:
        raise MeasureError(f"{ext.size} ext_clk edges against {errors.size} edge errors")
    inside = (ext >= start) & (ext < stop)
    expected = round((stop - start) / period)
    if int(inside.sum()) != expected:
        raise MeasureError(f"{int(inside.sum())} ext_clk edges between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns, where {expected} are due")
    return errors[inside]


def main():
    c = deck.Corner()
    period = 1 / F_REF
    ripple_period = 1 / F_RIPPLE
    supply = (f"vdd vdd_dc 0 {c.vdd:.4f}\n"
              f"vripple vdd vdd_dc sin(0 0 {F_RIPPLE:.6g} 0)\n")
    run = inlock.start(c, "supply", F_REF, supply_steps=True, steps=STEPS, supply=supply,
                       max_cycles=MAX_CYCLES, least=QUIET_CYCLES)
    figure("static_ps_per_mv", run.preset.supply * 1e12)

    # no ripple: the last 64 cycles before it, read by the settling test
    _, errors = run.edge_errors()
    figure("quiet_pp_ps", measure.peak_to_peak(measure.window(errors, QUIET_CYCLES)) * 1e12)

    # ripple on at a sine zero, one period skipped, three read
    t_on = run.now
    run.alter(f"alter @vripple[sin] = [ 0 {RIPPLE} {F_RIPPLE:.6g} {t_on:.9g} ]")
    t_read = t_on + ripple_period
    t_off = t_read + MEASURED_PERIODS * ripple_period
    run.run_to(t_off + period)
    w = run.waveforms()
    ext, errors = run.edge_errors(w, since=t_read)
    errors = ripple_errors(ext, errors, t_read, t_off, period)
    figure("sij_pp_ps", measure.peak_to_peak(errors) * 1e12)
    figure("sij_mean_ps", errors.mean() * 1e12)
    note(f"supply: ripple on at {t_on * 1e9:.2f} ns, {errors.size} cycles read from "
         f"{t_read * 1e9:.2f} ns; static ps/mV from the pre-run's steps at vd = 0 with the "
         f"chosen codes, loop open")
    run.finish()


if __name__ == "__main__":
    main()
