# Settling test: short windows passed while the pump's common mode still fell

**Seen in.** The first pull-in run with windows sized from β
(`signoff sim signoff/impasta.toml pullin250fb --corner tt`, branch inlock, commit eac9a43,
2026-12-21, extracted line). The lock read around itself gave β = 0.215 at 16 taps, so the
windows were 8 cycles and the test could pass after 24. It passed at 48 cycles with 0.86 ps
between window means, while the pump's common mode was still falling by 0.4 to 0.7 mV a cycle
(800 mV at the loop's closing, 771 mV at cycle 44) and the edge scattered by 2 to 5 ps from
cycle to cycle at the default tolerances. The second run below went on to 176 cycles, and the
common mode to 747 mV.

**Cause.** A window of 2/β cycles suits the loop's own response, but the pump's common mode is
the slowest state (a time constant of about 50 cycles, review V2), and the edge follows it:
by 0.36 ps/mV in the supply run at tt, by 0.05 ps/mV in the jitter run, hardly at all here.
Over 8 cycles a drift of 0.1 ps a cycle stays under the 1 ps test. Eight edges also average
the solver's scatter down only to about 1 ps, so the test passed or failed by chance.

**Fix.** The test also asks that the common mode has settled: the steps between its three
window means, read as a geometric series, must leave under 2 mV of travel
(`inlock.cm_settled`, printed as `settle_cm_mv`). With that and windows of at least 16
cycles (commit f8ad2e7) the same run settled at 176 cycles with 0.58 ps and 0.76 mV, edge
-17.6 ps, in 4.74 CPU minutes (21,090 timepoints, 108,228 Newton iterations), and met
`fallback_lock`. The edge there did not move with the common mode, so the new test cost 128
cycles that this bench did not need; a common-mode loop that settles in 20 cycles (V2) gives
them back.

At ff (`pullin250fb --corner ff`, the same commit) 16-cycle windows were still too short for
the scatter: the common mode had settled (0.01 mV to come), but the run needed 288 cycles,
15.3 CPU minutes (40,679 timepoints, 378,880 Newton iterations), before two window
differences fell under 1 ps together. The windows are now sized from the scatter itself
(commit 2ecb346): `inlock.edge_scatter` reads it from the median absolute second difference
of the last 64 edge errors, and a window holds enough cycles that the scatter moves the
difference of two window means by at most 0.67 ps rms. The least window is 8 cycles again.
