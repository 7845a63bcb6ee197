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
# at T/200 a cycle costs about 9.5 CPU seconds: a run that has not settled at its first check
# ends there rather than pass 30 CPU minutes
MAX_CYCLES = 96


def main():
    c = deck.Corner()
    run = inlock.start(c, "jitter", F_REF, steps=STEPS, max_cycles=MAX_CYCLES)

    t0, w, _, errors = run.run_cycles(CYCLES)
    errors = measure.window(errors, CYCLES, 0)
    figure("dj_pp_ps", measure.peak_to_peak(errors) * 1e12)
    figure("error_ps", errors.mean() * 1e12)
    cm = inlock.pump_figures(w)
    note(f"jitter: {CYCLES} cycles from {t0 * 1e9:.2f} ns; pump common mode "
         f"{cm[w.time.searchsorted(run.t_enable)] * 1e3:.1f} mV at the loop's closing")
    run.finish()


if __name__ == "__main__":
    main()
