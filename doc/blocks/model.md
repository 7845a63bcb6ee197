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
| SEARCH | 2 + 2 + 3 = 7 at each tap count, from 4 taps until (early, late) = (1, 0) |
| FINE | until 32 clean samples in a row, each read 2 cycles after it was taken; 34 at the soonest |

The samples agree at once in a noiseless model. The window's samplers are evaluated on the
fitted delays with Vctrl centred, the window W taken as 1.375 td_c (the middle of its budget;
the search's end does not depend on W while td_c < W < T/2). A FINE sample is the lag and
lead samplers' state (|e| > delta = 140 ps) after the last int_clk edge before a divided edge,
so the loop has had 8 cycles before the first one. One divided cycle is 8 reference cycles;
the reset's release comes 1 to 8 reference cycles before the first clk_div edge, and the
reset synchroniser takes two more. The lock time is the worst over 16 reset phases: the
divider's 8 alignments, each with MODE's start inversion 0 and 1 (the start taken below and
above pi). A sequence that ends in FAIL prints 1,000,000 cycles. The worst search (13 tap
counts, FINE at once) comes to 32 + 64 + 13 x 56 + 34 x 8 = 1,096 reference cycles after the
synchroniser, 1,112 with the worst alignment (`tests/test_model.py`).

## Fits

Both decks hold the logic's outputs as levels, drive ext_clk through 50 ohm with 100 ps
edges, and load int_clk with 50 fF.

| deck | what it runs | what it gives |
|---|---|---|
| taps | mux on tap 16, PD off; vcp_p, vcp_n held at vcm +- vd/2 for vd = +0.45 to -0.45 V in 0.15 V steps; one 13.9 ns transient at 500 MHz a point, all 16 taps read at once | D_k(vd) for k = 1..16 (receiver, k cells, mux and output buffer), monotone cubic between the points; K_k, td_c and m |
| pump | the tap count nearest 8 that allows it, Vctrl centred while the line fills, then centre low and the PD on for 40 cycles, once with int_clk 250 ps late and once 250 ps early (the period set from the taps deck); a twin of one loop capacitor charged by 40 uA | each cycle's error against its change of vd: kcp up and dn and the drift (least squares over \|e\| >= 50 ps), the dead zone (largest \|e\| under 50 ps whose correction is under half the fit's), C; Icp = kcp C / 2 |

The first three ext_clk edges after pd_en are left out, because the PD arms on the third or
fourth (design note "model: the PD's arming cycles read as a weak UP current"). The taps reader
follows one ext_clk edge down the line, since the first edges out of the operating point can
die at the span's long end (design note "model: the first edge died at the line's long end").

## Results

Schematic blocks, model figures, branch model, 2026-12-20. The tt column is the model part of
`signoff sim signoff/impasta.toml compare --corner tt` (the compare transient itself ran out
of time); ss is `signoff sim signoff/impasta.toml model --corner ss`. Both ran on the blocks
before the merge of main at 00:03 (bias of that time). At ff the bench stopped on the pump fit
(design note "model: the pump fit at ff gave a negative UP gain"), so the ff rows have no
value yet.

| figure | tt | ss | ff |
|---|---:|---:|---:|
| Icp (uA) | 41.1 | 45.6 | no value |
| up/dn mismatch (%) | -4.9 | -4.8 | no value |
| pump drift as an edge error (ps) | 6.9 | 9.5 | no value |
| dead zone (ps; smallest error sampled) | 0 (0.4) | 0 (0.3) | no value |
| loop capacitor C (pF) | 2.00 | 2.24 | no value |
| td_c (ps) | 256 | 216 | 280 (taps deck) |
| 250 MHz: taps, inv, vd (mV), K_k (ps/V), beta, m | 7, 1, 46, 2110, 0.089, 1 | 8, 1, 49, 2061, 0.086, 1 | |
| 400 MHz: taps, inv, vd (mV), K_k (ps/V), beta, m | 9, 0, 40, 2709, 0.114, 1 | 5, 1, 160, 1121, 0.047, 1 | |
| 500 MHz: taps, inv, vd (mV), K_k (ps/V), beta, m | 7, 0, 46, 2110, 0.089, 2 | 8, 0, 49, 2061, 0.086, 2 | |
| lock time, 250 MHz (cycles; row <= 1,500) | 608 | 664 | no value |
| lock time, 500 MHz (cycles; row <= 1,500) | 608 | 664 | no value |
| lock time, fallback at 250 MHz (cycles) | 320 | 320 | no value |
| largest bandwidth / f_ref over 250-500 MHz (row <= 0.1) | 0.033 | 0.025 | no value |
| steepest point of the span at 16 taps, bandwidth / f_ref | 0.036 | 0.028 | no value |
| CPU minutes of the model bench | 11.9 (earlier tt run) | 12.3 | |

After the merge of main (new control buffer and bias), `signoff sim signoff/impasta.toml model
--corner tt` (branch model, 2026-12-21, 13.5 CPU minutes) gave: td_c 209 ps; pump deck at 10
taps, Icp 39.9 uA, mismatch -13.5 %, drift worth 17.8 ps, dead zone 0 (0.8 ps sampled); 8
taps with inversion at 250 MHz and without at 500 MHz (vd 7 mV, K 2,920 ps/V, beta 0.124,
m 1), 5 taps with inversion at 400 MHz (vd 83 mV, beta 0.064); lock time 664 cycles at 250
and 500 MHz, 320 in fallback at 250 MHz, 776 at worst over 250-500 MHz (at 450 MHz);
largest bandwidth 0.051 of f_ref (beta 0.32 in fallback at 250 MHz, 16 taps), 0.058 at the
steepest point of the span. The delay now changes fastest near the span's centre (D_16 from
3,691 to 4,819 ps between vd = 0 and -0.15 V), so beta at 16 taps passes the plan's 0.3 there,
though the bandwidth stays within its row.

The 250 and 500 MHz sequences are the same one, since both need 2 ns of path (half a 250 MHz
period with the inversion on). The largest bandwidth comes from fallback at 250 MHz (16 taps,
beta 0.21 at tt). In wide mode the
search stops within the first few tap counts at every frequency, so FINE starts with the error
inside delta and the lock time is the sequence's fixed part.

## Comparison with the transistor loop (bench `compare`)

The same script, run as `python3 benches/model_bench.py compare`, makes the fits above and
then starts the corner's transistor loop in lock at 400 MHz: the model's tap count and
inversion, vd preset by `.ic` at the model's lock point, pd_en low for m + 2 cycles, then 64
cycles of the free loop (`settle_ps` compares their two 32-cycle means). A 100 ps step then
delays the PD's ref alone, and 50 cycles later both clocks step from 400 to 416 MHz. Each
response is the edge error against the PD's ref minus its mean before the step, and the model
runs the same steps through the fine loop with the fitted beta and m: `step_error_pct` is the
largest |model - transistors| over 50 cycles in % of the 100 ps step, and `freq_step_error_pct`
the same in % of the change of the needed delay.

The core ties the receiver's input and the PD's ref to the one port ext_clk, so the bench
reads `spice/dll_core.spice` and renames that one connection (subcircuit `dll_core_pd_ref`,
port `pd_ref` first), changing nothing else. A `pd_ref` port on `dll_core` itself, tied to
ext_clk by every other deck, would let the bench instantiate the core unchanged. Both clocks
come through 50 ohm with 100 ps edges; the PD's ref loses the 15 fF wire estimate of ext_clk.

No comparison figure exists yet. The one run (`signoff sim signoff/impasta.toml compare
--corner tt`, 2026-12-20, before the merge of main) made its fits and wrote the compare deck
(169 cycles, 417 ns), then hit the bench's 45-minute limit, counted in wall time on a loaded
machine, inside that transient. The limit is now 90 minutes. The analysis was checked on a
synthetic waveform only.

## Not in the model

- Element noise and the line's random jitter (row `rj_line`, stretch): not fitted yet; the
  bench prints no `rj_rms_ps`.
- The control buffer's pole (31-106 MHz at tt, doc/blocks/line.md) and the spread of a
  correction over the edges already in the line: the model takes the whole correction m cycles
  late.
- W: taken from the window's budget, not measured here (the line bench measures it).
