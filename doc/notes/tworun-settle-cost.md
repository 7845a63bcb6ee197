# tworun400: the settling run cost more than the transistor loop

**Seen.** tworun400's settling run at ss (line, mux, output buffer and divider behavioural, the
rest in transistors, the logic in d_cosim) passed 30 CPU minutes without reaching lock, where
loop400 on transistors alone locks at ss in 41. Short runs of the settling deck from reset
(40 ns, the ss fit of `signoff sim signoff/impasta.toml probe --corner ss`, a hand-made bench
that ran tworun400's tuning and kept its files, branch tworun, 2026-12-21, schematic) counted
with `rusage all`:

| deck, 40 ns from reset | equations | timepoints | rejected | Newton iterations |
|---|---|---|---|---|
| every block in transistors (loop400's deck) | 4,613 | 1,274 | 137 | 5,991 |
| hybrid, behavioural models as they were | 2,799 | 3,112 | 781 | 24,421 |
| the same, divider in transistors | 3,023 | 3,045 | 743 | 23,581 |
| the same, line in transistors | 3,695 | 1,772 | 348 | 10,627 |
| hybrid, smooth integrators (1 pF) | 2,799 | 2,957 | 894 | 12,578 |
| hybrid, smooth integrators at 1 fF | 2,799 | 1,480 | 217 | 6,967 |
| as above, ext_clk from a squared sine | 2,799 | 1,292 | 230 | 6,424 |
| as above, reltol 2e-3 | 2,799 | 1,046 | 107 | 5,439 |
| as above, chgtol 1e-12 as well (not taken) | 2,799 | 843 | 0 | 4,537 |

CPU seconds are left out of the table: the machine ran 12 jobs on 8 cores, and a Newton
iteration cost 9 to 21 ms by the load beside it.

**Cause.** The behavioural line, mux and buffer, not the divider and not the transistor blocks.
Their ramp integrators had two faults. The end stops were corners (a gain of 20 clamped at
y = 0.95), so each of the 18 integrators broke the step control twice a cycle, and the
ternaries behind them cost Newton iterations (7.8 a timepoint against 4.7 on transistors).
And y's 1 pF at 1 V holds 1 pC, ten times the lock runs' chgtol of 0.1 pC. ngspice's charge
tolerance is reltol times the larger of a node's charge and chgtol, so every ramp was followed
to reltol and the line, always switching somewhere along its 16 cells, held the step near
25 ps all cycle. On transistor nodes the charge is a few fC, below chgtol, and the same
option loosens them.

**Fix.** Each integrator now follows dy/dt = (x - (y^3 + y)/2) / tau, smooth everywhere,
with its own DC path (the 10 mS limiter goes). Its capacitor is 1 fF with the current scaled
to match. The table's rows for the smooth integrators were run with dy/dt = (x - y^3) / tau;
the linear term came after the first whole run at ss, whose hybrid deck at vd = 0 could not
find its operating point with it missing. Newton's first step from y = 0 then has no slope
to go on, the plain iteration failed, source stepping failed too, and ngspice went on from a
state with vcm at 2.72 V without printing an error. That hybrid deck's cell came out 2.2 %
short, the fit took it at face value, and the checking deck then read the hybrid path
68 ps long at 16 taps. With the linear term the same deck converges in the plain iteration
(vcm 0.7602 V), and the bench now stops on any deck whose source stepping fails. The fitted
line alone keeps the delays of the old model within 0.9 ps (1 pF cubic law) and, with the
linear term on 1 fF, within 6 ps at the slowest point, 324.4 against 330.8 ps at ss, where
tworun400's own correction of the fit takes over. The settling run's ext_clk source is a squared sine
through the same two inverters, since a pulse's corners are breakpoints, and the run takes
reltol 2e-3 beside loop400's chgtol. Together these take the hybrid from 4.1 to 0.91 times
the transistor loop's Newton iterations, each on 61 % of the equations.

Tolerances move the start-up's edges more than the lock's. Against the same deck at the
default reltol, reltol 2e-3 moved int_clk's edges by up to 56 ps over the first 40 ns (the
first three edges, while the line fills from the operating point) and by up to 30 ps later in
the reset, when the pump is still centring. The lock run reads its edges to +-80 ps and hands
its vd to transistor runs that start 40 ps either side of it, so reltol 2e-3 was taken.
chgtol 1e-12 would have saved 17 % more iterations, but it moves the hybrid's charge
tolerance onto the transistor nodes' scale and was not measured in lock, so it was left out.

## Attempts at the 30-minute budget

The bench must run in 30 CPU minutes at ss and at ff. The attempts so far:

1. Clamped ramps on 1 pF, chgtol 1e-13 (the bench as first written; ss, 2026-12-20 and
   2026-12-21): the settling run alone passed 30 CPU minutes without reaching lock.
2. Smooth integrators on 1 fF, ext_clk from a squared sine, reltol 2e-3 (40 ns probes above,
   ss, 2026-12-21): 0.91 times the transistor loop's Newton iterations on 61 % of its
   equations, which from loop400's 41 CPU minutes at ss puts the settling run near 23
   minutes on a machine loaded as CI's was, and the whole bench near 40.
3. The same with the linear term, in the whole bench (`signoff sim signoff/impasta.toml
   tworun400 --corner ss`, 2026-12-21, 04:45, and its transistor part rerun by hand on the same
   files): tuning 4.6, settling run 30.7 (2,343 ns, 59,138 timepoints, 314,250 Newton
   iterations, on a machine at load 9 to 13), transistor runs 7.1, about 42 CPU minutes in
   all. Not met; the settling run alone is at the budget.
4. The same bench with the starts aimed from the transistor table (`signoff sim
   sweeps/rows.toml tworun400 --corner ss`, branch tworun4, commit e63ef64, 2026-12-21, 09:22,
   load 8 to 12 on 8 cores): tuning 3.6, settling main run 29.9 (55,011 timepoints, 288,439
   Newton iterations, the flag 796 cycles after reset and the run ended 873 cycles in),
   transistor runs 8.0, 41.5 CPU minutes in all. Not met. The settling run alone is at the
   budget: about 63 timepoints a cycle, of which the T/50 step alone forces 50, at 5.2
   iterations a timepoint, and the sequencer's own counts put the lock flag some 800 cycles
   after reset.
5. The bench as it stands, with the probe of the transistor path (`signoff sim
   sweeps/rows.toml tworun400 --corner ss`, commit 230a11a, 2026-12-21, 10:29, load 10 to 13
   on 8 cores): tuning 4.1, settling run 26.3 with its pre-run (the same 55,011 timepoints and
   288,439 iterations as attempt 4), transistor runs 5.5 (the held runs now start from zero
   with dynamic gmin stepping, which converges sooner than source stepping from the
   `.nodeset`), 36.0 CPU minutes in all. Not met, by 6 minutes. What is left is the settling
   run: a longest step of T/25 would drop most of the forced timepoints, but on the transistor
   loop it misread the detector's pulses by 51 ps (doc/notes/spe-run-cost.md), and the tools
   notes ask 50 steps a cycle for a frequency run, so it was not tried here.
6. The same bench at ff (`signoff sim sweeps/rows.toml tworun400 --corner ff`, commit 230a11a,
   2026-12-21, 10:29, load 10 to 13): tuning 11.9 (every tuning deck from zero), settling run
   40.3 (46,771 timepoints and 489,603 iterations, 10.5 a timepoint, over 569 cycles), transistor
   runs 10.3, 62.5 CPU minutes in all. Not met, by 32.5 minutes.
