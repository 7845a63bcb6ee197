#!/usr/bin/env python3
"""The lock runs' loose charge tolerance against the default, at 400 MHz."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                      # noqa: E402
import inlock                    # noqa: E402
import measure                   # noqa: E402
from measure import figure, note  # noqa: E402

F_REF = 400e6
CYCLES = 200
SKIP = 40
STEPS = 50


def series(c, name, period, preset, options):
    run = inlock.Locked(c, name, period, preset, steps=STEPS, options=options)
    run.run_to(run.now + CYCLES * period)
    w = run.waveforms()
    ext, errors = run.edge_errors(w)
    cm = np.interp(ext, w.time, (w["xcore.vcp_p"] + w["xcore.vcp_n"]) / 2)
    cpu = run.close()
    return ext, errors, cm, cpu


def main():
    c = deck.Corner()
    period = 1 / F_REF
    preset = inlock.pre_run(c, period, tag="tolerance_pre")
    runs = {}
    for name, options in (("loose", deck.LOCK_OPTIONS), ("default", deck.OPTIONS)):
        runs[name] = series(c, "tolerance_" + name, period, preset, options)
        ext, errors, cm, cpu = runs[name]
        late = errors[SKIP:]
        figure(f"{name}_mean_ps", late.mean() * 1e12)
        figure(f"{name}_pp_ps", measure.peak_to_peak(late) * 1e12)
        figure(f"{name}_cm_drop_mv", (cm[SKIP] - cm[-1]) * 1e3)
        figure(f"{name}_cpu_minutes", (cpu - preset.cpu) / 60)
    count = min(runs["loose"][1].size, runs["default"][1].size)
    difference = (runs["loose"][1][:count] - runs["default"][1][:count])[SKIP:]
    figure("largest_difference_ps", np.abs(difference).max() * 1e12)
    figure("mean_difference_ps", difference.mean() * 1e12)
    table = np.column_stack([runs["default"][0][:count] * 1e9, runs["default"][1][:count] * 1e12,
                             runs["loose"][1][:count] * 1e12, runs["default"][2][:count] * 1e3,
                             runs["loose"][2][:count] * 1e3])
    np.savetxt(os.path.join(c.dir, "tolerance.csv"), table, delimiter=",", fmt="%.4f",
               header="ext_ns,default_ps,loose_ps,default_cm_mv,loose_cm_mv", comments="")
    note(f"cycles {SKIP}..{count - 1} after the loop closes; pre-run {preset.cpu / 60:.2f} CPU minutes")


if __name__ == "__main__":
    main()
