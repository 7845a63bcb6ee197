# compare: the loop had not settled before the step, and the run cost over 30 CPU minutes

**Seen in.** The part run of `make long-rows` on 8bb45a7 (`signoff sim sweeps/rows.toml
compare --corner tt`, 2026-12-21, schematic). The step error was met (11.5 %), but the
phase step came after a fixed 48 cycles, when the two last 16-cycle means still differed by
10.6 ps. At ff the same run was stopped unfinished after 47 wall minutes, its transistor run
23 CPU minutes in.

**Cause.** The bench ran one fixed transient and never applied the started-in-lock settling
test. It also ran at the lock runs' `chgtol=1e-13`, which the started-in-lock benches leave at
its default because it damps the pump's common-mode loop. At tt the common mode falls from
800 to 760 mV over the first 140 cycles (design note "Loop at lock: the pump's common mode
drifts and rings, and the line follows it"), and the edge follows it, so 48 cycles were far
too few. The cost at ff is mostly Newton iterations. A closed-loop cycle there takes about 87
timepoints and 10 iterations a timepoint, twice tt's 5, and three quarters of the analysis
time or more goes to loading the devices.

**Fix.** The transistor run now goes on in one ngspice process in pipe mode until
`inlock.settled` passes (three successive 32-cycle means within 1 ps, at least 5/beta cycles),
checked every 8 cycles up to 160. The clock sources are pulses, and the phase and frequency
steps are made by `alter` on them a quarter period before an edge, where both clocks are low
with or without the step. The phase response is read over 50 cycles. The run takes
`inlock.OFFSET_OPTIONS` with KLU, and the bench's own taps deck runs at T/50 (the line bench
found delays within 2 ps of T/100's there).

## Attempts

Hand runs of 24 closed-loop cycles at ff (`inlock.Locked` with a fixed preset of 5 taps,
inv 1, vd 21 mV; cells of CI run 2a9a1a9; T/50; machine load about 9 on 8 cores):

- `inlock.OFFSET_OPTIONS`: 2,338 timepoints, 24,327 iterations, 192 CPU s in all.
- The same with `chgtol=1e-13`: 2,187 timepoints, 25,808 iterations, 216 CPU s, and the edges
  moved by up to 5 ps against the first run within 25 cycles.
- The same as the first with KLU: identical timepoints, iterations and edges. Factor and solve
  took 28 s against 35 s. Loading the devices (119 to 173 s) is untouched, so the whole run
  gains about 5 %.

Bench runs, schematic, 2026-12-21, with a load average of 9 to 11 on the 8 cores:

- tt, `signoff sim sweeps/rows.toml compare --corner tt`, the code of 4c96484 with the taps deck
  still at T/100 and without KLU: settled at 144 cycles (`settle_ps` 0.98), `step_error_pct`
  9.0, m = 1, frequency step 8.7 %. 36.8 CPU minutes: the model's decks 13.3, the pre-run 2.3,
  the transistor run 21.2 (239 cycles, 18,016 timepoints, 92,317 iterations).
- ss, `signoff sim sweeps/rows.toml compare --corner ss` at bfb9906 (taps at T/50, KLU):
  settled at 136 cycles (0.89 ps), `step_error_pct` 19.9, m = 1, frequency step 10.3 %.
  17.1 CPU minutes: the model's decks 5.4, the pre-run 1.6, the transistor run 10.0 (226 cycles,
  16,649 timepoints, 78,075 iterations).
- ff, `signoff sim sweeps/rows.toml compare --corner ff` at bfb9906: settled at 112 cycles
  (0.90 ps), `step_error_pct` 11.0, m = 1, frequency step 19.9 %. 43.9 CPU minutes: the model's
  decks 16.8, the pre-run 3.5, the transistor run 23.6 (207 cycles, 19,630 timepoints, 210,573
  iterations). An earlier ff run at the tt run's code was stopped in its taps deck to free a
  core for the KLU trial above.
- The first hand run's deck with the ff models at 27 °C instead of -40 °C: 1,918 timepoints,
  10,439 iterations (5.4 a timepoint), 99 CPU s. The cold doubles the Newton iterations.
- The first hand run at -40 °C with KLU and `gmin=1e-10`, then with KLU and `rshunt=1e12`:
  24,514 and 24,409 iterations for 2,347 and 2,345 timepoints, so nodes left floating by the
  cold's low leakage are not what slows Newton down.
- tt, `signoff sim sweeps/rows.toml compare --corner tt` at a07608e (the code of the ss and ff
  runs): settled at 152 cycles (0.55 ps), `step_error_pct` 8.9, m = 1, frequency step 9.1 %.
  20.1 CPU minutes: the model's decks 6.5, the pre-run 2.2, the transistor run 11.4 (247
  cycles, 18,581 timepoints, 95,310 iterations). Against the first tt run, the taps deck at
  T/50 read the delays within 4 ps near the lock point and 24 ps at the long end of D_16, and
  the model's gain at 400 MHz came out 2 % lower (1,468 against 1,497 ps/V).

**Where it stands.** tt and ss run under 30 CPU minutes, ff does not (43.9). At ff the model's
decks alone take 16.8 and the transistor run 23.6, because every timepoint at -40 °C needs
twice the Newton iterations. What is left to try: the started-in-lock warm start of branch
inlock4 (the main run going on in the pre-run's process, its preset trimmed to the loop's own
zero), which needs a hook for the compare bench's own core and clocks, and finding why Newton
converges slowly in the cold.
