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

No started-in-lock bench exists yet (spe, jitter, supply and power are pending). To size them,
one run of that form was made by hand at tt: the core with the logic's outputs held (9 taps,
inv 0, as the line bench's algorithm picks at 400 MHz), the pump's capacitors preset to the
line bench's lock point, pd_en low for m + 2 = 4 cycles, 300 ns with the default tolerances
and T/50. It took 4.1 CPU minutes (0.71 s of analysis per simulated ns, without the logic).
The edge error went from +89 ps to about -20 ps and was still moving: the last two 32-cycle
means differed by 5.6 ps, so it had not met R3's 1 ps test after 115 measured cycles; the
benches will need more cycles than 5/β = 50 suggests.
