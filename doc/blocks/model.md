# Phase-domain model (`model/`)

The model predicts what the transistor loop is too slow to show: the lock time from reset
through the whole start-up sequence, and the loop's bandwidth at every lock point over
250-500 MHz. It is fitted at each corner from short transistor transients of `dll_core` run
in the same bench (`benches/model_bench.py`, bench `model`), so its figures follow the
schematics. Every figure on this page is a model figure unless it says otherwise.

## Fine loop

The edge error e[n] is int_clk's rising edge minus ext_clk's in reference cycle n (int late
is positive). The PD and pump move the control voltage vd = vcp_p - vcp_n by

    dvd[n] = kcp_up * e[n]  (e > 0),   kcp_dn * e[n]  (e < 0),   plus a drift a cycle,

with kcp = 2 Icp / C, and nothing for |e| inside the dead zone. The drift is the charge that
the reset pulse leaves every cycle through the pump's up/dn mismatch (and the PD's own offset).
The path's delay D_k(vd) falls with vd (sign chain), with the gain K_k = -dD_k/dvd = k dtd/dvd.
A correction reaches int_clk only when the edges already in the path have left it, m cycles
later:

    e[n+1] = e[n] - beta * e[n-m],   beta = 2 Icp K_k / C,   m = ceil(D / T)

The bandwidth is beta f_ref / 2 pi; the row reads beta / 2 pi. In the bench the loop runs on
the fitted curve D_k(vd) itself (`model/loop.py`, `fine_lock`), so beta follows vd along the
span and vd stops at the span's ends (the buffer's clamp).

## Start-up sequence

`model/sequence.py` steps through the sequencer's states with the counts of
`model/sequencer_counts.json`, the table the logic bench checks against `rtl/dll_seq.sv`:

| state | divided cycles |
|---|---|
| CENTRE | 4 |
| INVERT | settle 2 + synchroniser 2 + 4 agreeing samples = 8 |
| SEARCH | 2 + 2 + 3 = 7 at each tap count, from 4 taps until (early, late) = (1, 0); one tap back there when lag = 1, above 4 taps, on the same edge |
| FINE | until 32 clean samples in a row, each read 2 cycles after it was taken; 34 at the soonest |

The samples agree at once in a noiseless model. The window's samplers are evaluated on the
fitted delays with Vctrl centred, the window W taken as 1.375 td_c (the middle of its budget;
the search's end does not depend on W while td_c < W < T/2) and lag's threshold as delta =
140 ps. The step back leaves FINE with the edge in [delta - td_c, delta] of lock, so the fine
loop ends near the span's centre. A FINE sample is the lag and
lead samplers' state (|e| > delta = 140 ps) after the last int_clk edge before a divided edge,
so the loop has had 8 cycles before the first one. One divided cycle is 8 reference cycles;
the reset's release comes 1 to 8 reference cycles before the first clk_div edge, and the
reset synchroniser takes two more. The lock time is the worst over 16 reset phases: the
divider's 8 alignments, each with MODE's start inversion 0 and 1 (the start taken below and
above pi). A sequence that ends in FAIL prints 1,000,000 cycles. The worst search (13 tap
counts, FINE at once) comes to 32 + 64 + 13 x 56 + 34 x 8 = 1,096 reference cycles after the
synchroniser, 1,112 with the worst alignment (`tests/test_model.py`).

## Loop gain over the lock points

The fine loop's per-cycle correction at a lock point is beta = 2 Icp(k) K_k / C, with K_k the
slope of the fitted D_k(vd) at the lock's vd and C the loop capacitor as the pump deck's twin
measures it (2 pF a side). The model bench prints its least and largest value, `beta_min` and
`beta_max` (project rows, 0.08 to 0.3), over every lock point the sequence can reach: wide
mode from 250 to 500 MHz every 10 MHz, each from the 16 reset phases, and fallback (16 taps,
no inversion) at 250 MHz. The divider's phase moves only when each decision falls, not what
it reads, so the 16 phases give the lock points of the two start inversions. A lock point
where the loop is too fast to settle still counts. A frequency whose sequence ends in FAIL,
or whose lock point lies outside the span, has no lock point; the bench names it in its log
and counts it in `beta_missing`. The bench also prints where the lock points lie in the
model's span, `lock_pos_min_pct` and `lock_pos_max_pct`, 0 % at the shortest delay (the
span's end at the highest vd the fit keeps). A TAP_OVR lock lies wherever the user puts it,
so it is outside the band, and the datasheet says so.

The pump's current per tap count comes in as `icp_by_taps` (A, a tap count each, 4 to 16).
The pump decodes `sel[3:0]` itself (Icp = 720 µA / k, doc/blocks/cp_bias.md), and the bench's
codes deck measures the pump alone at every code; `fit.icp_by_taps` scales those currents to
the core's own pump fit at the tap count the pump deck runs. The fine loop and the bandwidth
use the same table: the fitted pump is scaled by icp_by_taps[k] over its own current.

Before the pump decoded the tap code, the band missed its lower end at tt with one current for every tap count. `signoff sim signoff/impasta.toml
model --corner tt` (branch seq, 2026-12-21, the line extracted, every other block schematic,
6.8 CPU minutes for the whole bench, 4.6 of them in the decks) found 53 lock points and no
missing one, beta from 0.044 (wide mode at 440 MHz, 5 taps inverted) to 0.209 (fallback at
250 MHz), so `beta_min` reads 0.044 against 0.08 and `beta_max` is met. The lock points lie
at 25.6-57.7 % of the model's span (+0.30 to -0.45 V, where the fit dropped the +0.45 V point,
so vd = 0 sits at 40 %), and the search stepped back at 14 of the 52 wide starts. The same run
printed lock times of 720 cycles at 250 and 500 MHz, `bw_ratio_max` 0.036 and `rj_rms_ps`
3.72, as CI run 884a2bf did without the step back. The least beta comes from the fewest taps:
with Icp the same at 5 taps as at 16, K_5 is a third of K_16, which is what the pump's
current per tap count is for.

The same bench at the other corners (branch seq, 2026-12-21, the line extracted, every other
block schematic) missed the lower end too:

| figure | tt | ss | ff |
|---|---:|---:|---:|
| `beta_min` (row >= 0.08) and its lock point | 0.044, 440 MHz, 5 taps inv 1 | 0.032, 380 MHz, 5 taps inv 1 | 0.066, 490 MHz, 5 taps inv 1 |
| `beta_max` (row <= 0.3), fallback at 250 MHz | 0.209 | 0.151 | 0.262 |
| `lock_pos_min_pct`, `lock_pos_max_pct` | 25.6, 57.7 | 36.2, 59.9 | 28.8, 60.5 |
| wide starts that stepped back, of 52 | 14 | 16 | 12 |
| 400 MHz lock point: taps, inv, vd (mV), beta | 5, 1, +18, 0.060 | 4, 1, -7, 0.033 | 6, 1, +38, 0.093 |
| lock time 250 / 500 MHz (cycles) | 720 / 720 | 664 / 664 | 832 / 496 |
| `bw_ratio_max`, `rj_rms_ps` | 0.036, 3.72 | 0.024, 3.03 | 0.042, 3.51 |
| CPU minutes of the run (user and system) | 6.8 | 7.2 | 16.1 |

Commands: `signoff sim signoff/impasta.toml model --corner X`. At ss the step back moves the
400 MHz lock from 5 taps inverted (vd +276 mV in the jitter bench at ss, branch rows5, D9) to 4 taps near the
centre; with one pump current its beta is then lower still, and the line's random jitter
estimate there rises from 2.67 ps (CI run 884a2bf) to 3.03 ps, since the loop high-passes
less of the line's noise.

## Fits

Both decks hold the logic's outputs as levels, drive ext_clk through 50 ohm with 100 ps
edges, and load int_clk with 50 fF.

| deck | what it runs | what it gives |
|---|---|---|
| taps | mux on tap 16, PD off; vcp_p, vcp_n held at vcm +- vd/2, vd stepped from +0.45 to -0.45 V in 0.15 V steps 22 ns apart in one 154 ns transient at 500 MHz from the centred core's operating point; each point read on the first ext_clk edge 12 ns after vd reached it, all 16 taps at once | D_k(vd) for k = 1..16 (receiver, k cells, mux and output buffer), monotone cubic between the points; K_k, td_c and m |
| pump | the tap count nearest 8 that allows it, Vctrl centred while the line fills, then centre low and the PD on for 40 cycles, once with int_clk 250 ps late and once 250 ps early (the period set from the taps deck); a twin of one loop capacitor charged by 40 uA | each cycle's error against its change of vd: kcp up and dn and the drift (least squares over \|e\| >= 50 ps), the dead zone (largest \|e\| under 50 ps whose correction is under half the fit's), C; Icp = kcp C / 2 |
| codes | dll_cp on dll_bias alone: 30 cycles of reset pulses with the outputs free (the pump's P trim settles), then for each code 0-15 the outputs centred for 60 cycles at 400 MHz and four UP and four DN ideal pulses of 500 ps | each code's current from the last three pulses of each direction, scaled so that the pump deck's tap count carries that deck's Icp: `icp_by_taps` on the fitted Pump (tap count 1-16 to A) |

The first three ext_clk edges after pd_en are left out, because the PD arms on the third or
fourth (design note "model: the PD's arming cycles read as a weak UP current"). The taps reader
follows one ext_clk edge down the line (design note "model: the first edge died at the line's
long end"). Both decks start from a `.nodeset` of the centred core's operating point, found
first in a deck of its own, and the taps deck needs only that one operating point (design
note "model: the taps deck's operating point at ff"). The control buffer settles with a time
constant of about 2.6 ns at tt, which sets the 12 ns wait after each step of vd.

## Results

Schematic blocks, model figures, branch model, 2026-12-21.

- tt: the model part of `signoff sim signoff/impasta.toml compare --corner tt` at commit
  8b3e093. That taps deck ramped vd in before each transient and read the line only 4.3 ns
  later, before the control buffer had settled (D_16 at vd = -0.15 V read 4,699 ps against
  4,906 ps read settled in the fault check's run at tt, whose patch touches only the loop
  capacitors), so its delays away from the centre are up to 4 % short.
- ss: the model part of `signoff sim signoff/impasta.toml compare --corner ss` at commit
  cd64d22 (taps in one transient, 12 ns of settling a point; pump fit on 24 cycles a half).
- ff: `signoff sim signoff/impasta.toml model --corner ff` at commit 0be7d29, 28.9 CPU
  minutes, just under the 30 allowed a run.

| figure | tt | ss | ff |
|---|---:|---:|---:|
| Icp (uA) | 40.2 | 40.1 | 42.7 |
| up/dn mismatch (%) | -17.1 | -13.3 | 4.6 |
| pump drift as an edge error (ps) | 19.5 | 19.3 | 0.4 |
| dead zone (ps; smallest error sampled) | 0 (0.8) | 0 (19.5) | 16.9 (0.1) |
| loop capacitor C (pF) | 2.00 | 2.24 | 1.77 |
| td_c (ps) | 209 | 224 | 200 |
| 250 MHz: taps, inv, vd (mV), K_k (ps/V), beta, m | 8, 1, 8, 2439, 0.106, 1 | 7, 1, 2, 2121, 0.081, 1 | 9, 1, 24, 3792, 0.187, 1 |
| 400 MHz: taps, inv, vd (mV), K_k (ps/V), beta, m | 5, 1, 105, 1150, 0.050, 1 | 10, 0, 62, 2740, 0.105, 1 | 5, 1, 21, 2158, 0.107, 1 |
| 500 MHz: taps, inv, vd (mV), K_k (ps/V), beta, m | 8, 0, 8, 2439, 0.106, 1 | 7, 0, 2, 2121, 0.081, 1 | 9, 0, 24, 3792, 0.187, 2 |
| lock time, 250 MHz (cycles; row <= 1,500) | 664 | 608 | 720 |
| lock time, 500 MHz (cycles; row <= 1,500) | 664 | 608 | 720 |
| lock time, fallback at 250 MHz (cycles) | 320 | 320 | 320 |
| longest lock over 250-500 MHz (cycles) | 776 | 776 | 776 |
| largest bandwidth / f_ref over 250-500 MHz (row <= 0.1) | 0.047 | 0.029 | 0.083 |
| steepest point of the span at 16 taps, bandwidth / f_ref | 0.055 | 0.039 | 0.087 |

The 250 and 500 MHz sequences are the same one, since both need 2 ns of path (half a 250 MHz
period with the inversion on). The largest bandwidth comes from fallback at 250 MHz (16 taps,
beta 0.30 at tt). In wide mode the search stops within the first few tap counts at every
frequency, so FINE starts with the error inside delta and the lock time is the sequence's
fixed part.

At ff the delay of every tap stops falling at vd = +0.3 V and rises again towards +0.45 V
(D_16: 2,123 ps at +0.3 V, 2,145 ps at +0.45 V; 1.3 ps a cell), in two runs with 12 and 20 ns
of settling before the reading. The loop's gain changes sign there. The bench leaves that end
point out of the model's span and says so in its log, so at ff the model's vd stops at
+0.3 V.

## Comparison with the transistor loop (bench `compare`)

The same script, run as `python3 benches/model_bench.py compare`, makes the fits above (the
pump on 24 cycles a half) and then starts the corner's transistor loop in lock at 400 MHz
from the started-in-lock pre-run (`benches/inlock.py`): its tap count, inversion and vd, the
vd preset by `.ic`, pd_en low for m + 2 cycles. The free loop then runs in one ngspice process
in pipe mode until it meets the started-in-lock settling test (`inlock.settled`: successive
32-cycle means within 1 ps, and at least 5/beta cycles), checked every 8 cycles up to 160.
The bench stops the run a quarter period before a pd_ref edge, where both clocks are low
with or without the step, and retimes the sources there with `alter`. A 100 ps step delays
the PD's ref alone, and 50 cycles later both clocks step from 400 to 416 MHz and run 40 more.
Each response is the edge error against the PD's ref minus its mean before the step (the last
32 cycles before the phase step, the last 16 before the frequency step). The model runs the
same steps through the fine loop with beta and m at the transistor loop's tap count and vd:
`step_error_pct` is the largest |model - transistors| over 50 cycles in % of the 100 ps
step, and `freq_step_error_pct` the same over 40 cycles in % of the change of the needed
delay. A loop that has not settled after 160 cycles still prints its figures, and the bench
then exits with an error.

The transistor run takes the started-in-lock benches' tolerances (`inlock.OFFSET_OPTIONS`)
and a longest step of T/50, and every deck of the compare bench solves with KLU. Its taps deck
runs at T/50 rather than the model bench's T/100 (design note "compare: the loop had not
settled before the step, and the run cost over 30 CPU minutes").

The core ties the receiver's input and the PD's ref to the one port ext_clk, so the bench
reads `spice/dll_core.spice` and renames that one connection (subcircuit `dll_core_pd_ref`,
port `pd_ref` first), changing nothing else; `spice/dll_core.spice` itself is unchanged and
every other deck is as before. Each clock comes from a source with 50 ps edges through the
bench's two kit inverters. pd_ref drives the PD alone, so it leads ext_clk by about 20 ps at
the PD (`ref_skew_ps`); the loop locks to pd_ref.

Schematic blocks, model against transistors, from `signoff sim sweeps/rows.toml compare
--corner X` on branch compare4, 2026-12-21: ss and ff at commit bfb9906, tt at a07608e (the
same bench code), on a machine loaded to 8-11 on its 8 cores.

| figure | tt | ss | ff |
|---|---:|---:|---:|
| tap count, inversion, vd before the step (mV) | 5, 1, 154 | 10, 0, 92 | 5, 1, 57 |
| m, model beta (dn) | 1, 0.057 | 1, 0.097 | 1, 0.087 |
| settled after (cycles), settle_ps | 152, 0.55 | 136, 0.89 | 112, 0.90 |
| step_error_pct (row model_step <= 20) | 8.9 | 19.9 | 11.0 |
| frequency step: peak, transistors / model (ps) | 50 / 48 | 93 / 96 | 45 / 48 |
| freq_step_error_pct | 9.1 | 10.3 | 19.9 |
| CPU minutes: model's decks, pre-run, transistor run | 6.5, 2.2, 11.4 | 5.4, 1.6, 10.0 | 16.8, 3.5, 23.6 |
| cpu_minutes (30 a run) | 20.1 | 17.1 | 43.9 |

The transistors answer the phase step about a cycle later than the model, as the control
buffer's pole delays each correction (below). At ss the error also grows by 12 ps in the
cycle after the step before the loop turns it, and these two set the 19.9 % within the first
four cycles. At ff the loop stops 5 ps short of its old edge, inside the pump's 14 ps dead
zone, which the linear model does not have. In every run the settling test passed with 0.9
to 1.0 ps between windows while the pump's common mode was still falling (from 800 to 760 mV
over 140 cycles at tt), and the edge followed it.

The run at ff passes its 30 CPU minutes. A closed-loop cycle costs there about 95 timepoints
of 11 Newton iterations each, against 75 of 5 at tt. With the ff models at 27 °C the same
deck takes 5.4 iterations a timepoint, so it is the cold, not the process corner, that
doubles the cost (design note "compare: the loop had not settled before the step, and the
run cost over 30 CPU minutes").

![compare at tt](../plots/compare_tt.png)
![compare at ss](../plots/compare_ss.png)
![compare at ff](../plots/compare_ff.png)

## Planted fault

`tests/faults/cp_loop_cap_small.patch` draws the pump's loop capacitors at 16 x 16 um, about
a quarter of their 2 pF (fault `circuit_model`, row
`loop_bw`). With it, the model bench at tt (commit 7fef5bb applied to a scratch copy,
`signoff sim signoff/impasta.toml model --corner tt`, 14.0 CPU minutes) fitted kcp at
1.4e8 to 1.6e8 V/s and gave bw_ratio_max = 0.188, so the row fails. Fallback at 250 MHz then
reached FINE with beta 1.18 and never locked. Before commit 7fef5bb the bandwidth counted only
lock points where the loop locked, so that point dropped out and the row read 0.089 and
passed. It now counts every point where FINE starts.

## Random jitter

ngspice's devices are silent in a transient, so the line's random jitter is an estimate: an
impulse sensitivity function (ISF, after Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators") taken from charge kicks in one noiseless transient, combined with the
device noise that `.noise` gives at a few bias points of the cell (`benches/noise_line.py`,
equations in `model/noise.py`). It runs in the model bench after the fits, at the corner's
400 MHz lock point (taps, inversion and vd from the model), and never in `compare`.

Cell 3 stands for all 16, since the cells are identical: it is driven by a line cell and
loaded by one. We kick its output pair differentially and read the shift of the selected
tap's rising edge. The tail nodes are not kicked on their own. The tails' noise is taken as
the differential current it puts across the outputs at each bias point, which is what moves
the crossing.

| deck | what it runs | what it gives |
|---|---|---|
| isf_pre | the core at the lock point's codes with vd held, 4.5 cycles, no kicks | the cell's and the tap's crossing times, and the operating point that the other two decks start from |
| isf | 20 kicks of 0.5 fC (4 ps wide), one a cycle, four kicked cycles then a clean one; 16 kicks from 500 ps before the cell's crossing to 200 ps after it, 4 over the rest of the cycle | h(tau), the tap's shift per coulomb against the kick's phase, each shift read against the clean edges (a slow drift interpolated out) |
| noise | `.noise` across the cell's outputs (sparse solver, as KLU breaks `.noise`) with its input held at 0.4, 0.2, 0.1, 0.05 and 0.01 V, at 0.1, 1, 10 and 100 MHz | each device's noise current across the outputs, flicker (the model's 1/f term) and thermal (all other terms) apart |

Each kick's phase is mapped to a bias point by the cell's input difference at that moment in
the isf run. The devices fall into groups: the cell's input pair, cross-coupled pair, tails
and loads, the next stage (cell 4 and the mux), and the rest of the core, counted as shared
by every cell ("bias and control": mainly the bias generator, the replica bias and the control
buffer). The cell's own
groups are broadband. Their thermal part gives an edge variance of (1/2) integral h^2 S dtau
over the cycle and their flicker part a delay density (integral h sqrt(K) dtau)^2 / f. The
shared group reaches the cell through the bias rails, which roll it off inside the band, so it
is taken as slow against the cycle at each of the four frequencies: (integral h sqrt(S) dtau)^2,
interpolated between them. With k cells at lock the cell groups' variances add k times and the
shared group's k^2 times, since it moves every cell together. The loop then high-passes the
line's delay noise, e[n+1] = e[n] - beta e[n-m] + d[n+1] - d[n], with beta and m at the lock
point, and the result is integrated from 10 kHz to 200 MHz. `rj_cell_sigma_ps` is the same
for one cell.

### Results

Model estimates on schematic blocks, branch rj4, 2026-12-21:

- tt: `signoff sim signoff/impasta.toml model --corner tt` on the working tree just before
  commit 604ac94, which differs from it only in the shared group's flicker (read at 100 kHz
  alone) and in two log lines. It printed 4.03 ps; its isf and noise files read again with the
  code of 604ac94 give the 4.00 ps below.
- ss: `signoff sim signoff/impasta.toml model --corner ss` at commit ab89179, a clean run
  (14.5 CPU minutes). The run at 604ac94 had stopped in the noise part (design note "rj: the
  kicked cell's edge paired with the wrong tap edge at ss").
- ff: the bench at commit 604ac94 ran the noise part to the end but voided its noise deck for
  an error line of a gmin step that then recovered (design note "Random jitter: the noise
  deck's operating point and its missing contributions"). The column is that run's isf and
  noise files read again. A hand run of the noise part at that lock point with the fix gave
  4.41 ps (1.17 ps a cell) in 8.9 CPU minutes.

| figure | tt | ss | ff |
|---|---:|---:|---:|
| lock point at 400 MHz: taps, inversion, vd (mV), beta, m | 5, 1, 93, 0.062, 1 | 10, 0, 62, 0.104, 1 | 5, 1, 21, 0.108, 1 |
| tap k's edge after cell 3's (ps) | 365 | 1451 | 386 |
| ISF peak, mean over the cycle (ps/fC) | 22.9, -3.35 | 24.1, -4.74 | 26.8, -3.47 |
| one cell in band, thermal / flicker (fs): tails | 678 / 116 | 813 / 117 | 776 / 142 |
| loads | 388 / 31 | 553 / 32 | 411 / 37 |
| input pair | 175 / 3 | 420 / 8 | 117 / 2 |
| cross-coupled pair | 9 / 0 | 51 / 0 | 4 / 0 |
| bias and control, shared | 631 / 335 | 740 / 304 | 769 / 424 |
| `rj_cell_sigma_ps` (budget 0.7) | 1.08 | 1.34 | 1.26 |
| `rj_rms_ps` (row `rj_line` <= 3, stretch) | 4.00 | 8.70 | 4.83 |
| CPU minutes of the noise part, of the whole bench | 4.6, 17.4 | 3.9, 14.5 | 8.9 (hand run), not recorded |

The row is missed at every corner, worst at ss, where the lock point uses 10 taps. The shared
group alone gives 3.6 ps at tt, because its delay moves all five cells together. At 10 MHz
64 % of it comes from the line's replica bias (its reference diode and sink, through vbp into
every load) and most of the rest from the control buffer. The cell's own tails come next. The estimate leans on how the shared noise is read: taken as
broadband like the cell's own, it would give 13.9 ps at tt (design note "rj: the line's random
jitter over 3 ps"). The noise part costs 4.6 CPU minutes at tt, over the 3 it was given, and
3.9 at ss (design note "rj: the noise part's cost").

![phase noise by source at tt](../plots/phase_noise_by_source.png)

The plot is drawn by `python3 benches/plot_noise.py RUN/noise_spectra.json -o
doc/plots/phase_noise_by_source.png` from the tt run's folder. It shows the phase noise that
the line adds to int_clk with the loop closed, each group's thermal and flicker parts apart.

## Not in the model

- The random jitter of the receiver, mux and output buffer: the estimate covers the line's
  cells alone.
- The control buffer's pole (31-106 MHz at tt, doc/blocks/line.md) and the spread of a
  correction over the edges already in the line: the model takes the whole correction m cycles
  late.
- W: taken from the window's budget, not measured here (the line bench measures it).
