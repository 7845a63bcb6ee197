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

## Warm start (branch inlock4)

Each line is one run at tt without mismatch unless it names a sample, 2026-12-21, schematic,
on a machine loaded to 9 to 11 on 8 cores. "The spe copy" is a copy of sweeps/rows.toml holding only the spe bench, run as
`signoff sim COPY spe --corner tt --samples 0 -j 1`.

- Reference, the bench as it was (`signoff sim sweeps/rows.toml spe --corner tt --samples 0
  -j 1`, at a72eb16): settled at 127 cycles, `offset_ps` = -14.62, 8,955 timepoints and 46,522
  iterations in the main run, 10.8 CPU minutes (2.1 in the pre-run).
- Warm start, the main run going on in the pre-run's process with vd moved by charge pulses
  and the codes by `alter` (the spe copy, tt): settled at 127 cycles, `offset_ps` = -14.63,
  10,914 timepoints with the pre-run's, 11.8 CPU minutes. The warm-up kick went, but the
  pre-run's lock point was 20 ps off the loop's (open-loop edge +7.7 ps against the -11.9 ps
  aimed at), which the loop took about 40 cycles to take out. No gain on its own.
- KLU in place of ngspice's sparse solver, 60 ns of the reference's main deck at tt by hand:
  the same 1,613 timepoints and 8,352 iterations, 64 s of transient against 104 s (factoring
  5.4 s against 23.2 s, solving 1.7 s against 12.8 s). The pre-run at tt fell from 2.1 to
  1.1-1.6 CPU minutes in the runs below.
- `.options bypass=1` on the same 60 ns: 9,173 iterations against 8,352 and 102 s against 104 s,
  so it was dropped.
- Warm start with KLU and a trim to the loop's own zero (the loop closed 8 cycles, vd moved to
  where its pump charge nets to zero, pd_en low m + 2 cycles again; the spe copy, tt): settled
  at 111 cycles, `offset_ps` = -14.65, 10,677 timepoints, 6.7 CPU minutes. The trim put the
  zero at -18.9 ps, because it read two cycles in which the detector had not armed
  (doc/notes/inlock-trim-arming.md).
- The trim's pump slope: the samples fitted 0.5 to 2.8 times the nominal 2 Icp / C, and tt
  sample 3, whose fit of about 2.2 fell outside the bound of 2 then set, was trimmed at the
  nominal slope to -15.9 ps and settled at -7.4 ps after 128 cycles. Its own fit gives
  -7.5 ps. The bound is now 4.
- Common-mode preset, looked at on the run above with the pump's inner nodes saved: the common
  mode falls from 800 to 757 mV over about 130 cycles once the loop closes (a time constant of
  about 57 cycles), and its end point cannot be read from the held pump, where cm_s stays
  within 5 mV of vcm while the dummy followers' offsets grow from 5 to 15 mV. No preset was
  made.
- Timepoints: at tt a cycle takes 65, of which about 50 sit at the T/50 limit between the
  clock's edges and about 8 at each edge; at ff (-40 C) 72 to 74 in the same pattern. The ff
  cost is in the Newton iterations: ff sample 1 below took 158,952 iterations for 14,159
  timepoints (11.2 a timepoint) where tt sample 1 took 56,558 for 10,729 (5.3). Why Newton
  converges so slowly at ff was not found in the time left.
- Settling test: no started-in-lock run could settle before 111 cycles, since the first check
  read 95 edges (doc/notes/inlock-first-check.md). The warm start now reads 96 there.

## Where it stands with the warm start

The mismatch samples with the warm start, KLU and the trim (doc/blocks/lock.md, "Mismatch
samples with the warm start") all settled: tt 8 of 8 in 56.7 CPU minutes (5.7 to 8.1 a run),
ss 8 of 8 in 49.8 (5.4 to 7.2), and ff 7 of 8 in 109.2 (13.8 to 18.6), the eighth stopped
unfinished at the session's end. The plan's 5 CPU minutes a run is not reached. A run is now 25 pre-run cycles, about 20 cycles of preset and trim, and 96 to 144 cycles after
the loop closes, at about 2.5 CPU seconds a cycle at tt on this loaded machine and twice that
at ff. Three things still hold it up: the pump's common mode, which falls by up to 60 mV over
more than 100 cycles once the loop closes and keeps the windows apart (doc/notes/lock-cm-drift.md);
the trim, which reads the loop's zero while that drift starts and misses it by more than 3 ps
in 10 of the 23 samples; and ff's Newton iterations. The 24 runs take about 230 CPU minutes
(the eighth ff run taken at the other seven's mean), so spe still does not fit beside the
other benches in CI.
