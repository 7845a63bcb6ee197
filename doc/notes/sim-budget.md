# Simulation budget (design review R10)

CPU minutes of the transistor runs, as the benches print them (`cpu_minutes`), one ngspice
thread each. Machine: 8 cores shared with other runs, so wall time is longer than CPU time.

| run | corner | CPU minutes | cycles simulated | run that made it |
|---|---|---|---|---|
| loop400 (whole transistor loop + logic, 400 MHz, from reset; T/50, chgtol 1e-13) | tt | 44.9 | 817 (2,043 ns) | CI run e278a33 |
| loop400 | ss | 40.9 | 849 (2,123 ns) | CI run e278a33 |
| loop400 | ff | 75.4 | 753 (1,883 ns) | CI run e278a33 |
| line bench (span ramp, 22 taps transients, delay and sampler runs; dll_core) | tt, 125 C | 19.8 | 22 x 7-10 ns at 500 MHz, 2 x 470 ns static, about 60 ns of samplers | `signoff sim signoff/impasta.toml line --corner tt`, branch line after merging main 4d3189b, 2026-12-21 |
| line bench, delay and sampler runs alone | ff, 125 C | 4.0 | about 75 ns at 2.64 ns a cycle | rerun from preview A's taps files, `build/hand/finishA`, 2026-12-20 |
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

## Where the closed loop's extra time goes

We split the closed loop's cost on short runs of loop400's main deck from reset, built from
`benches/deck.py` and `benches/loop400.py` with the kit's `tt` models, 27 °C, 1.80 V,
chgtol 1e-13 (LOCK_OPTIONS) and a longest step of T/50, one thread. These were hand runs in the
run folder `build/simcost/` of branch simcost on 2026-12-20, all schematic. Each variant
changes one thing against the closed loop, and the counts come from `rusage all` at
checkpoints. Seconds are a poor measure on the shared machine. Three runs with identical counts (latch
and its two variants below) took 11.4, 19.7 and 23.5 ms per Newton iteration, depending on
the load beside them, so timepoints and iterations are the figures to compare.

| run | what changed | span | timepoints per ns | rejected per ns | iterations per ns | analysis s per ns |
|---|---|---|---|---|---|---|
| closed | loop400's main deck: the logic in d_cosim between its two bridges | 30-200 ns | 36.5 | 5.5 | 186 | 3.0 |
| replay | the logic's outputs replayed by PWL sources from the closed run (20 ps edges), no XSPICE part | 30-110 ns | 24.8 | 0 | 142 | 1.6 |
| static | the logic's outputs held by level sources at CENTRE's values (4 taps, inv 0) | 30-200 ns | 25.6 | 0.4 | 145 | 2.8 |
| detached | static core, with the logic and both bridges running into dummy nets | 30-110 ns | 34.7 | 4.7 | 181 | 1.8 |
| adc_cosim | static core, adc_bridge and d_cosim only | 30-60 ns | 35.0 | 4.7 | 182 | 2.8 |
| adc_only | static core, the input adc_bridge only | 30-60 ns | 34.8 | 4.7 | 181 | 2.8 |
| adc_regs | static core, one adc_bridge on the 11 register inputs (static levels) only | 0-30 ns | 34.6 | 4.3 | 178 | 2.7 |
| adc_live | static core, one adc_bridge on the window's outputs, rst_n and clk_div only | 0-30 ns | 34.8 | 4.3 | 179 | 2.8 |
| latch | static core plus two XSPICE digital inverters in a loop, with no analog port | 0-30 ns | 34.7 | 4.3 | 178 | 2.0 |
| latch, itl4 40 | as latch, 40 iterations allowed per timepoint | 0-30 ns | 34.7 | 4.3 | 178 | 3.5 |
| closed, itl4 40 | as closed, 40 iterations allowed per timepoint | 30-60 ns | 36.6 | 5.6 | 189 | 5.9 |
| latch, maxord 2 | as latch, maxord given explicitly | 0-30 ns | 34.7 | 4.3 | 178 | 4.2 |
| static, maxord 1 | as static, backward Euler only | 0-30 ns | 48.3 | 11.9 | 242 | 5.1 |

The closed loop takes 1.43 times the timepoints and 1.28 times the Newton iterations of the
same core with its logic's outputs held, and it rejects about 14 timepoints a reference cycle
where the held core rejects one. The replay shows that the logic's activity itself costs
nothing measurable. The reset, the MODE write, the inversion change at 120 ns and the first
clr pulse at 180 ns did not move the closed loop's rate either (36.3 to 36.7 points per ns in
every interval). The whole overhead appears as soon as any XSPICE code model is in the deck.
One adc_bridge on static levels, or two digital inverters that touch no analog node, cost as
much as the logic with both bridges. So it is not the bridges' delays, edge rates or
thresholds, not d_cosim, not the dac's breakpoints, and not the window, the PD or the divider,
whose devices are the same in every row. The operating point and the first 26 timepoints are
bit-identical with and without the code model. The runs part at 110 ps, a few steps after the
end of ext_clk's first ramp, and the extra rejections are not Newton failures (itl4 40 changes
no count).

It is a property of ngspice-45, and a minimal deck shows it in a second: 100 ns of a pulse
into an RC ladder with a diode, at a 50 ps longest step.

```
step control with and without a code model
vclk in 0 pulse(0 1.8 0 50p 50p 1.2n 2.5n)
r1 in a 1k
c1 a 0 100f
r2 a b 1k
c2 b 0 100f
d1 b 0 dmod
.model dmod d(is=1e-14 cjo=10f)
r3 b c 2k
c3 c 0 200f
a_latch1 d_p d_q dinv
a_latch2 d_q d_p dinv
.model dinv d_inverter(rise_delay=10p fall_delay=10p)
.options method=trap
.control
tran 5p 100n 0 50p
rusage all
.endc
```

Without the two `a_latch` lines it takes 2,489 timepoints and rejects none; with them it takes
2,925 and rejects 79. An analog-only gain code model in their place does the same. With a sine
source both forms take 2,011 points, and with a tanh-edged behavioural source 2,012 and 2,940.
The extra points are not wasted: with the code model the ramp crossings of node b lie within
0.4 ps of a reference run (reltol 1e-6, 0.5 ps step), against 1.7 ps without it. The step
control behaves as if it were stricter near sharp edges whenever a code model is loaded. We
did not find the line in ngspice that does it.

Nothing in the bench's bridges removes this cost, and loosening the step control would give
back the accuracy it buys, so loop400's deck is left as it is. The loop's logic must stay in
d_cosim. The cheaper path is the one design review L6 already took: benches that do not need
the logic (tworun400, the started-in-lock benches) hold its outputs by sources and pay no such
overhead. Two points follow for the budget:

- A run with d_cosim costs about 1.3 times the iterations of the same core without it. That
  is 1.3 of the factor of about two seen in CI. The rest of that factor compares CPU seconds
  taken under different loads (the 0.71 s/ns started-in-lock run against the CI loop400
  runs), and phases that these short runs did not reach (SEARCH's tap changes, FINE's PD),
  which were not measured here.
- Budget comparisons should carry timepoints and Newton iterations beside CPU minutes, since
  seconds per iteration varied by a factor of two between identical runs on this machine.
  loop400's main run now ends with `rusage all` and prints both counts as a note in its log
  (`measure.solver_work`).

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
| spe, pre-run (first control point at 100 mV) | T/50, default | 19 | 1.96-2.73 | |
| power at 500 MHz, pre-run and main run to settling (223 cycles) and 34 more | T/50, default | 261 | 23.3 | about 4.9 |
| power at 500 MHz after the merge (new buffer), settled at 127 cycles, 34 more: 11,967 timepoints, 61,748 iterations | T/50, default | 161 | 14.0 | about 4.4 |
| spe at 400 MHz after the merge (new buffer), settled at 143 cycles, 34 more: 14,289 timepoints, 72,940 iterations | T/50, default | 177 | 17.0 | about 4.9 |
| spe, branch spe (2026-12-21): pre-run and main run at `inlock.OFFSET_OPTIONS`, preset at the detector's skew, settled at 127 cycles and read over the last window: 8,956 timepoints, 45,089 iterations (1.9 CPU minutes in the pre-run) | T/50, reltol 2e-3, abstol 1e-11, vntol 1e-5 | 131 | 10.1 | about 3.8 |
| spe, the eight tt mismatch samples of `signoff sim signoff/impasta.toml spe --corner tt -j 2` (branch spe, 2026-12-21), five settled at 111-143 cycles, three ran to the 160-cycle limit | T/50, as above | 115-164 | 9.2-14.5, 99 in all | about 5.5 |
| the same at T/25 (rejected: `offset_ps` +6.1 against -14.6, doc/notes/spe-run-cost.md): 5,668 timepoints, 31,399 iterations | T/25, as above | 115 | 8.0 | about 3.2 |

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
| spe (T/50, limit 192, the last settling window read, `inlock.OFFSET_OPTIONS`) | 24 | 9.2-11.8 measured (tt samples that settled at 111-143 cycles) | 14.5 measured at 160 cycles, about 17 at 192 |
| power (T/50 at 500 MHz, limit 240, 32 read) | 1 | 14.0 measured (settled at 127, tt) | 23.3 measured (settled at 223, before the merge) |
| jitter (T/200, limit 152, reads the last two settling windows) | 3 | 23.7 and 24.6 / 21.8 / 24.4 measured at tt / ss / ff (settled at 143 and 135 / 119 / 111) | about 27 (tt), 29 (ff) |
| supply (T/50, limit 160, 161 read after settling) | 1 | 25.6 measured (settled at 143 under a limit of 144, tt, 24,415 timepoints) | about 27 |

These are estimates from the per-cycle costs above where no run is named. The jitter and
supply runs are `signoff sim signoff/impasta.toml jitter --corner tt` (ss, ff) and `... supply
--corner tt` on branch jitter (2026-12-21, schematic, merged circuits, load 11-12 on 8 cores).
spe alone comes to about 270 CPU minutes at the looser tolerances (360-500 at the default),
against the 4-6 CPU minutes a sample aimed at (doc/notes/spe-run-cost.md). jitter and supply
settle and stay under 30 CPU minutes a run, with 4 to 8 minutes to spare: 96 CPU minutes a
landing for the two. On the merged circuits a settled cycle takes about 80 timepoints at T/50
and 215 at T/200, so the longest step binds between edges. Every started-in-lock bench would
gain most from a loop that settles sooner: the pump's common mode starts at vcm and is still
falling 20 to 40 mV later when the settling test passes.

## CI run 628669c, bench by bench

`.ci/run` on a clean clone of commit 628669c, 8 cores, with the `make lock-corners` sweep running
beside it at a lower priority (three loop400 runs), so CPU minutes read a little high. CPU
minutes as each bench printed them (`cpu_minutes`), or ngspice's analysis time where a bench
stopped before printing.

| bench | runs | CPU minutes a run | total |
|---|---|---|---|
| loop400 (tt) | 1 | 43.1 (analysis time; the evaluation then stopped on a programming error) | 43 |
| line (three corners, -40 and 125 °C) | 6 | 16.4-32.0 where printed (tt 125 °C 18.0, ff -40 °C 32.0, ff 125 °C 16.4, ss -40 °C 27.7); tt -40 °C and ss 125 °C stopped with an error before printing | about 145 |
| window | 3 | 9.5 / 8.2 / 14.6 | 32 |
| model | 3 | 10.6 / 8.5 / stopped at ff | about 22 |
| pullin250fb | 3 | 12.8 / 9.3 / 26.5 | 49 |
| power (tt) | 1 | 13.9 | 14 |
| sign, and the fault circuit_sign | 3 + 3 | 3.3-7.9 | about 30 |
| vbuf | 3 | 1.7 / 1.4 / 3.0 | 6 |
| bias | 18 | under 0.2 | 3 |
| logic and its nine faults | 10 | about 1.1 (the Verilator build) | 11 |
| **all** | | | **about 355-365** |

That is at the 360 CPU minutes a landing may take and far above the 240 it aims at. The line
bench is the largest share (its taps runs at 500 MHz, 22 a run), then pullin250fb at ff and
loop400. The spec part of the run took 2,961 s of wall time. Open: the line bench back under
15 CPU minutes a run, and pullin250fb at ff (127 cycles to settle).

## make lock-corners, first run

`make lock-corners` (`signoff run sweeps/lock.toml`) was started at 00:48 on 2026-12-21 on
commit 628669c's code, beside CI run 628669c and at a lower priority. That code's loop400
evaluation called itself (the RecursionError fixed right after), so the sweep printed no
figure; each run's waveform was read afterwards with the corrected evaluation.

| corner | result | analysis time |
|---|---|---|
| tt | locked = 1, start 185.7°, locked flag 500 cycles after reset, -14.7 ps mean and 1.6 ps pk-pk over the last 64 cycles, 5 taps, inverted: the same as CI run 628669c's loop400, to the last digit | 71.4 CPU minutes (4,286 s), slowed by the machine it shared |
| ss | locked = 1, start 344.2° (the pre-run found 1159 ps still needed at 4 taps, so MODE's start inversion was written), locked flag 740 cycles after reset, -14.0 ps mean and 3.1 ps pk-pk over the last 64 cycles, 9 taps, not inverted | 86.2 CPU minutes (5,172 s), slowed by the machine it shared |
| ff | not finished in that sweep (at 02:18 it had reached 900 ns of about 1,900 without a lock flag). Run again alone on 2026-12-21 from a clean clone of 6d3225b (`signoff sim sweeps/lock.toml loop400 --corner ff`, beside six helpers' runs): locked = 1, start 200.5° (no start inversion), locked flag 492 cycles after reset, -13.6 ps mean and 2.8 ps pk-pk over the last 64 cycles, 5 taps, inverted, vd +47.4 mV | 88.9 CPU minutes |

## What CI holds after the 2026-12-21 work

CPU minutes a run as the helpers' runs of 2026-12-21 printed them (`signoff sim`, schematic, on
a machine loaded with 11-13 ngspice runs on 8 cores), or CI run 628669c's where a bench did
not change. Together the benches that each row needs come to far more than the 360 CPU minutes
a landing may take, so CI holds the first group and `make long-rows` (`sweeps/rows.toml`) the
second, with their rows in `signoff/pending` and the figures so far.

| bench | runs a landing | CPU minutes | where |
|---|---|---|---|
| loop400 | 1 | 43 (CI run 628669c) | CI |
| line | 6 | 12.3-20.6, 88 in all | CI |
| window | 3 | 9.7 / 8.4 / 12.4 | CI |
| model | 3 | 10.6 / 8.5 (CI run 628669c, before the taps deck grew), 28.9 at ff | CI |
| pullin250fb | 3 | with `inlock.OFFSET_OPTIONS`: 9.7 at tt, 25.8 at ff (`signoff sim pullin250fb`, 2026-12-21, two runs on a quiet machine); 9.3 at ss (CI run 628669c, default tolerances) | CI |
| power | 1 | 14.0 | CI |
| supply | 1 | 25.6 | CI |
| sign, and the fault circuit_sign | 3 + 3 | about 30 | CI |
| vbuf, bias, logic and its nine faults | 3 + 18 + 10 | about 20 | CI |
| **CI** | | **about 330-350** | |
| jitter | 3 | 24.6 / 21.8 / 24.4 | long-rows |
| compare | 3 | 20.1 / 17.1 / 43.9 at tt / ss / ff, settled by inlock's test before the step (`signoff sim sweeps/rows.toml compare`, branch compare4, 2026-12-21); ff over the 30 a run | long-rows |
| tworun400 | 2 | 36.0 at ss (26.3 of it the settling run), 62.5 at ff (40.3) (`signoff sim sweeps/rows.toml tworun400`, branch tworun4, 2026-12-21); both over the 30 a run | long-rows |
| spe | 24 | with the warm start (one ngspice process from the pre-run, KLU): 5.7-8.1 at tt, 5.4-7.2 at ss, 13.8-18.6 at ff (`signoff sim sweeps/rows.toml spe --samples 8`, branch inlock4, 2026-12-21), about 230 in all | long-rows |
| the fault circuit_model (model at three corners, one after another) | 3 | about 50 | long-rows |

The started-in-lock benches are most of the cost: each needs at least 5/β cycles and three
agreeing 32-cycle windows, 111-143 cycles at 400 MHz, about 4.5 CPU seconds a cycle at T/50
and 9 at T/200. What would bring more of them into CI is a loop that settles sooner (the
pump's common mode still falls 20-40 mV while the test runs) and the main run continuing in
the pre-run's process instead of starting from a fresh operating point (doc/notes/spe-run-cost.md).

## CI run 2a9a1a9, bench by bench

`.ci/run` on a clean clone of commit 2a9a1a9, 8 cores, nothing else running: about 3,380 s of
wall time (spec 2,394 s, faults 953 s), SIGNOFF OPEN with every row in CI met. CPU minutes as
each bench printed them (`cpu_minutes`); bias and the logic print none, and their figures are
the earlier runs'.

| bench | runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| loop400 (tt) | 1 | 38.8 | 39 |
| line | 6 | 11.5 / 10.2 (tt -40 / 125 °C), 10.1 / 9.2 (ss), 16.8 / 10.0 (ff) | 68 |
| window | 3 | 7.2 / 6.2 / 11.1 | 25 |
| model | 3 | 13.1 / 11.7 / 24.0 | 49 |
| pullin250fb | 3 | 9.5 / 8.4 / 25.6 | 44 |
| power (tt) | 1 | 11.3 | 11 |
| supply (tt) | 1 | 23.9 | 24 |
| sign | 3 | 3.8 / 2.9 / 6.5 | 13 |
| fault circuit_sign (sign at three corners) | 3 | 4.3 / 3.0 / 7.2 | 15 |
| vbuf | 3 | 2.2 / 1.8 / 3.4 | 7 |
| bias | 18 | under 0.2 | about 3 |
| logic and its nine faults | 10 | about 1.1 | about 11 |
| **all** | | | **about 310** |

The line bench's six runs came down from about 145 to 68 CPU minutes (doc/notes/line-bench-cost.md).
With about 50 CPU minutes left under 360, none of the benches in `make long-rows` fits yet:
jitter needs about 72 at its three corners, compare about 75, tworun400 about 90 and spe about
270.

## make long-rows, a part run after CI run 2a9a1a9

Started at 07:25 on 2026-12-21 on a clean clone of 8bb45a7 (the code of CI run 2a9a1a9 plus
its records), each bench and corner as its own `signoff sim sweeps/rows.toml BENCH --corner X`,
five at once on the otherwise idle machine. tworun400 and spe were not run.

| bench | corner | result | CPU minutes |
|---|---|---|---|
| jitter | tt | dj 0.296 ps, settled at 135 cycles, -11.8 ps | 22.8 |
| jitter | ss | dj 0.069 ps, settled at 119 cycles, -13.7 ps | 18.2 |
| jitter | ff | dj 0.097 ps, settled at 111 cycles, -12.5 ps | 21.2 |
| compare | tt | step error 11.5 %, m = 1, frequency step 22.4 %; settle_ps 10.6 before the step | 22.9 |
| compare | ff | stopped unfinished at 08:12, 47 wall minutes in, its transistor run 23 CPU minutes in | over 30 |

## CI run a31f1d7, bench by bench

`.ci/run` on a clean clone of commit a31f1d7 (2026-12-21), 8 cores, three window runs of
branch window5 beside it for its last 20 minutes: 3,630 s of wall time (spec 2,664 s, faults
749 s, then `signoff/line.toml`), SIGNOFF FAIL on two window rows (early's zero at ff, lead's
threshold at ss; doc/notes/window-after-clamp.md), SIGNOFF PASS on the drawn line. CPU minutes
as each bench printed them.

| bench | runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| loop400 (tt) | 1 | 35.3 | 35 |
| line | 6 | 11.6 / 9.8 (tt -40 / 125 °C), 10.4 / 8.9 (ss), 15.9 / 10.1 (ff) | 67 |
| window | 3 | 6.7 / 6.0 / 9.2 | 22 |
| model, with the noise estimate | 3 | 16.0 / 13.6 / 31.7 (of which noise 4.5 / 3.1 / about 9) | 61 |
| pullin250fb | 3 | 11.0 / 7.5 / 28.0 | 47 |
| power (tt) | 1 | 9.6 | 10 |
| supply (tt) | 1 | 20.7 | 21 |
| sign | 3 | 3.3 / 2.3 / 6.0 | 12 |
| vbuf | 3 | 2.2 / 1.4 / 3.5 | 7 |
| flow | 1 | 6.5 | 7 |
| bias, logic | 18 + 1 | | about 4 |
| fault circuit_sign | 3 | 3.0 / 2.6 / 5.7 | 11 |
| logic's nine faults | 9 | about 1 | about 9 |
| `signoff/line.toml`: taps at six points, extraction, layout fault | 6 + 1 | 1.2-1.4 | about 9 |
| **all** | | | **about 320** |

The model bench at ff takes 31.7 CPU minutes with the noise estimate, over the 30 a run may
take: its noise decks at ff need source stepping at three bias points
(doc/notes/rj-noise-cost.md).

After CI run a31f1d7 the window bench reads early's band at 5 ps a cycle: 8.9 / 7.9 / 14.3 CPU
minutes at tt / ss / ff on a machine loaded with three window runs and CI's last faults
(branch win7, 2026-12-21), about 9 CPU minutes more a landing than in CI run a31f1d7.

## Long rows on the extracted line

Each bench and corner of `make long-rows` was run once on commit b871a6a (branch rows5, from
ext5), where every configuration simulates the drawn line extracted from
`build/layout/dll_line.gds`: `signoff sim sweeps/rows.toml BENCH --corner X --out
build/rows/BENCH_X`, spe with `--samples 8 -j 1`, four runs at once beside another helper's
three, 2026-12-21 from 16:03. The figures are extracted for the line and schematic for the
other nine blocks. In tworun400 the tuning decks ran on the extracted netlist, so its settling
run's behavioural line, mux, buffer and divider were fitted to the extracted line's transients
(cell delay at vd = 0 of 199.9 ps at ss and 169.4 ps at ff, the fitted line alone within 0.13 %
and 0.85 %). The hybrid core reads the transistor path up to 17.2 ps short at vd = 0 at both
corners, against 8.7 and 14.7 ps on the schematic, most likely because the taps' wiring now
leaves the hybrid with the transistor line, where the core's estimates stayed in it before.

| bench | corner | result | CPU minutes |
|---|---|---|---|
| tworun400 | ss | settling run locked (`settle_locked` 1), start 184.0°, flag 516 cycles after reset, 5 taps, inv 1, vd +211.6 mV; transistors: `transistor_count_ok` 1, `transistor_sign_ok` 0 (early start -38.6 ps moved +4.6 ps, late start +31.3 ps moved -1.3 ps, three solver errors 10.2 ps) | 26.3 (tuning 4.4, settling 15.5, transistors 6.5) |
| tworun400 | ff | settling run locked, start 216.8°, flag 548 cycles after reset, 6 taps, inv 1, vd +32.5 mV; transistors: count 1, sign 0 (early start -59.7 ps moved +16.9 ps, late start +23.4 ps moved -15.9 ps, three solver errors 16.2 ps) | 66.5 (13.5, 40.3, 12.7) |
| jitter | tt | `dj_pp_ps` 0.35, settled at 143 cycles, -12.8 ps, 5 taps, inv 1 | 25.3 |
| jitter | ss | not settled to 1 ps within 152 cycles (3.2 ps), so no figure; 2.9 ps read unsettled, 5 taps, inv 1, vd +276 mV | 25.1 |
| jitter | ff | `dj_pp_ps` 0.21, settled at 103 cycles, -12.5 ps, 6 taps, inv 1 | 21.5 |
| compare | tt | `step_error_pct` 4.9, m = 1, frequency step 10.9 %, settled at 160 cycles | 20.9 |
| compare | ss | not settled to 1 ps within 160 cycles (7.3 ps), so no figure; 19.5 % read unsettled, vd +347.5 mV before the step | 18.0 |
| compare | ff | `step_error_pct` 4.4, m = 1, frequency step 10.3 %, settled at 128 cycles | 48.3 (model's decks 14.3, pre-run 3.4, transistor run 30.6) |
| spe, 8 samples | tt | `offset_ps` -33.5 at 3 sigma (-18.0 mean, 5.2 sigma), all settled at 112-144 cycles | 6.7-9.9 a run, 63.4 in all |
| spe, 8 samples | ss | -57.6 at 3 sigma (-27.0 mean, 10.2 sigma), all settled at 96-192 cycles | 6.6-10.3 a run, 62.1 in all |
| spe, 8 samples | ff | not finished: two samples (-20.6 and -16.0 ps, settled at 96 and 112 cycles), the third stopped at the session's end, so the row has no value at ff | 16.9 and 21.2 a run, 38.1 for the two |

Met on the extracted line: `lock_400`, `lock_400_start` and `lock_400_count` at ss and ff,
`dj_400` at tt and ff, `model_step` at tt and ff, and `spe` at tt and ss. Missed:
`lock_400_sign` at ss and ff (doc/notes/ss-400-fast-end.md,
doc/notes/tworun-sign-ff-extracted.md). Not measured: `dj_400` and `model_step` at ss, where the
loop, at 5 taps inverted near the line's fast end, did not settle within the benches' cycle
limits, and `spe` at ff (six samples not run). A landing of these benches would take about 72
(jitter), 87 (compare), 93 (tworun400) and 280 (spe, ff's six missing samples at about 19 each)
CPU minutes. tworun400 at ff (66.5) and compare at ff (48.3) are over the 30 a run may take.

## The fallback pull-in at the default tolerances with KLU

`pullin250fb` moved from `inlock.OFFSET_OPTIONS` (reltol 2e-3) to the default tolerances with
KLU after it timed out at ff in the CI run on 9562f83 (doc/notes/pullin-ff-solver-noise.md).
On the extracted line (`signoff sim signoff/impasta.toml pullin250fb --corner X`, branch ext5,
2026-12-21, machine loaded to 8-10 on 8 cores) it reads 7.95 / 7.93 / 17.3 CPU minutes at tt /
ss / ff, settled at 111 / 127 / 111 cycles, against 11.0 / 7.5 / 28.0 in CI run a31f1d7: about
13 CPU minutes less a landing.

The same change was tried on loop400 at tt (`deck.LOCK_OPTIONS` with KLU, a scratch copy of
branch ext5): 28.2 CPU minutes had carried it to 1.2 of its 1.42 us, against about 36 for the
whole run without KLU, so at best some 10 % less. The run was stopped there and loop400 keeps
its options.

## CI run 884a2bf (the extracted line in every bench)

CPU minutes a run as each bench printed them (`cpu_minutes`), `.ci/run` on a clean clone of
884a2bf, 8 cores, nothing else running:

| bench | tt | ss | ff |
|---|---:|---:|---:|
| loop400 | 42.8 | | |
| line, -40 / 125 C | 12.9 / 11.1 | 11.8 / 10.7 | 18.1 / 11.8 |
| model | 21.0 | 17.6 | 35.8 |
| window | 8.3 | 7.6 | 11.8 |
| pullin250fb | 8.1 | 7.4 | 17.1 |
| supply | 26.9 | | |
| power | 13.4 | | |
| sign | 3.9 | 3.1 | 6.9 |
| vbuf | 2.3 | 2.1 | 4.1 |
| flow | 7.4 | | |

These come to about 324 CPU minutes before the bias deck, the logic bench, the faults (733 s of
wall time for the ten) and `signoff/line.toml`. The whole `.ci/run` took 3,936 s of wall time and
358 CPU minutes (21,253 s user and 206 s system time under `/usr/bin/time`), against about 320
for CI run a31f1d7: at the 360 a landing may take. The pull-in saved about 13 minutes; the extracted line's 725 capacitors,
the window's finer band and a loaded machine (eight runs at once on eight cores) took more.
loop400 (42.8) and the model bench at ff (35.8, its noise part about 10) are over 30.

## CI run c3f50d6 (Icp by tap code, continuous common mode, folded buffer, rewired line)

`.ci/run` on a clean clone of commit c3f50d6 (2026-12-21), 8 cores, with up to six hand runs
beside it for most of its length, so CPU minutes read high. The whole run took 3,944 s of wall
time (spec 3,465 s, faults 408 s; `signoff/line.toml` ran beside `signoff/impasta.toml` on two
cores and took 155 s of spec) and 317 CPU minutes (18,864 s user, 181 s system). CPU minutes
a run as each bench printed them; timepoints and Newton iterations where the bench prints
them (loop400 in its log, the started-in-lock benches as figures, the pump bench from
ngspice's `rusage`).

| bench | tt | ss | ff |
|---|---:|---:|---:|
| loop400 (timepoints / iterations) | 26.2 (45,904 / 238,058) | 34.6 (67,481 / 325,762) | 52.6 (65,209 / 555,834) |
| line, -40 / 125 C | 9.0 / 8.0 | 8.2 / stopped (D17) | 13.5 / 7.9 |
| model | 12.7 | 11.0 | 24.0 |
| window | 5.0 | 4.8 | 7.4 |
| pullin250fb (timepoints / iterations) | 5.4 (13,160 / 67,576) | 5.5 (13,663 / 66,693) | 13.1 (18,912 / 173,259) |
| power (timepoints / iterations) | 7.8 (13,231 / 68,285) | | |
| supply | stopped (D18) | | |
| sign | 1.9 | 1.7 | 3.9 |
| vbuf, -40 / 125 C | 1.6 / 1.2 | 2.1 / 1.4 | 2.9 / 1.2 |
| pump, each temperature end (about 200,500 timepoints, 468,000-478,000 iterations) | 2.2-2.4 | 2.2-2.4 | 2.2-2.4 |
| flow | 3.6 | | |

loop400 now runs at every corner. At ff it takes about 8.5 Newton iterations a timepoint
against 5.2 at tt, which the cold end causes (`doc/notes/loop400-ff-cost.md`); it is the
longest run and starts first, and the spec phase took 58 minutes of wall time with it. On the
final benches the supply bench at tt took 11.4 CPU minutes (27,505 timepoints, 141,500
iterations), the line bench at ss, 125 C 5.1, and the vbuf bench 1.0-1.8 a temperature end
(run folders `/work/runs/m6`, `/work/runs/m7`).

CI run 4938b20, on the final code of this design with nothing else running: 3,761 s of wall
time (spec 3,255 s, faults 450 s, `signoff/line.toml` beside it), 289 CPU minutes (17,191 s
user, 171 s system), SIGNOFF OPEN with only the four rows whose benches are not in CI yet.
loop400 took 47.9 CPU minutes at ff and 29.9 at ss.
