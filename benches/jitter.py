#!/usr/bin/env python3
"""jitter: deterministic jitter at lock at 400 MHz, started in lock."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
import measure                   # noqa: E402
from measure import figure, note  # noqa: E402

F_REF = 400e6
CYCLES = 64
STEPS = 200
# The whole run is at T/200, since ngspice keeps one longest step for a transient. The 64
# cycles read are the last of those that the settling test accepted, so no cycle is simulated
# after it. At 9 to 10 CPU seconds a cycle, the settling test runs every 8 cycles rather than
# 16, and the limit stops a run that does not settle under 30 CPU minutes.
MAX_CYCLES = 152
CHECK_CYCLES = 8


def read(errors, cycles=CYCLES):
    """Peak-to-peak and mean of the last `cycles` edge errors, s."""
    last = measure.window(errors, cycles)
    return measure.peak_to_peak(last), float(last.mean())


def main():
    c = deck.Corner()
    run = inlock.start(c, "jitter", F_REF, steps=STEPS, max_cycles=MAX_CYCLES,
                       check_cycles=CHECK_CYCLES, least=CYCLES)

    w = run.waveforms()
    ext, errors = run.edge_errors(w)
    pp, mean = read(errors)
    figure("dj_pp_ps", pp * 1e12)
    # the loop's own static phase error (row spe_loop): int_clk's port against ext_clk's
    figure("offset_ps", mean * 1e12)
    cm = inlock.pump_figures(w)
    first = ext[errors.size - CYCLES]
    note(f"jitter: {CYCLES} cycles from {first * 1e9:.2f} ns (the last that the settling test read); "
         f"pump common mode {cm[w.time.searchsorted(run.t_enable)] * 1e3:.1f} mV at the loop's "
         f"closing")
    run.finish()


if __name__ == "__main__":
    main()
