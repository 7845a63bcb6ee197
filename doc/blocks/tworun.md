# The lock in two runs: tworun400 and pullin250fb

The whole transistor loop takes 41-75 CPU minutes to lock from reset at 400 MHz, so the slow
and fast corners prove the lock in the specification's two-run form instead
(`benches/tworun400.py`, rows `lock_400`, `lock_400_start`, `lock_400_count`,
`lock_400_sign`). A settling run with behavioural line, mux, output buffer and divider shows
that the logic and the rest of the loop reach lock from reset; ten reference cycles on
transistors alone, started from the codes it found, show that those codes hold lock and that
the loop corrects in the right direction. Fallback mode's lock at 250 MHz is a separate pull-in
on transistors (`benches/pullin250fb.py`, row `fallback_lock`). Both benches build on the
started-in-lock form of `benches/inlock.py` (doc/blocks/lock.md): its `ext_clk` driver of two
kit inverters, its level sources for the logic's outputs, its `.ic` preset of the pump and its
pipe-mode main run.

## tworun400

The bench runs at one corner in four steps, all in the run folder.

1. **Tuning table, transistors.** One operating point of the core, centred, gives vcm and every
   core node's voltage. Then five open-loop transients with the pump preset to vd = +0.30,
   +0.15, 0, -0.15 and -0.30 V (the logic's outputs held at 16 taps, no inversion) each read
   one `ext_clk` edge through the receiver, all 16 taps, the mux and the output buffer, and
   the control voltages `vctrl` and `vctrlb`. Each tap's crossing after the falling edge that
   follows gives the inverted path, and the centred point also gives the detector's input
   skew (`inlock.input_skew`). The divider alone gives its delay from `ext_clk` to `clk_div`.
2. **Fit.** The behavioural blocks of `benches/behav/` are fitted to the table. The line's
   cell delay is the least-squares slope over taps 4 to 16, and the model's delay factor is a
   cubic in its vd_eq, computed from the measured `vctrl` and `vctrlb` with a threshold chosen
   to keep every point inside the model's clamps. The fitted line runs alone at the five
   control-voltage pairs, and its delay factor is corrected once by the ratio it shows. The
   mux's and the output buffer's delays take the offsets left at vd = 0 in a hybrid core (the
   four behavioural blocks in a copy of `$SIGNOFF_NETLIST` from which their transistor
   subcircuits are filtered out), which is run once more as a check. The divider's XSPICE
   delay takes the measured delay less its bridges'.
3. **Settling run.** loop400's own pre-run and main run (`benches/loop400.py`) on the hybrid
   netlist: bias, receiver, detector, pump, control buffer and window in transistors, the
   logic in d_cosim, from reset with Vctrl centred and MODE's start inversion chosen by the
   pre-run so that the start lies above π, until the logic's `locked` flag has held for 64
   cycles. loop400's judgement applies (flag high, one `int_clk` edge a cycle, error within
   ±80 ps, vd inside the span). The run takes chgtol 1e-13 and reltol 2e-3 at a longest step
   of T/50, and its `ext_clk` source is a squared sine (no breakpoints) through loop400's two
   inverters. The behavioural integrators are smooth and sit on 1 fF, so that the step control
   treats them as it treats transistor nodes (doc/notes/tworun-settle-cost.md).
4. **Transistor run, twice.** Every block in transistors, the logic's outputs held at the
   settled tap count and inversion. The starts are aimed at the transistor loop's own lock
   point, not at the hybrid's settled vd. The loop settles where `int_clk` sits at the pump's
   offset less the detector's input skew; the pump's offset is the hybrid's settled error plus
   the hybrid's own skew (`transistor_target_ps`). The tuning table's path at the settled taps
   (the falling-edge path plus half a period when inverted), a quadratic in vd, is moved to
   pass through one reading on transistors from the hybrid's settled vd and common mode
   (`held_probe`, pd_en low for m + 2 cycles, the first error after it rises), since the table
   holds the common mode at vcm and the loop does not. The pump is then preset to the lock
   point's vd plus, then minus, the vd worth 40 ps on that path, pd_en is low for m + 2 cycles,
   and ten reference cycles run at T/100 with ngspice's default tolerances. The solver's edge
   error is the largest difference of `int_clk`'s edges between the early start and the same
   start rerun at reltol 1e-4, chgtol 1e-15 and T/400, over the line's fill and the first four
   cycles of the loop.

The tuning and hybrid decks start their operating point from the centred core's node voltages.
Where that fails, as it does for the preset tuning decks at ff, the deck is run again from zero
with dynamic gmin stepping, and so is every later deck of its kind in the run. The held runs
always start from zero (doc/notes/tworun-operating-point.md).

| figure | meaning |
|---|---|
| `tune_cell_ps` | transistor cell delay at vd = 0 |
| `tune_pd_skew_ps`, `tune_hybrid_pd_skew_ps` | detector input skew at vd = 0 (`int_clk` side later), transistors and hybrid |
| `tune_divider_ps` | divider delay, `ext_clk` to `clk_div` |
| `tune_cell_error_pct` | largest cell-delay error of the fitted line over the five points |
| `tune_fit_error_ps` | largest path error of the hybrid core at vd = 0, 4 to 16 taps |
| `settle_locked` | 1 when the settling run holds lock over its last 64 cycles (row `lock_400`) |
| `settle_start_error_deg` | phase error at the start (row `lock_400_start`, above 180) |
| `settle_inverted` | 1 when INVERT changed the inversion it started with |
| `settle_lock_cycles` | reference cycles from the reset's release to `locked` |
| `settle_taps`, `settle_inv`, `settle_vd_mv` | the codes and vd where it locked |
| `transistor_target_ps` | the edge error at which the transistor loop settles |
| `transistor_probe_error_ps` | the transistor edge error from the hybrid's settled vd and common mode |
| `transistor_lock_vd_mv`, `transistor_start_vd_mv`, `transistor_m` | the transistor lock point, the vd worth 40 ps, and the latency |
| `transistor_count_ok` | 1 when `lag` and `lead` stay 0 and every error stays within ±80 ps, both starts (row `lock_400_count`) |
| `transistor_sign_ok` | 1 when the early start moves later and the late start earlier, each by more than three solver errors (row `lock_400_sign`) |
| `transistor_*_start_ps`, `transistor_*_moved_ps` | each start's first error and its move over the ten cycles |
| `transistor_solver_error_ps` | the solver's edge error |
| `tune_cpu_minutes`, `settle_cpu_minutes`, `transistor_cpu_minutes`, `cpu_minutes` | CPU time of each part (the settling pre-run in the settling part) and of the whole bench |

A move counts from the cycle in which pd_en rises to the tenth; the line's latency m delays
the first correction by m cycles, so about 10 - m cycles of correction show.

## pullin250fb

Fallback mode at 250 MHz: 16 taps, no inversion. inlock's pre-run with the fallback rule gives
the lock point's latency m and the loop's gain, then the main run starts with the pump preset
to vd = 0 (Vctrl centred), pd_en low for m + 2 cycles, and runs until the mean errors of three
successive 32-cycle windows agree within 1 ps (inlock's reading of "settled") or 400 cycles.
`locked` = 1 when it settled and, over those 96 cycles, every cycle holds exactly one
`int_clk` edge and every error lies within ±80 ps. It prints `settle_ps`, `settle_cycles`,
`error_ps` (mean over the last 96 cycles), `cycles`, `m`, `vd_mv` and `cpu_minutes`.

## Results

All figures are schematic (transistor schematics with estimated wire capacitors), except the
settling run's line, mux, output buffer and divider, which are the fitted behavioural models.

### tworun400 at ss

Run `signoff sim sweeps/rows.toml tworun400 --corner ss`, branch tworun4, commit 230a11a
(2026-12-21, 10:29), all four rows met:

| figure | value |
|---|---|
| cell delay at vd = 0 (transistors) | 224.6 ps |
| cell delay over vd = +0.30 .. -0.30 V | 158.7 .. 330.3 ps |
| receiver, mux, output buffer | 59.1, 173.3, 218.4 ps at vd = 0 |
| divider, `ext_clk` to `clk_div` | 481.9 ps |
| detector input skew, transistors / hybrid | 16.9 / -1.7 ps |
| fitted line alone, largest cell-delay error | 0.24 % |
| hybrid core against transistors at vd = 0, 4..16 taps | -3.1 to -8.7 ps |
| `tune_cpu_minutes` | 4.1 |

The settling run (schematic, except the four fitted behavioural blocks):

| figure | value |
|---|---|
| `settle_locked` | 1 (flag high, one `int_clk` edge a cycle, within ±80 ps, vd in the span over the last 64 cycles) |
| `settle_start_error_deg` | 344.0° (the pre-run found 1172 ps still needed at 4 taps, so MODE's start inversion was set) |
| `settle_lock_cycles` | 796 cycles from the reset's release to `locked` |
| `settle_error_ps`, `settle_error_pp_ps` | +4.6 ps mean, 28.9 ps peak-to-peak over the hold window |
| codes where it locked | 10 taps, inv 0 (`settle_inverted` = 1), vd 55.8 mV, common mode 715.6 mV |
| solver work | 55,011 timepoints, 288,439 Newton iterations over 2,183 ns |
| `settle_cpu_minutes` | 26.3 (pre-run included) |

The transistor runs (schematic), from 10 taps, inv 0, m = 1:

| figure | value |
|---|---|
| `transistor_target_ps` | -14.0 (hybrid error +4.6, plus its skew -1.7, less the transistor skew 16.9) |
| `transistor_probe_error_ps` | +24.6 at the hybrid's vd, where the table (at vcm) said +44.7 |
| `transistor_lock_vd_mv`, `transistor_start_vd_mv` | 70.0, 15.2 (2.63 ps/mV) |
| early start, vd 85.2 mV | -55.3 ps in its first cycle, -27.7 ps in its tenth, moved +27.6 ps |
| late start, vd 54.8 mV | +26.6 ps, then +14.4 ps, moved -12.1 ps |
| `transistor_solver_error_ps` | 3.68 (three of them 11.0 ps) |
| `transistor_count_ok`, `transistor_sign_ok` | 1, 1 |
| `transistor_cpu_minutes` | 5.5 (probe, early, late and tight runs) |

`cpu_minutes` = 36.0 for the whole bench, on a machine loaded to 10-13 on 8 cores: 6 over the
30 a run may take. The settling run alone takes 26 of them, and it cannot shrink without
shortening the sequencer's counts or lengthening the step (doc/notes/tworun-settle-cost.md).
The late start clears its three solver errors by only 1.1 ps, because both starts drift later
over their first cycles (doc/notes/tworun-start-aim.md).

### tworun400 at ff

Run `signoff sim sweeps/rows.toml tworun400 --corner ff` (ff at -40 °C), branch tworun4, commit
230a11a (2026-12-21, 10:29), all four rows met. Every tuning deck started from zero after the
first failed from the centred core's voltages (doc/notes/tworun-operating-point.md).

| figure | value |
|---|---|
| cell delay at vd = 0 (transistors) | 199.7 ps |
| cell delay over vd = +0.30 .. -0.30 V | 120.6 .. 369.0 ps |
| receiver, mux, output buffer | 40.6, 111.8, 132.3 ps at vd = 0 |
| divider, `ext_clk` to `clk_div` | 272.1 ps |
| detector input skew, transistors / hybrid | 8.8 / -5.3 ps |
| fitted line alone, largest cell-delay error | 1.56 % |
| hybrid core against transistors at vd = 0, 4..16 taps | -3.3 to -14.7 ps |
| `tune_cpu_minutes` | 11.9 |
| `settle_locked` | 1 |
| `settle_start_error_deg` | 200.4° (1410 ps still needed at 4 taps, no start inversion) |
| `settle_lock_cycles` | 492 |
| `settle_error_ps`, `settle_error_pp_ps` | +1.1 ps mean, 33.5 ps peak-to-peak over the hold window |
| codes where it locked | 5 taps, inv 1 (`settle_inverted` = 1), vd 31.5 mV, common mode 809.3 mV |
| solver work | 46,771 timepoints, 489,603 Newton iterations over 1,423 ns |
| `settle_cpu_minutes` | 40.3 (pre-run included) |
| `transistor_target_ps` | -13.0 (hybrid error +1.1, plus its skew -5.3, less the transistor skew 8.8) |
| `transistor_probe_error_ps` | +9.6 at the hybrid's vd (+32.2 mV), where the table said +21.6 |
| `transistor_lock_vd_mv`, `transistor_start_vd_mv` | 43.5, 20.3 (1.97 ps/mV) |
| early start, vd 63.8 mV | -55.7 ps in its first cycle, -32.4 ps in its tenth, moved +23.3 ps |
| late start, vd 23.3 mV | +29.6 ps, then +6.0 ps, moved -23.6 ps |
| `transistor_solver_error_ps` | 5.29 (three of them 15.9 ps) |
| `transistor_count_ok`, `transistor_sign_ok` | 1, 1 |
| `transistor_cpu_minutes` | 10.3 |

`cpu_minutes` = 62.5, more than twice the 30 a run may take. At -40 °C the settling run needs
10.5 Newton iterations a timepoint against 5.2 at ss, so it costs more than at ss in 40 % fewer
cycles, and the tuning, its decks started from zero, takes 11.9 CPU minutes against 4.1.

### pullin250fb

| corner | run | result |
|---|---|---|
| tt | this bench after the merge of main's circuits, 2026-12-21 | locked = 1, settle_ps 0.24, settled after 111 cycles, error -14.9 ps, vd -28.4 mV (pre-run's lock point -43.9 mV, m = 2, β = 0.20), 13.8 CPU minutes |
| tt | first version of the bench (two-window settling, fixed 128 cycles), circuits before the merge, 2026-12-20 | locked = 1, settle_ps 0.98, error -21.7 ps, 75 cycles, 15.3 CPU minutes |
| ss | this bench after the merge of main's circuits, 2026-12-21 | locked = 1, settle_ps 0.62, settled after 111 cycles, error -14.0 ps, vd +21.6 mV (pre-run's lock point +17.9 mV, m = 1, β = 0.17), 11.2 CPU minutes |
| ss | this bench, circuits before the merge, 2026-12-20 | inside ±80 ps from cycle 8, but not settled to 1 ps after some 220 cycles (window means still moving about 3 ps); stopped at 24.6 CPU minutes (doc/notes/pullin-ss-slow-settle.md) |
| ff | not run | |

A run of 400 cycles at 250 MHz would cost about 45 CPU minutes at ss, over the 30-minute budget
of a bench run; the bench stops sooner where the loop settles, as it now does at tt and ss.
