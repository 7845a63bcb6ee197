# Compare at tt: one pd_ref edge read 12 ps off where the solver stepped across it

**Seen in.** `signoff sim sweeps/rows.toml compare --corner tt --out build/runs/compare_tt`
(branch inlock, commit 0d04030, 2026-12-21, extracted line). The transistor loop settled by
the started-in-lock test at 155 cycles (`settle_ps` 0.81, `settle_cm_mv` 1.14, lock read at
vd +47.0 mV, β 0.051), and the run went on through the phase and frequency steps (21,850
timepoints and 111,925 Newton iterations, pre-run included). The bench then stopped with
"pd_ref's edges move up to 12.4 ps against its source's besides the step", so `model_step`
had no value.

**Cause.** One edge, the 77th of 251, read 12.4 ps early against the other pd_ref edges,
which all lay within 1 ps of their sources. Around it the solver took its longest step,
50 ps (T/50, at `inlock.OFFSET_OPTIONS`), straight through the driver's edge: pd_ref read
-0.03, 1.38 and 1.91 V at three successive timepoints, and the crossing interpolated between
them lies 12 ps from where the neighbouring edges put it. At edges 76 and 78 the steps were
8 to 35 ps. The loop's edges are not in doubt; the check reads the reference's own edge.

**Fix.** Not made. The settling test now stops the run first after 5/β cycles instead of
every 8, which may give the solver longer steps through some edges than before; whether the
same edge would have been read off with the old stops was not run. Two candidates: a longest
step of T/100 in the compare run, or reading pd_ref's edges from its source (a pulse with
known corners) plus the driver's delay measured at the edges that have short steps.
