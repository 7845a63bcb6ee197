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
MAX_CYCLES = 192
PROBES = inlock.DETECTOR_INPUTS + ["xcore.up", "xcore.dn"]


def detector(w, vdd, start, stop):
    """Where the offset sits: the skew that the detector's input stages add (int_clk's path
    minus ext_clk's, ps, `inlock.input_skew`) and the mean up minus dn pulse width (area over
    vdd, ps a cycle)."""
    t = w.time
    ext = measure.edges(t, w["ext_clk"], vdd / 2, "rise", 0.2 * vdd)
    cycles = int(((ext > start) & (ext < stop)).sum())
    if cycles == 0:
        raise measure.MeasureError(f"no ext_clk edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    skew = inlock.input_skew(w, vdd, 1 / F_REF, start, stop)
    inside = (t >= start) & (t <= stop)
    area = np.trapezoid(w["xcore.up"][inside] - w["xcore.dn"][inside], t[inside])
    return skew * 1e12, area / vdd / cycles * 1e12


def main():
    c = deck.Corner()
    run = inlock.start(c, "spe", F_REF, steps=STEPS, save=PROBES, max_cycles=MAX_CYCLES,
                       options=inlock.KLU_OPTIONS, skew=True, inverted=True, warm=True, least=CYCLES)

    # The offset is read over the last 32 settled cycles: the settling test's windows agreed
    # there within 1 ps, so 32 more cycles would read about the same mean.
    w = run.waveforms()
    ext, errors = run.edge_errors(w)
    if errors.size != run.errors.size:
        raise measure.MeasureError(f"spe: {errors.size} edges read back, {run.errors.size} at the settling check")
    last = measure.window(errors, CYCLES)
    start, stop = ext[-CYCLES] - run.period / 2, ext[-1] + run.period / 2
    figure("offset_ps", last.mean() * 1e12)
    figure("offset_pp_ps", measure.peak_to_peak(last) * 1e12)
    skew, up_minus_dn = detector(w, c.vdd, start, stop)
    figure("pd_skew_ps", skew)
    figure("up_minus_dn_ps", up_minus_dn)
    figure("preset_offset_ps", run.preset.offset * 1e12)
    inlock.pump_figures(w)
    note(f"spe: seed {os.environ.get('SIGNOFF_SEED', 'none')}, the last {CYCLES} of "
         f"{errors.size} cycles, from {start * 1e9:.2f} ns")
    run.finish()


if __name__ == "__main__":
    main()
