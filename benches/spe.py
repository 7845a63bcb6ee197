#!/usr/bin/env python3
"""spe: static phase error at 400 MHz, started in lock; one mismatch sample a run under signoff."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
import measure                   # noqa: E402
from measure import figure, note  # noqa: E402

F_REF = 400e6
CYCLES = 32
STEPS = 50
MAX_CYCLES = 160
# the detector's inputs after its first inverter pair, and its outputs
PROBES = ["xcore.xpd.refi", "xcore.xpd.fbi", "xcore.up", "xcore.dn"]


def detector(w, vdd, start, stop):
    """Where the offset sits: the skew that the detector's input stages add (int_clk's path
    minus ext_clk's, ps) and the mean up minus dn pulse width (area over vdd, ps a cycle)."""
    half, hyst = vdd / 2, 0.2 * vdd
    t = w.time
    ext = measure.edges(t, w["ext_clk"], half, "rise", hyst)
    fb = measure.edges(t, w["int_clk"], half, "rise", hyst)
    refi = measure.edges(t, w["xcore.xpd.refi"], half, "rise", hyst)
    fbi = measure.edges(t, w["xcore.xpd.fbi"], half, "rise", hyst)
    ext = ext[(ext > start) & (ext < stop)]
    fb = fb[(fb > start) & (fb < stop)]
    ref_delay = measure.phase_error(ext, refi[refi > start])
    fb_delay = measure.phase_error(fb, fbi[fbi > start])
    inside = (t >= start) & (t <= stop)
    area = np.trapezoid(w["xcore.up"][inside] - w["xcore.dn"][inside], t[inside])
    return (fb_delay.mean() - ref_delay.mean()) * 1e12, area / vdd / ext.size * 1e12


def main():
    c = deck.Corner()
    run = inlock.start(c, "spe", F_REF, steps=STEPS, save=PROBES, max_cycles=MAX_CYCLES)

    t0, w, _, errors = run.run_cycles(CYCLES)
    errors = measure.window(errors, CYCLES, 0)
    figure("offset_ps", errors.mean() * 1e12)
    figure("offset_pp_ps", measure.peak_to_peak(errors) * 1e12)
    skew, up_minus_dn = detector(w, c.vdd, t0, run.now)
    figure("pd_skew_ps", skew)
    figure("up_minus_dn_ps", up_minus_dn)
    inlock.pump_figures(w)
    note(f"spe: seed {os.environ.get('SIGNOFF_SEED', 'none')}, {CYCLES} cycles from {t0 * 1e9:.2f} ns")
    run.finish()


if __name__ == "__main__":
    main()
