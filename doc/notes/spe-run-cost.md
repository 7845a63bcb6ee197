# spe: a started-in-lock run costs too much for 24 runs in CI

**Seen in.** `signoff sim signoff/impasta.toml spe --corner tt --samples 0` (branch inlock,
2026-12-21, schematic, default tolerances, T/50): settled at 143 cycles and read 32 more, 17.0
CPU minutes. The row wants 8 mismatch samples at each of three corners, 24 runs, and CI has 360
CPU minutes for everything, so spe would take about 400 of them.

**Cause.** A cycle of the closed core costs 60-80 timepoints and 350-410 Newton iterations
whatever the longest step, because the 16 taps, the mux and the detector switch at different
times through the cycle. The settling test needs three agreeing 32-cycle windows after the
loop closes, so a run is at least 96 cycles, and the main run starts from a DC operating point
with the line still warming up: the edge moves 10 to 20 ps late over the first cycles, after
pd_en has risen, and the loop (β = 0.07 at tt) takes about 40 cycles to take that out. The
pre-run costs about 2 CPU minutes more.

**Attempts.** Each line is one run at tt without mismatch, branch spe, 2026-12-21, schematic.

- Tolerances reltol 2e-3, abstol 1e-11, vntol 1e-5 (`inlock.OFFSET_OPTIONS`) in the pre-run and
  the main run, T/50, the preset aimed at the detector's input skew, the offset read over the
  last settling window (`signoff sim signoff/impasta.toml spe --corner tt --samples 0`):
  settled at 127 cycles, 8,956 timepoints, 45,089 iterations, 10.1 CPU minutes (1.9 in the
  pre-run) on a machine loaded to 12 on 8 cores, `offset_ps` = -14.6.
- The same with a longest step of T/25 (a copy of the bench with STEPS = 25, same command
  form): settled at 111 cycles, 5,668 timepoints, 8.0 CPU minutes, but `offset_ps` = +6.1 and
  `up_minus_dn_ps` = +51.4. The longer step misreads the detector's pulses, so T/25 was rejected.
- The preset aimed at the detector's input skew measured in the pre-run (-12.8 ps), in both
  runs above. The first started at +0.2 ps, where a preset on ext_clk's edge would have put it
  about 13 ps later, but the warm-up still carried the edge to +8.7 ps by cycle 4, and the run
  settled at the 128-cycle check rather than the 96-cycle one.

**Where it stands.** The eight tt samples (`signoff sim signoff/impasta.toml spe --corner tt
-j 2`, same branch and day) took 9.2 to 14.5 CPU minutes each, 99 in all, on a machine loaded
to 12 on 8 cores; the three that ran to the 160-cycle limit cost 14.5 each. At that rate the 24
runs take about 270 CPU minutes, more with ff, where one sample (`--corner ff --samples 2
-j 1`) took 4.2 CPU minutes in the pre-run and about 12 CPU seconds a cycle, and was stopped
by the 30-minute run limit at 112 cycles. That is well above the 100 that would let spe into CI beside the
other benches, so spe stays out of the sign-off configuration and its row stays pending. What
is left to try: a main run that starts from the pre-run's warmed state instead of a new
operating point (one ngspice process, the codes changed by `alter` after the pre-run), which
would remove the warm-up kick, and a pump whose common mode holds between pulses, which would
remove the slow drift that kept two tt samples from settling (doc/notes/lock-cm-drift.md).
