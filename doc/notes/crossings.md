# Crossings: every block's shortest bench, the line and the two-run lock

The four crossings of `sweeps/crossings.limits.toml` were run once on `sweeps/crossings.toml`,
bench by bench with `signoff sim sweeps/crossings.toml BENCH --corner X -j 1 --out build/cross/...`
(branch cross5, 2026-12-21). The drawn line is simulated extracted (its [[cell]] layout key,
Magic, capacitances), every other block as its schematic. signoff's table calls each row "on
the schematic", although the run's cells file carries the line's extraction. CPU minutes are
the benches' own `cpu_minutes` where they print one, otherwise the user time of the signoff
command under `/usr/bin/time`, which includes its ngspice runs.

| crossing | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.71 V | 125 C | low |
| ss_rc_low | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.71 V | -40 C | high |

## Rows

Missed rows are in bold. "Not run" means the bench stopped before it printed the row's figure.

| row | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| lock_400 (settling run locked) | 1 | 1 | 1 | 1 | 1 |
| lock_400_count | 1 | 1 | 1 | 1 | 1 |
| lock_400_sign | 1 | 1 | 1 | 1 | 1 |
| wide_fmin (MHz) | max 250 | 164.1 | not run | not run | 151.5 |
| wide_fmax (MHz) | min 500 | 2,385 | not run | not run | 1,954 |
| wide_vctrl_low (%) | min 20 | 26.0 | not run | not run | 30.8 |
| wide_vctrl_high (%) | max 80 | 52.7 | not run | not run | 54.5 |
| tap_overlap (ps) | min 0 | 198.6 | not run | not run | 285.3 |
| fallback_250 (%) | min 0 | 10.9 | not run | not run | 26.7 |
| bias_start_1us | min 0.9 | 1.00 | 1.00 | 1.00 | 1.00 |
| bias_start_100us | min 0.9 | 1.00 | 1.00 | 1.00 | 1.00 |
| bias_current (uA) | 17..23 | 21.43 | 20.02 | 20.01 | 21.01 |
| pump_current (uA) | 34..46 | 37.83 | 40.32 | 39.14 | 39.02 |
| pump_mismatch (%) | max 2 | **2.71** | **3.67** | **3.79** | 1.22 |
| pump_span_current (%) | min 90 | 93.6 | 96.5 | 96.3 | 98.4 |
| pd_min_pulse (ps) | min 100 | 251.2 | 209.1 | 283.7 | 185.3 |
| pd_skew (ps) | -10..10 | -0.03 | -0.03 | -0.02 | -0.03 |
| pd_dead_zone (ps) | max 0 | 0 | 0 | 0 | 0 |
| pd_arming | max 0 | 0 | 0 | 0 | 0 |
| div8_1ghz | 1 | 1 | 1 | 1 | 1 |
| div8_100mhz | 1 | 1 | **0** | 1 | 1 |
| div8_any_start | 1 | 1 | 1 | 1 | 1 |
| window_width (W / td_c) | 1.25..1.5 | not run | 1.342 | **1.228** | **1.582** |
| window_max (ps) | max 800 | not run | 256.8 | 226.1 | 308.7 |
| early_zero (ps) | -20..20 | not run | 11.3 | 4.2 | **22.8** |
| lag_threshold (ps) | 120..160 | not run | **110.1** | 136.0 | 132.5 |
| lead_threshold (ps) | 120..160 | not run | 121.3 | 155.7 | 141.8 |
| vbuf_cm | max 0.1 | **1.081** | **0.136** | 0.050 | 0.025 |

## Runs and CPU minutes

| bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high | run |
|---|---|---|---|---|---|
| tworun400 | 31.7 | 28.2 | 26.8 | 54.0 | `--out build/cross/tworun400_X`, one corner a run |
| line | 12.2 | stopped after 1.4 | stopped after 1.2 | 18.5 | `--out build/cross/line_X` |
| window | stopped after 10.2 | 10.9 | 10.7 | 13.7 | `--out build/cross/window_X` |
| vbuf | 5.0 | 3.2 | 2.9 | 3.7 | `vbuf --corner` all four, `--out build/cross/vbuf_all` |
| bias, div8 | 6.3 for these eight runs and four of an earlier pump deck (bias a few seconds each) | | | | `bias div8 pump --corner` all four, `--out build/cross/short1` |
| pump | 1.8 for the four runs | | | | `--out build/cross/pump2` (the deck as committed) |
| pd | 14.0 for ss_cold, ff_hot, ss_rc_low | | | 4.8 | `--out build/cross/short2`; ff_rc_high again alone in `build/cross/pd_ffrch`, after a time limit of ours stopped the first |

tworun400 at ss_cold (31.7) and ff_rc_high (54.0) are over the 30 CPU minutes a run may take;
the bench runs outside CI. The runs in the tables took about 260 CPU minutes, and about 300
with the line bench's previews below and the short benches' development runs.

## tworun400

Every crossing locks. The settling run starts above pi (197-205 degrees), locks at 5 taps with
the inversion after about 492 cycles, and holds the edge within 3.9-4.8 ps. The transistor
runs keep the count and correct in the right direction: an early start moved later by
8.8-14.2 ps and a late one earlier by 8.2-12.1 ps in ten cycles, against solver errors of
0.5-3.3 ps.

## Misses and our reading

**Line bench at the hot crossings (not run).** At ff_hot and ss_rc_low the bench stopped in
its own guard after the stairs run: flipping inv and ext_clk moved a node of the line
(`xcore.xline.xc1_s2`, in the first cell) by more than 1 mV. Read from the run's stairs
waveform, it moved 1.2 mV at ff_hot and 2.4 mV at ss_rc_low; every other node of the line,
buffer and pump moved 0.35 mV or less. We read this as the receiver's output common mode
differing a little between inv 0 and inv 1 at 125 C, seen by the first cell's pair. The guard
protects inv 1's taps run, which starts from inv 0's state.

A copy of the bench with the guard at 5 mV instead of 1 mV, not committed (`build/cross/linegd`,
run `signoff sim` on a copy of this configuration pointing at it, `--out build/cross/linegd_X`),
met every line row at both hot crossings. These are previews, not sign-off figures:

| figure | ff_hot | ss_rc_low |
|---|---|---|
| wide_fmin (MHz) | 150.0 | 151.5 |
| wide_fmax (MHz) | 1,916 | 2,269 |
| wide_vctrl_low / high (%) | 32.4 / 55.7 | 25.7 / 53.2 |
| tap_overlap (ps) | 243.5 | 197.9 |
| fallback_250 (%) | 25.0 | 22.3 |
| tap 16 swing (V) | 0.400-0.420 | 0.357-0.370 |
| CPU minutes | 13.6 | 12.4 |

At ss_rc_low the tap 16 swing falls to 0.357 V, just under the replica bias's 0.4 V +-10 %,
which is not a row here. The line bench as committed reads 0.503-0.525 V at ff_rc_high, over
that band, and 0.414-0.425 V at ss_cold.

**Window at ss_cold (not run).** The bench stopped because lag never switched over the zero
stretch, which ends at t_e = 152 ps. With the bench's own functions applied to the run's
waveform by hand, lag switches at 160.7 ps in the late stretch and lead at -163.8 ps, both
above 160 ps. W is 237.6 ps against the pre-run's td_c of 169.3 ps (1.40), and early switches
at +0.1 ps (the PD's zero was not read). These are not the bench's figures. At ff_hot lag's
threshold is 110.1 ps, so the samplers' delta spans about 110 to 164 ps over the crossings
against 120-160 ps. We read this as the delta element tracking neither temperature nor process
as closely as the window's budget needs at 1.71 V.

**Window width at ss_rc_low and ff_rc_high, early's zero at ff_rc_high.** W / td_c is 1.228 at
ss_rc_low (W 226.1 ps, td_c 184.1 ps), under 1.25, and 1.582 at ff_rc_high (W 308.7 ps, td_c
195.2 ps), over 1.5. The two crossings pair transistors and passives in opposite ways, and W
moves with the passives (heavy wiring lengthens it) more than td_c does, which we read as the
cause. At ff_rc_high early also switches 22.8 ps after the PD's zero, over 20 ps; CI run
a31f1d7 had seen 21.8 ps at ff before the window was retuned (doc/notes/window-after-clamp.md).

**Control buffer at ss_cold and ff_hot.** The common-mode ratio is 1.08 at ss_cold and 0.136
at ff_hot, both worst near the span's long end (vd = -0.330 and -0.360 V). At ss_cold it is
above 0.1 for |vd| above about 0.07 V: at vd = -0.2 V, dI1/dVcm is -25.8 uA/V against dI1/dvd
of -45.2 uA/V. We read this as the buffer's input stage losing headroom at ss, -40 C and
1.71 V with vcm at 0.76 V, so that the common mode steers I1 as well as vd does.

**Pump mismatch.** See doc/notes/crossing-pump-mismatch-hot.md. The row is read on one-sided
pulse trains. With UP and DN alternating (as near lock), ff_hot reads -3.30 / +3.39 % and
ss_rc_low -2.65 / +2.69 % at vd of about +-0.45 V, the span's end, and both -40 C crossings stay
within 1.3 %.

**Divider at 100 MHz, ff_hot.** See doc/notes/crossing-div8-slow-clock-ff-hot.md. It divides by
4 there and by 8 at 250 MHz and 1 GHz.

## The short benches

`benches/pump.sp`, `benches/pd.sp` and `benches/div8.sp` are the hand-run characterisation
decks cut down to what the rows read, as plain decks of one block each on `{vdd}`. The pump
runs on an ideal 20 uA reference and vcm of 4/9 vdd (the bias's nominal), so its figures are the
pump's own and the bias's spread stays in the bias rows. The PD's dead zone is the largest
error of 2, 5, 10 or 20 ps, either sign, whose net width (from the zero-error offset) is under
half the error or of the wrong sign.

## The pump with Icp set by the tap code

The pump was redesigned after these runs (doc/blocks/cp_bias.md) and its bench now has five rows
(mismatch, span current, Icp per code, common mode at lock, its settling). Run again at all
four crossings with `signoff sim sweeps/crossings.toml pump --corner X --out build/pump/y_X`
(branch pump, 2026-12-21, schematic; about 2.2 CPU minutes, 200,534 timepoints and 464,000-478,000
Newton iterations each), every row is met:

| row | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| pump_mismatch (%) | max 2 | 1.11 | 1.41 | 1.02 | 1.37 |
| pump_span_current (%) | min 90 | 98.0 | 95.1 | 95.8 | 97.7 |
| pump_icp_code (%) | max 15 | 7.5 | 8.9 | 7.2 | 5.0 |
| pump_cm_offset (mV) | -20..20 | -10.9 | -5.6 | -9.9 | -4.8 |
| pump_cm_settle (cycles) | max 20 | 13 | 11 | 13 | 10 |
| Icp at 4 / 16 taps (uA) | | 166.5 / 40.1 | 174.1 / 43.6 | 170.0 / 42.9 | 171.1 / 40.7 |
| alternating UP and DN at 4 taps, + / - (%) | | -0.58 / +0.51 | **-3.92 / +3.69** | **-3.27 / +2.96** | -0.50 / +0.44 |

The alternating figure is no row; at the two hot crossings it is read at vd = +0.48 / -0.50 V
(ff_hot) and +0.46 / -0.48 V (ss_rc_low), at or past the span's short end, where the P
cascodes have the least room at 180 uA and 1.71 V.
