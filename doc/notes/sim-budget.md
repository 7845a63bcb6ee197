# Simulation budget (design review R10)

CPU minutes of the transistor runs, as the benches print them (`cpu_minutes`), one ngspice
thread each. Machine: 8 cores shared with other runs, so wall time is longer than CPU time.

| run | corner | CPU minutes | cycles simulated | run that made it |
|---|---|---|---|---|
| loop400 (whole transistor loop + logic, 400 MHz, from reset; T/50, chgtol 1e-13) | tt | 44.9 | 817 (2,043 ns) | CI run e278a33 |
| loop400 | ss | 40.9 | 849 (2,123 ns) | CI run e278a33 |
| loop400 | ff | 75.4 | 753 (1,883 ns) | CI run e278a33 |
| started-in-lock form, by hand (R3): core held at 9 taps, inv 0, vd preset to the line bench's 400 MHz lock point (34 mV), pd_en low 4 cycles, default tolerances | tt | 4.1 (ngspice's total; 3.6 in the transient) | 120 | hand run, deck `inlock_tt.sp` in this session's run folder; cells of CI run e278a33 |

## What sets the cost

Measured on the open-loop pre-run deck of loop400 (all ten blocks, 1,037 transistors,
5,464 circuit equations after the kit's subcircuits are expanded), tt, 10 ns, one thread
(`rusage all`, run folder of this session):

| longest step | timepoints in 10 ns | transient analysis time |
|---|---|---|
| 5 ps (the first loop400 deck: `tran 5p` with no longest step given) | 1,029 in 5 ns | 22 s in 5 ns |
| T/100 = 25 ps | 475 | 19.2 s |
| T/50 = 50 ps | 314 | 10.3 s |

About 75 % of the analysis time is device evaluation (matrix load), so time scales with the
transistor count and the timepoints. KLU as the solver gave no gain (2 min 23 s against
2 min 30 s on 20 ns at 5 ps). The loop bench uses T/50, the tools notes' step for frequency
and lock runs. The first loop400 run, at a 5 ps step, was stopped after 30 CPU minutes; the
third, at T/50 with the default tolerances, ran out of its 45 minutes
(doc/notes/loop400-first-run-budget.md).

On the closed loop at tt (60 ns from reset, cells of the third run, one thread):

| options | timepoints | analysis time | int_clk edges against the default |
|---|---|---|---|
| default (reltol 1e-3, chgtol 1e-14) | 5,826 | 200.7 s | — |
| longest step 100 ps instead of 50 | 5,799 | 200.7 s | not compared |
| trtol 12 | 5,826 | 205.5 s | not compared |
| method gear | 8,568 | 267.2 s | not compared |
| reltol 2e-3 | 4,020 | 151.5 s | not compared |
| abstol 1e-11, vntol 1e-5 | 5,834 | 186.8 s | within 0.58 ps |
| reltol 2e-3, abstol 1e-11, vntol 1e-5 | 4,046 | 142.6 s | within 1.47 ps |
| chgtol 1e-13 | 2,158 | 90.7 s | within 4.74 ps |

The lock bench takes chgtol 1e-13 (`benches/deck.py`, LOCK_OPTIONS); benches that read jitter
or offset to a picosecond keep the default. The closed loop with the logic still costs about
twice the open loop per simulated ns (1.3-1.5 s/ns against 0.71 s/ns for the started-in-lock
form below): where that goes (the logic's events, the search's clr pulses, the PD) is not
measured yet.

Wall time: signoff runs the corners and benches in parallel; in CI run e278a33 the three
loop400 runs and three line runs shared the 8 cores, and the line bench took 34 minutes at tt
when it ran alone with one other run beside it.

By block, the window detector is 397 of the 1,037 transistors and the phase detector 144.

## The started-in-lock run by hand

Before the started-in-lock benches existed, one run of that form was made by hand at tt: the core with the logic's outputs held (9 taps,
inv 0, as the line bench's algorithm picks at 400 MHz), the pump's capacitors preset to the
line bench's lock point, pd_en low for m + 2 = 4 cycles, 300 ns with the default tolerances
and T/50. It took 4.1 CPU minutes (0.71 s of analysis per simulated ns, without the logic).
The edge error went from +89 ps to about -20 ps and was still moving: the last two 32-cycle
means differed by 5.6 ps, so it had not met R3's 1 ps test after 115 measured cycles; the
benches will need more cycles than 5/β = 50 suggests.

## The started-in-lock benches

The benches of `benches/inlock.py` (doc/blocks/lock.md) each run a pre-run (one open-loop
transient, with its own parse and operating point) and a main run driven in pipe mode. On this
machine, shared with seven other sessions (load 10-15 on 8 cores), a cycle of the closed core
costs far more than the hand run above suggested, because the closed loop at the default
tolerances takes about 240 timepoints a cycle whatever the longest step:

| run (tt, schematic, branch inlock, 2026-12-20) | longest step, options | cycles | CPU minutes | CPU s a cycle |
|---|---|---|---|---|
| pre-run, three separate decks at 500 MHz (first version) | T/100, default | 3 × 5 | 3.15 | |
| pre-run, one deck, two control points, 500 / 400 MHz | T/50, default | 16 / 12 | 1.4-1.6 | |
| pre-run with 8 warm-up cycles, 400 MHz | T/50, default | 19 | 2.5-2.9 | |
| jitter, first run (ended at 66 cycles by a counting fault in the bench) | T/200, default | 66 | about 11.5 | about 9.5 |
| power, third run (ended by a fault in the bench after settling) | T/50, default | 130 at 500 MHz | not recorded | |
| `tolerance.py`, pre-run (first control point at 150 mV) | T/50, default | 19 | 2.88 | |
| `tolerance.py`, the same start at loop400's options | T/50, chgtol 1e-13 | 200 | 16.2 | 4.9 |
| `tolerance.py`, the same start at the default tolerances | T/50, default | 200 | 18.8 | 5.7 |
| spe, pre-run (first control point at 100 mV) | T/50, default | 19 | 2.50 | |

Over locked cycles the charge tolerance saves only 14 % (16.2 against 18.8 CPU minutes for
the same 200 cycles), against 63 % of the timepoints over the first 60 ns of loop400 above.

## Lock options against the default over locked cycles (design review L9)

`benches/tolerance.py` at tt (run by hand in the `jitter` bench's environment, branch inlock,
2026-12-20, schematic): one pre-run, then the same started-in-lock run, 9 taps, no
inversion, 400 MHz, T/50, for 200 cycles, once with `deck.LOCK_OPTIONS` (chgtol 1e-13) and
once with `deck.OPTIONS` (the default). Edge errors compared cycle by cycle from cycle 40 after
pd_en rose, when both were within 31 ps of ext_clk:

| figure | chgtol 1e-13 | default |
|---|---|---|
| mean edge error, cycles 40-198 | -15.0 ps | -16.5 ps |
| peak-to-peak, last 64 cycles | 0.6 ps | 10.1 ps |
| pump common mode at cycle 198 | 779.5 mV | 768.8 mV (least 763.2 mV at cycle 128) |
| largest difference of one cycle's edge, cycles 40-198 | 12.9 ps | |
| mean difference, cycles 40-198 / last 64 cycles | +1.5 ps / -7.9 ps | |

The loose tolerance is not a small error over locked cycles: it damps the pump's slow
common-mode loop (doc/notes/lock-cm-drift.md), which the line reads at 5.1 ps/mV, and moves
single edges by up to 12.9 ps. For loop400's verdict (edges within +-80 ps, flag, one edge a
cycle, vd in the span) that is inside the margin, and loop400 keeps chgtol 1e-13: the default
would cost little in lock but 2.7 times the timepoints in the start-up phase measured above,
and the run is 45 CPU minutes already. loop400's `error_ps` and `error_pp_ps` are therefore
not offset or jitter figures, and the benches that give those (spe, jitter, supply, power)
keep the default tolerances.

## What the started-in-lock benches cost CI

At the default tolerances a cycle of the closed core costs 5.7 CPU seconds at T/50 and about
9.5 at T/200 on this machine, and the pre-run 2.5-2.9 CPU minutes. A bench needs at least 96
cycles to show settling (three 32-cycle windows) plus what it reads, and with today's pump and
buffer the loop does not settle within 200 cycles (doc/notes/lock-cm-drift.md). So a run
costs, up to its cycle limit:

| bench | runs a landing | CPU minutes a run, settled at 96 cycles | at its cycle limit |
|---|---|---|---|
| spe (T/50, limit 160, 32 cycles read) | 24 | about 15 | about 21 |
| power (T/50 at 500 MHz, limit 200, 32 read) | 1 | about 12 | about 20 |
| jitter (T/200, limit 96, 64 read) | 3 | about 29 | about 29 |
| supply (T/50, limit 96, 161 read) | 1 | about 28 | about 28 |

These are estimates from the per-cycle costs above, not runs. spe alone comes to 360-500 CPU
minutes, the whole landing's budget, against the 4-6 CPU minutes a sample aimed at; jitter
and supply are close to 30 CPU minutes a run, and their cycle limits allow settling only at
the first check. Neither fits until the loop settles near 96
cycles (L4 and the pump's CMFB) and the cost of a closed-loop cycle comes down; where that
cost goes (about 240 timepoints a cycle at the default tolerances, against 50 set by T/50) has
not been traced.
