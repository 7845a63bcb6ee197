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
