#!/usr/bin/env python3
"""supply: supply-induced jitter at 400 MHz, 18 mV of 10 MHz ripple on vdd, started in lock."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
import measure                   # noqa: E402
from measure import figure, note  # noqa: E402

F_REF = 400e6
F_RIPPLE = 10e6
RIPPLE = 0.018
QUIET_CYCLES = 64
MEASURED_PERIODS = 3
STEPS = 200
STEP_SETTLE = 4       # cycles after a supply step before its edges are read
STEP_CYCLES = 6       # cycles read at each supply level


def mean_error(run, start, count):
    _, errors = run.edge_errors(since=start)
    return measure.window_mean(errors, count, 0)


def main():
    c = deck.Corner()
    period = 1 / F_REF
    ripple_period = 1 / F_RIPPLE
    # the supply as two sources in series: a PWL for the static steps and a sine for the ripple
    supply = (f"vdd vdd_dc 0 pwl(0 {c.vdd:.4f})\n"
              f"vripple vdd vdd_dc sin(0 0 {F_RIPPLE:.6g} 0)\n")
    run = inlock.start(c, "supply", F_REF, steps=STEPS, supply=supply)

    # no ripple: the last 64 cycles before the ripple, which hold the two settling windows
    _, errors = run.edge_errors()
    figure("quiet_pp_ps", measure.peak_to_peak(measure.window(errors, QUIET_CYCLES)) * 1e12)

    # ripple on at a sine zero, one period skipped, three measured
    t_on = run.now
    run.alter(f"alter @vripple[sin] = [ 0 {RIPPLE} {F_RIPPLE:.6g} {t_on:.9g} ]")
    t_read = t_on + ripple_period
    t_off = t_read + MEASURED_PERIODS * ripple_period
    run.run_to(t_off)
    w = run.waveforms()
    ext, errors = run.edge_errors(w, since=t_read)
    errors = errors[ext < t_off - period / 2]
    figure("sij_pp_ps", measure.peak_to_peak(errors) * 1e12)
    note(f"supply: ripple on at {t_on * 1e9:.2f} ns, {errors.size} cycles read from "
         f"{t_read * 1e9:.2f} ns")

    # static sensitivity: ripple off at a sine zero, loop open, vdd stepped +18 mV then -18 mV
    run.alter(f"alter @vripple[sin] = [ 0 0 {F_RIPPLE:.6g} 0 ]")
    t_open = run.now + period / 4
    run.alter(f"alter @vpd_en[pwl] = [ 0 0 {run.t_enable:.6g} 0 {run.t_enable + 50e-12:.6g} "
              f"{c.vdd:.4f} {t_open:.6g} {c.vdd:.4f} {t_open + 50e-12:.6g} 0 ]")
    span = (STEP_SETTLE + STEP_CYCLES) * period
    t_up = t_open + 2 * period
    t_down = t_up + span
    levels = [0, c.vdd, t_up, c.vdd, t_up + 1e-9, c.vdd + RIPPLE,
              t_down, c.vdd + RIPPLE, t_down + 1e-9, c.vdd - RIPPLE]
    run.alter("alter @vdd[pwl] = [ " + " ".join(f"{x:.9g}" for x in levels) + " ]")
    run.run_to(t_down + span + period)
    high = mean_error(run, t_up + STEP_SETTLE * period, STEP_CYCLES)
    low = mean_error(run, t_down + STEP_SETTLE * period, STEP_CYCLES)
    figure("static_ps_per_mv", (high - low) * 1e12 / (2 * RIPPLE * 1e3))
    figure("cpu_minutes", run.close() / 60)


if __name__ == "__main__":
    main()
