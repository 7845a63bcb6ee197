# The loop at lock

The benches that read the loop at lock (`power`, `jitter`, `supply`, `spe`) start the whole
transistor core already locked instead of running the sequencer from reset, which would take
700-800 cycles (45 CPU minutes). `benches/inlock.py` holds that start; every block is in
transistors through `dll_core`, and only the logic is replaced by level sources.

## Started in lock

A bench calls `inlock.start(corner, name, f_ref)`, which runs two ngspice processes, both in
pipe mode (`ngspice -p`), so that the bench can stop a transient, read it, rewrite a source
with `alter` and go on. As with `deck.run`, a deck whose operating point overflows the kit
resistor's expression in dynamic gmin stepping is started once more with true gmin stepping.

1. **Pre-run.** An open-loop transient with the logic's outputs as sources (tap 8 selected, no
   inversion, centre and pd_en low, clr low) and the pump's capacitors preset by `.ic` on
   `xcore.vcp_p` and `xcore.vcp_n` to vd = +100 mV about 4/9 vdd (the bias's vcm). After 8
   cycles of switching, one ext_clk edge is read through all 16 taps at once (rising edge to
   each tap's rising crossing, falling edge to each falling crossing, the selected tap to
   `int_clk`). A 4 ns `centre` pulse then brings vd to 0 and the reading is repeated. The vd
   of each reading is measured, not assumed. With `supply_steps`, two more readings follow at
   vdd + 18 mV and vdd - 18 mV; with `inverted`, one at vd = 0 with the input inverted.
2. **Codes.** `inlock.choose` fits each tap count's edge error in vd through the two readings
   and takes the codes the sequencer would reach from vd = 0: inverted when the edge at 4 taps
   lies within half a period after ext_clk's, then the fewest taps from 4 whose edge is at or
   after ext_clk's. Where that tap count's line crosses zero is only a first guess at the lock
   point.
3. **Lock point.** The same transient goes on with those codes set (tap, inversion, nominal
   supply). A bench current source across the loop capacitors (`ipreset`) moves vd in 1 ns
   pulses, each sized from the response to the one before, to within 0.1 mV; two cycles
   later one edge is read through the selected path. The first two points lie 40 mV either
   side of the guess. `inlock.next_reading` then asks for more until a pair at most 60 mV apart
   has the edge error falling through zero between them and a third point lies within 80 mV
   of the pair: a pair further apart is split at its straight line's zero, and points all on
   one side lead to one half a step past the zero they point to. `inlock.lock_fit` takes the
   root of the quadratic through those three points, so the lock point is always interpolated.
   Its slope there gives the loop's per-cycle gain β = 2 Icp |dD/dvd| / C (Icp = 40 uA,
   C = 2 pF), and the delay at the root the latency m = ceil(D/T). The fit fails where the lock
   lies outside the ±0.45 V span, where a point would lie past ±0.55 V, or after six points.
   With `skew` (spe), the lock point is taken where `int_clk` leads by the detector's input
   skew read at vd = 0 (`inlock.input_skew`), since that is where the closed loop settles.
4. **Main run.** A new deck with those codes as level sources, the pump preset to the lock
   point at the common mode read at vd = 0, and pd_en low for m + 2 cycles while the line
   fills. The loop is settled when the mean edge errors of three successive windows each agree
   with the one before within 1 ps (`settle_ps`), and the pump's common mode has settled. A
   window is 5/(3β) cycles (at least 8), so that the three fill the 5/β cycles the loop needs
   to take out its starting error. It is made longer where the solver scatters the edges from
   cycle to cycle: the scatter is read from the median absolute second difference of the last
   64 edge errors, and the window then holds enough cycles that it moves the difference of two
   window means by at most 0.67 ps rms (2.7 ps of scatter gives 33 cycles; the jitter
   bench's edges at T/200 scatter by 0.01 ps). The common mode is sampled at every edge; the steps between its three window
   means, read as a geometric series, give the travel still to come, which must be under
   2 mV (`settle_cm_mv`). The first test comes 5/β cycles after pd_en rises (or after as many
   cycles as the bench reads, if more), the next ones every 16 cycles, or every 5/(3β) cycles
   if that is shorter. The bench prints the cycles since pd_en rose as `settle_cycles`. A run that does
   not settle within its cycle limit prints the same figures, says so and exits non-zero; where
   the limit does not hold three whole windows, the figures come from three windows that fit.

   The plan asks for two windows. A pair either side of the loop's overshoot agreed within
   0.61 ps at 80 cycles in the first power run at tt, while the error went on to move 5 ps, so
   the benches ask for a third window. The common mode is the loop's slowest state, and the
   edge follows it by 0.05 to 0.5 ps/mV, so windows shorter than its time constant of about
   50 cycles would pass a loop that is still moving (doc/notes/inlock-short-windows-cm.md).

**Warm start (spe).** With `warm=True`, `inlock.start` runs the pre-run and the main run in
one ngspice process (`inlock.Warm`), at the main run's options and longest step. The line has
then been switching with the chosen codes since the lock point's readings, and the main run
needs no operating point of its own. After the readings:

1. `ipreset` moves vd to the lock point. At zero current it is an open circuit, so outside its
   pulses it leaves the capacitors as alone as the `.ic` preset of a cold start does.
2. pd_en stays low for m + 2 cycles from the next ext_clk edge.
3. The loop closes for 10 cycles. From the third edge on (the detector pumps only from
   there, doc/notes/inlock-trim-arming.md), each cycle's vd step against its edge error gives the
   pump's slope and the error at which its charge nets to zero (`inlock.loop_zero`). The
   pre-run's gain turns the mean open-loop error of the edges before the detector pumps into
   the vd of that zero, which carries the sample's own detector skew and pump mismatch.
4. pd_en falls, vd moves to that zero, pd_en stays low for m + 2 cycles, and the loop closes
   for good. The settling test counts from there, as in a cold start.

The bench then runs on from the settled point (`Locked.run_to`), can change a source between
pieces (`Locked.alter`, used for the supply ripple) and reads its figures from the same
waveform.

`ext_clk` comes from an ideal pulse source through two kit inverters (nfet 1 / 4 um, pfet 2 / 8
um) on a supply of their own, so the ripple of the supply bench reaches only the DLL. `int_clk`
carries the port's 50 fF (`deck.core()`). Edges are read at vdd/2 with a 0.2 vdd hysteresis
band; the edge error is `int_clk`'s rising edge minus the nearest `ext_clk` rising edge, both at
the ports, so late is positive.

| bench | frequency | longest step | cycle limit | figures |
|---|---|---|---|---|
| power | 500 MHz | T/50 | 240 | `power_mw` (mean vdd power over 32 cycles, ext_clk edge to edge) |
| jitter | 400 MHz | T/200 | 152 | `dj_pp_ps` (peak-to-peak error over the last 64 cycles that the settling test read) |
| supply | 400 MHz | T/50 | 160 | `sij_pp_ps`, `quiet_pp_ps`, `static_ps_per_mv` |
| spe | 400 MHz | T/50 | 192 | `offset_ps` (mean error over the last 32 settled cycles), `pd_skew_ps`, `up_minus_dn_ps` |

Every bench also prints `settle_ps`, `settle_cm_mv`, `settle_cycles`, and the run's cost as
`cpu_minutes`, `timepoints` and `newton_iterations` (pre-run included). power, jitter and
supply use ngspice's default tolerances. spe takes `inlock.KLU_OPTIONS` (reltol 2e-3,
abstol 1e-11, vntol 1e-5 and the KLU solver), starts warm, and reads its offset over the last
32 cycles of the settling test, all to make a run cheap enough to repeat for every mismatch
sample. ngspice keeps one longest step for the whole of a transient
(a pause and resume cannot change it), so the jitter bench runs at T/200 from the loop's
closing on. On the merged circuits at tt a cycle then takes about 215 timepoints and 9 CPU
seconds, against about 80 timepoints and 4.5 CPU seconds at T/50. The jitter bench therefore
simulates no cycle after settling: it reads `dj_pp_ps` over the last 64 cycles that the
settling test has just accepted, and runs that test every 8 cycles instead of 16. The supply bench takes T/50, because its settling, one skipped and three read ripple
periods come to about 300 cycles, over 50 CPU minutes at T/200. The cycle limits keep a run
that does not settle under 30 CPU minutes. Where a run has not settled by its limit, the bench
still prints what it reads, marked as unsettled, and exits non-zero so that no row passes on it.

## Mismatch in the spe samples

Under `samples = 8` signoff builds each sample's header from the kit's `tt_mm` (`ss_mm`,
`ff_mm`) section with `.option seed=N`; that section sets `MC_MM_SWITCH=1`. In the kit's
continuous models this switch turns on the AGAUSS mismatch term of every device type the
design uses: `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt` (threshold and
mobility terms), `res_xhigh_po` (and its `_0p69` wrapper), `res_high_po` and `cap_mim_m3_1`.
The pump and the detector are ordinary instances of these devices, so their mismatch is on in
every sample. The pre-run and the main run of one sample use the same seed and the same order
of device instances, and ngspice then draws the same values: a small deck under `tt_mm` with
seed 3 (two `nfet_01v8`, one `res_xhigh_po_0p69`) gave the same two thresholds (743.5 and
771.0 mV) with and without an extra source and an `.ic` line.

## The loop at lock

At lock both pump outputs pulse every cycle for the detector's reset width (220 ps at tt) and
the difference of the two widths carries the correction. The figures below are schematic, tt,
400 MHz, with the codes the sequencer picks (9 taps, no inversion, preset vd +53.5 mV). They
come from `benches/tolerance.py`, run by hand in the `jitter` bench's tt environment (branch
inlock, 2026-12-20): one pre-run, then the same started-in-lock run for 200 cycles at T/50,
once with ngspice's default tolerances and once with loop400's chgtol = 1e-13.

| cycle after pd_en | error, default (ps) | common mode, default (mV) | error, chgtol 1e-13 (ps) | common mode, chgtol 1e-13 (mV) |
|---:|---:|---:|---:|---:|
| 0 | +40.6 | 800.2 | +51.2 | 800.2 |
| 40 | -30.2 | 782.8 | -17.4 | 788.6 |
| 100 | -22.7 | 768.0 | -15.1 | 783.1 |
| 128 | -20.0 | 763.2 (least) | -14.6 | 781.6 |
| 143 | -2.1 | 765.4 | -14.4 | 781.0 |
| 198 | -5.5 | 768.8 | -13.9 | 779.5 |

The +41 to +51 ps at the start is the pre-run's preset error (a line through two control
points, +150 mV and 0, where the delay is curved; `PRE_VD` is now 100 mV).

**The pump's common mode.** The capacitors start at vcm, and the common mode of vcp_p and
vcp_n falls by 37 mV in 128 cycles, turns, and comes back up slowly while it rings: from cycle
140 on it wiggles by about 1 mV on a period of 6 to 12 cycles. The CMFB acts only during the
pulses, so this loop is slow and, as the run shows, underdamped.

**The line reads it.** The control buffer responds to the common mode (design review L4). In
the run at chgtol 1e-13, cycles 100 to 198, the edge moved 1.2 ps while vd fell 6.9 mV and the
common mode 3.6 mV, which gives +5.1 ps of delay per mV of common mode against -2.81 ps per mV
of vd: the loop must move vd by 1.8 mV for every mV the common mode moves, and lags it while
it does. In that run the edge error over cycles 40 to 190 fits
-13.2 ps + 30.5 ps x (common-mode rate in mV a cycle) within 0.05 ps.

**Edge wander at lock.** The lock run from reset (loop400, CI run e278a33, tt) ended with the
edge between -17 and -26 ps, wandering with a period of 20-30 cycles (16 ps peak-to-peak over
the last 100 cycles) while the common mode drifted from 798 to 756 mV. The started-in-lock run
at the default tolerances shows the same thing without the logic: the edge follows the common
mode, from -30 ps while it falls fastest to -2 ps where it turns (cycles 128 to 143), and
then wanders between -3.4 and -9.5 ps as it rings. The cause is the pump's slow, underdamped
common-mode loop seen through the buffer's common-mode response: at 5.1 ps/mV, a ripple of
1.5 mV moves the edge by about 8 ps each way before the loop (per-cycle gain about 0.1)
catches up, and the drift itself adds a tracking error of about 30 ps per mV a cycle. The
charge tolerance of loop400 (1e-13) damps this: the same run at chgtol 1e-13 drifts only
21 mV in 200 cycles and its edge varies 0.6 ps over the last 64 cycles, against 10.1 ps at the
default. The fix is L4's (a buffer that ignores the common mode); a CMFB that holds between
pulses would remove the drift itself (doc/notes/lock-cm-drift.md).

## Static offset

The loop settles where the pump's net charge a cycle is zero, at the detector's flops, not at
the ports. The `spe` bench reads where the offset sits: `pd_skew_ps` is the delay of the
detector's two input inverters on the `int_clk` side minus that on the `ext_clk` side (from
each port's vdd/2 crossing to `xcore.xpd.fbi`, `xcore.xpd.refi`), and `up_minus_dn_ps` the mean
of up's area less dn's over vdd, a cycle. With matched flops, the ports settle `pd_skew_ps`
apart, `int_clk` early, moved by `up_minus_dn_ps` (up wider means `int_clk` later).

Without mismatch at tt (`signoff sim signoff/impasta.toml spe --corner tt --samples 0`,
branch spe, 2026-12-21, schematic, 5 taps inverted, settled at 127 cycles) the offset is
-14.6 ps, and it is almost all detector input skew:

| part | figure |
|---|---|
| offset at the ports | -14.6 ps |
| detector input skew (`int_clk` side later) | +14.4 ps, so -14.4 ps at the ports |
| up minus dn a cycle | -0.7 ps (the pump's up/dn mismatch at the lock point's common mode, 757 mV) |
| pump common mode, vd | 757 mV and still falling, +129.6 mV |

The skew comes from the two edges the detector sees. `int_clk` carries the port's 50 fF and
the wiring estimate and rises in about 66 ps; `ext_clk` from the bench's driver rises in
43 ps, so the detector's first inverters switch later on `int_clk` (doc/notes/pd-input-skew-in-core.md).
The plan's budget for it is 10 ps. It follows the edge that the customer's driver gives
`ext_clk`, which the datasheet must state with the offset. The pump was trimmed at 800 mV and
the common mode settles 40 mV below that, where up and dn still match within 0.3 % of the
reset width (0.7 ps of 220 ps), so the pump adds under 1 ps. Before the new control buffer the
line followed the pump's common-mode drift and the offset was -22 ps (doc/notes/lock-cm-drift.md).

Under mismatch the skew and the pump's balance move from sample to sample, and their sum no
longer gives the offset to better than about 10 ps: the flops and the detector's output stages
have their own mismatch, which shifts up's and dn's widths without moving the edges.

### Mismatch samples

spe has no `[[bench]]` entry in `signoff/impasta.toml`, because its 24 runs cost too much for
CI (doc/notes/spe-run-cost.md). The runs below used an entry like power's, with name `spe` and
command `python3 benches/spe.py`, added for the run.

`signoff sim signoff/impasta.toml spe --corner tt -j 2` (branch spe, 2026-12-21, schematic,
8 samples, seeds 1 to 8, cycle limit 160). Samples 1 to 4 took the inverted path from the
taps' falling crossings, samples 5 to 8 from the pre-run's inverted reading
(doc/notes/inlock-inverted-preset.md).

| sample | codes | offset (ps) | settled | pd skew (ps) | up - dn (ps) | CPU minutes |
|---:|---|---:|---|---:|---:|---:|
| 1 | 5 taps, inverted | -13.7 | 111 cycles | 18.5 | -7.1 | 9.2 |
| 2 | 5 taps, inverted | -15.8 | 143 cycles | 15.9 | -2.1 | 11.7 |
| 3 | 4 taps, inverted | -6.5 | no (4.5 ps at 160) | 14.2 | +6.7 | 14.5 |
| 4 | 5 taps, inverted | -16.0 | 127 cycles | 14.6 | -5.2 | 11.5 |
| 5 | 9 taps | -28.5 | no (1.9 ps at 160) | 17.8 | -7.5 | 14.5 |
| 6 | 5 taps, inverted | +2.1 | 111 cycles | 6.5 | +5.2 | 11.4 |
| 7 | 5 taps, inverted | -32.3 | no (4.2 ps at 160) | 17.5 | +3.6 | 14.5 |
| 8 | 5 taps, inverted | -17.1 | 127 cycles | 15.7 | -0.3 | 11.8 |

Over all eight the offset is -16.0 ps mean with a standard deviation of 11.0 ps, so the mean
less three deviations is -49.0 ps, inside the ±80 ps limit. signoff did not judge the row,
because three runs ended without settling and so gave no value. Sample 3 started 109 ps early
from the falling-crossing preset. Samples 5 and 7 started within 17 ps of their presets and
then drifted 10 to 16 ps over about 100 cycles with the pump's common mode, before their last
two windows agreed within 0.5 ps, one window short of the test. The cycle limit is now 192.

At ss and ff only a few samples were run, with the cycle limit of 192 and the inverted
reading (branch spe, 2026-12-21, schematic):

| run | sample | codes | offset (ps) | settled | CPU minutes |
|---|---:|---|---:|---|---:|
| `signoff sim ... spe --corner ss --samples 2 -j 1` | 1 | 9 taps | -4.0 | 111 cycles | 8.6 |
| the same | 2 | 9 taps | -7.4 | 127 cycles | 10.3 |
| `signoff sim ... spe --corner ff --samples 2 -j 1` | 1 | 5 taps, inverted | about -14.7 | no: stopped by the bench's 30-minute limit at 112 cycles (1.2 ps between windows) | about 30 |

signoff read the two ss samples as -12.8 ps at 3 sigma. The ff sample gave no figure; its
value is the mean of its last window, read by hand from its waveform. Its edge moved by about
2 ps from cycle to cycle, and a cycle cost about 12 CPU seconds at -40 °C (4.2 CPU minutes in
the pre-run), so a ff run does not fit a 30-minute limit. Its second sample was stopped
unfinished.

### Mismatch samples with the warm start

The same row run with the warm start (`benches/spe.py` as on branch inlock4, 2026-12-21,
schematic, seeds 1 to 8, cycle limit 192) from its entry in sweeps/rows.toml. The first
samples ran before three fixes to the start, which change how soon a run can settle but not
what it reads. tt samples 1 and 2 and ff sample 1 could not settle before 111 cycles
(doc/notes/inlock-first-check.md) and took the open-loop error from one edge instead of three,
and tt samples 1 to 4 and ff samples 1 and 2 took the nominal pump slope where their fit
exceeded twice it. "Trim" is the loop's zero that the start read before closing the loop for
good.

`signoff sim sweeps/rows.toml spe --corner tt --samples 8 -j 1`:

| sample | codes | trim (ps) | offset (ps) | settled | pd skew (ps) | up - dn (ps) | CPU minutes |
|---:|---|---:|---:|---|---:|---:|---:|
| 1 | 5 taps, inverted | -14.6 | -14.7 | 111 cycles | 18.7 | -5.8 | 7.7 |
| 2 | 10 taps | -11.9 | -14.9 | 111 cycles | 15.6 | -0.9 | 8.1 |
| 3 | 5 taps, inverted | -15.9 | -7.4 | 128 cycles | 14.2 | +5.5 | 7.1 |
| 4 | 4 taps, inverted | -20.2 | -16.0 | 112 cycles | 14.6 | -4.6 | 7.5 |
| 5 | 9 taps | -22.4 | -28.9 | 112 cycles | 17.6 | -8.4 | 6.5 |
| 6 | 5 taps, inverted | +2.4 | +2.0 | 96 cycles | 6.5 | +4.9 | 5.7 |
| 7 | 5 taps, inverted | -26.0 | -27.4 | 128 cycles | 19.4 | +0.8 | 7.1 |
| 8 | 5 taps, inverted | -26.9 | -17.8 | 112 cycles | 15.1 | -2.8 | 7.0 |

All eight settled. The offset is -15.6 ps mean with a standard deviation of 10.0 ps, and
signoff read the row as met at tt on the schematic, -45.6 ps at 3 sigma (+14.3 ps on the other
side). The eight runs took 56.7 CPU minutes, against 99 for the cold start's eight on the same
seeds, of which three did not settle. Where both starts settled they agree within 1.0 ps
(samples 1, 4, 6, 8); sample 2 picked 10 taps where the cold start had picked 5 inverted.
Sample 2's edge wanders by 9.3 ps peak to peak over its last window at 10 taps, where the
line's gain is 3.6 ps/mV, although its window means agree within 0.55 ps.

`signoff sim sweeps/rows.toml spe --corner ss --samples 8 -j 1 --out build/signoff/rows.sim.spe.ss`:

| sample | codes | trim (ps) | offset (ps) | settled | pd skew (ps) | up - dn (ps) | CPU minutes |
|---:|---|---:|---:|---|---:|---:|---:|
| 1 | 10 taps | -3.5 | -3.6 | 112 cycles | 17.5 | -9.2 | 5.6 |
| 2 | 9 taps | -19.0 | -7.5 | 144 cycles | 14.8 | +0.2 | 7.2 |
| 3 | 10 taps | -40.9 | -2.2 | 128 cycles | 13.3 | +2.8 | 6.5 |
| 4 | 9 taps | -7.4 | -13.2 | 128 cycles | 12.9 | -4.2 | 6.8 |
| 5 | 9 taps | -12.1 | -18.3 | 112 cycles | 20.0 | +2.0 | 5.4 |
| 6 | 10 taps | +13.1 | +12.8 | 96 cycles | 3.5 | +8.8 | 5.4 |
| 7 | 10 taps | -30.3 | -41.9 | 112 cycles | 21.6 | -1.9 | 5.7 |
| 8 | 10 taps | -26.7 | -25.8 | 144 cycles | 16.6 | -0.2 | 7.2 |

All eight settled. The offset is -12.5 ps mean with a standard deviation of 16.6 ps, and signoff
read the row as met at ss on the schematic, -62.3 ps at 3 sigma (+37.3 ps on the other side),
in 49.8 CPU minutes.

`signoff sim sweeps/rows.toml spe --corner ff --samples 8 -j 1 --out build/signoff/rows.sim.spe.ff`
(ff is at -40 C):

| sample | codes | trim (ps) | offset (ps) | settled | pd skew (ps) | up - dn (ps) | CPU minutes |
|---:|---|---:|---:|---|---:|---:|---:|
| 1 | 5 taps, inverted | -12.7 | -13.9 | 111 cycles | 14.7 | -7.1 | 18.6 |
| 2 | 5 taps, inverted | -11.6 | -13.8 | 96 cycles | 14.0 | +0.7 | 13.8 |
| 3 | 6 taps, inverted | -6.2 | -6.8 | 112 cycles | 12.8 | +10.5 | 17.3 |
| 4 | 5 taps, inverted | -6.0 | -11.8 | 96 cycles | 13.1 | -0.4 | 14.2 |
| 5 | 10 taps | -21.3 | -19.8 | 96 cycles | 16.4 | -2.7 | 14.6 |
| 6 | 5 taps, inverted | +10.4 | +8.4 | 96 cycles | 6.2 | +23.2 | 14.9 |
| 7 | 5 taps, inverted | -18.2 | -17.5 | 112 cycles | 17.7 | +3.6 | 15.9 |

The eighth sample was still running when the session ended and was stopped. Over the
seven, the offset is -10.8 ps mean with a standard deviation of 9.4 ps, -38.9 ps at 3 sigma
(+17.4 ps on the other side), all settled, in 109.2 CPU minutes (13.8 to 18.6 a run).

The trim lands within 3 ps of the settled offset in 13 of the 23 samples. How long a run then
takes does not follow that miss closely (ss sample 8 missed by 0.9 ps and took 144 cycles, ff
sample 4 missed by 5.8 ps and took 96), since the pump's common mode goes on drifting after
the loop closes for good. A ff run costs about twice a tt run per cycle,
in Newton iterations rather than timepoints (11,998 timepoints and 119,993 iterations in ff
sample 2 against 10,437 and 50,389 in ss sample 1), and 2.1 to 3.0 CPU minutes of it is the
pre-run's 25 cycles.

## Settling with the lock read around itself

Every figure below is from `signoff sim` on branch inlock, 2026-12-21, on the extracted line
with every other block as its schematic. The runs marked 942e38e used the bench code as
committed (that commit, or a later one that changed only documents and docstrings); the
others came before the edge-scatter window (commit f8ad2e7), which does not change their
windows, since their edges scatter by under 0.1 ps. "Guess" is the lock point of
the plan's two control points, "lock" the one read around itself; every run below read the
lock between three points.

| run | codes | guess, lock (mV) | ps/mV at the lock, β | 5/β, window | settled at (cycles) | `settle_ps`, `settle_cm_mv` | row | CPU min, timepoints, Newton iterations |
|---|---|---|---|---|---|---|---|---|
| `pullin250fb --corner tt`, 942e38e | 16, not inverted | -175.0, -127.7 | 5.37, 0.215 | 23, 13 | 144 | 0.13, 1.41 | `fallback_lock` met, -17.5 ps | 5.11, 18,124, 93,002 |
| `pullin250fb --corner ss`, 942e38e | 16, not inverted | -100.3, -77.5 | 4.06, 0.163 | 31, 11 | 187 | 0.27, 0.70 | met, -19.0 ps | 4.85, 18,716, 91,195 |
| `pullin250fb --corner ff`, 942e38e | 16, not inverted | -234.4, -151.1 | 6.59, 0.264 | 19, 32 | 144 | 0.54, 1.41 | met, -13.4 ps | 10.58, 22,963, 210,936 |
| `power --corner tt`, 942e38e | 10, not inverted (500 MHz) | +82.0, +79.8 | 2.02, 0.081 | 62, 21 | 127 | 0.09, 1.75 | `power_500` met, 11.64 mW | 5.79, 15,071, 77,799 |
| `supply --corner tt`, 942e38e | 5, inverted | +29.1, +46.2 | 1.19, 0.048 | 105, 35 | not settled at 160 | 1.20, 1.36 | `sij_400` no value, 7.59 ps read unsettled | 12.24, 29,755, 153,873 |
| `jitter --corner tt` (sweeps/rows.toml), 942e38e | 5, inverted | +29.1, +47.0 | 1.26, 0.051 | 99, 33 | 152 (its limit) | 0.20, 1.97 | `dj_400` met, 0.10 ps | 10.89, 36,295, 142,961 |
| `jitter --corner ss` (sweeps/rows.toml), f8ad2e7 | 5, inverted | +228.0, +289.6 | 0.42, 0.017 | 295, 50 of 99 | not settled at 152 | 3.34, 3.83 | `dj_400` no value, 0.58 ps read unsettled | 8.04, 36,078, 136,892 |
| `spe --corner tt --samples 0` (sweeps/rows.toml), 942e38e | 5, inverted | +49.6, +56.3 | 1.16, 0.046 | 108, 36 | 188 | 0.02, 1.93 | offset -14.8 ps | 4.76, 17,466, 90,005 |
| `compare --corner tt` (sweeps/rows.toml), 942e38e | 5, inverted | +29.1, +47.0 | 1.26, 0.051 | 99, 33 | 155 | 0.81, 1.14 | `model_step` no value: one pd_ref edge read 12 ps off (doc/notes/compare-ref-edge-coarse-step.md) | 6.78 (transistor run and pre-run), 21,850, 111,925 |

No bench settles within 60 cycles at any corner. Where β is 0.16 or more (the fallback
pull-in) the loop's own response is down to a few picoseconds within 30 cycles, and the common
mode then holds the test to 144-187 cycles (at ff the edge scatter as well): it starts at vcm
and falls 30 to 60 mV with a time constant of about 50 cycles (review V2). At 400 MHz β is 0.046-0.051 at tt, so 5/β alone is 99-108 cycles, and
at ss the lock lies at +290 mV, where the path moves only 0.42 ps/mV and 5/β is 295 cycles,
twice the jitter bench's limit. There the guess of the two control points (+228 mV,
0.86 ps/mV) gave β = 0.034; the slope at the lock is half that.

The lock readings took three or four points (five where the guess is more than a step off).
The pull-in's guess was 23 to 83 mV off at 16 taps, the 400 MHz guesses 2 to 62 mV. With its
lock readings a pre-run took 0.6 to 1.9 CPU minutes (1.93 for supply at tt on a busy machine
and for the pull-in at ff).

## Results

| bench, row (limit) | run | figures |
|---|---|---|
| power, power_500 (<= 20 mW) | `signoff sim signoff/impasta.toml power --corner tt`, branch inlock, 2026-12-20, schematic, before the new buffer, line and window | `power_mw` = 11.0 (met), `settle_ps` = 0.52 at `settle_cycles` = 223, edge error -10.5 ps, 7 taps, no inversion, `cpu_minutes` = 23.3 |
| power, the same row | the same command, branch inlock after merging the new buffer, line and window, 2026-12-21, schematic | `power_mw` = 11.4 (met), `settle_ps` = 0.02 at `settle_cycles` = 127, edge error -13.9 ps, 8 taps, no inversion, `cpu_minutes` = 14.0 |
| spe, spe (+-80 ps, 3 sigma of 8 samples) | `signoff sim ... spe --corner tt --samples 0`, branch inlock after merging the new buffer, line and window, 2026-12-21, schematic, default tolerances, 32 cycles read after settling | `offset_ps` = -10.9 (no mismatch), `settle_ps` = 0.74 at `settle_cycles` = 143, `pd_skew_ps` = 12.9, `up_minus_dn_ps` = 0.02, 5 taps inverted, vd +129 mV, common mode 778 mV, 14,289 timepoints, `cpu_minutes` = 17.0 |
| spe, the same row | `signoff sim ... spe --corner tt --samples 0`, branch spe, 2026-12-21, schematic, `inlock.OFFSET_OPTIONS`, last settling window read | `offset_ps` = -14.6 (no mismatch), `settle_ps` = 0.02 at `settle_cycles` = 127, `pd_skew_ps` = 14.4, `up_minus_dn_ps` = -0.7, 5 taps inverted, vd +129.6 mV, common mode 757 mV, 8,956 timepoints, `cpu_minutes` = 10.1 |
| spe, the same row | `signoff sim ... spe --corner tt -j 2`, branch spe, 2026-12-21, schematic, 8 samples | -16.0 ps mean, 11.0 ps standard deviation, -49.0 ps at 3 sigma; not judged (3 runs unsettled at 160 cycles); 99 CPU minutes in all |
| jitter, dj_400 (<= 12 ps) | not run to the end; the first run stopped at 66 cycles on a fault of the bench (since fixed) | the started-in-lock run at the default tolerances wandered 10.1 ps peak-to-peak over its last 64 cycles (T/50, `tolerance.py`), unsettled |
| jitter, the same row | `signoff sim signoff/impasta.toml jitter --corner tt`, branch jitter, 2026-12-21, schematic (the merged circuits; settling test every 16 cycles) | `dj_pp_ps` = 0.21 (met), `settle_ps` = 0.43 at `settle_cycles` = 143, edge error -11.8 ps, 5 taps inverted, vd +125 mV, common mode 772 mV, 31,382 timepoints, `cpu_minutes` = 23.7 |
| jitter, the same row | the same command again, settling test every 8 cycles (the bench as committed) | `dj_pp_ps` = 0.30 (met), `settle_ps` = 0.72 at `settle_cycles` = 135, edge error -11.8 ps, vd +125 mV, common mode 772 mV, 29,686 timepoints, `cpu_minutes` = 24.6 |
| jitter, the same row | `signoff sim signoff/impasta.toml jitter --corner ss`, branch jitter, 2026-12-21, schematic (settling test every 8 cycles) | `dj_pp_ps` = 0.07 (met), `settle_ps` = 0.46 at `settle_cycles` = 119, edge error -13.7 ps, 10 taps, no inversion, vd +73.6 mV, common mode 722 mV (760 mV at the loop's closing), 26,294 timepoints, `cpu_minutes` = 21.8 |
| jitter, the same row | `signoff sim signoff/impasta.toml jitter --corner ff --out build/signoff/jitter_ff`, branch jitter, 2026-12-21, schematic (settling test every 8 cycles) | `dj_pp_ps` = 0.11 (met), `settle_ps` = 0.64 at `settle_cycles` = 111, edge error -12.5 ps, 5 taps inverted, vd +44.0 mV, common mode 817 mV (840 mV at the loop's closing), 24,598 timepoints, `cpu_minutes` = 24.4 (3.55 of them the pre-run) |
| supply, sij_400 (<= 25 ps) | `signoff sim signoff/impasta.toml supply --corner tt`, branch jitter, 2026-12-21, schematic | `sij_pp_ps` = 10.4 (met), `sij_mean_ps` = -10.5, `quiet_pp_ps` = 0.51, `static_ps_per_mv` = -0.243, `settle_ps` = 0.76 at `settle_cycles` = 143, 24,415 timepoints, `cpu_minutes` = 25.6 |

spe's mismatch runs are under "Mismatch samples" above. power was not run at ss or ff.

**Deterministic jitter.** In the first tt run the 64 cycles read are a smooth drift from
-11.67 to -11.91 ps, with no cycle-to-cycle pattern at 0.01 ps, while the pump's common mode
is still falling (777 to 772 mV over them) and the loop follows it slowly. The other runs read
the same kind of drift (0.30, 0.07 and 0.11 ps at tt, ss and ff). The pauses every 8 or 16
cycles leave no mark on the edges (doc/notes/lock-edge-wander.md). The logic's outputs are
held, so the `clr` pulse that the logic gives the window once every 128 cycles in LOCKED is
not in these runs.

**Supply ripple.** The edge error repeats with the ripple: it rises from -14.4 to about
-8.6 ps over three quarters of each period and falls back within a few cycles. Near the
ripple's trough (about 235° of the sine) one or two cycles jump to between -5.7 and -4.0 ps,
which sets about 3 ps of the 10.4 ps. Whether that jump is the circuit or the step is not
known. At T/50 the edges scatter by about ±0.5 ps from cycle to cycle, where the jitter
bench's T/200 edges lie on a smooth curve to 0.01 ps, and in an open-loop check T/50 read the
ripple 1 ps higher and the path 5 ps longer than T/200 (doc/notes/supply-step-t50.md). A
supply run at T/200 would cost over 50 CPU minutes and was not made. The loop does not take
the ripple out at 10 MHz (bandwidth about β f_ref / 2π = 4.5 MHz), and the open-loop path
alone would give 0.243 ps/mV × 36 mV = 8.8 ps. The supply run's pump starts at a common mode
of 791.9 mV, not 800.2 mV, because the pre-run reads vcm at its last reading, which is at
vdd - 18 mV (doc/notes/inlock-prerun-vcm.md).
