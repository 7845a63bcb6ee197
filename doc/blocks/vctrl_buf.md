# Control buffer (`dll_vctrl_buf`)

The buffer turns the pump's differential voltage `vd = vcp_p - vcp_n` into the gate voltages of
the delay cells' tails: `vctrlb` for I1 (cross-coupled pair) and `vctrl` for I2 (input pair),
with I1 + I2 = Ibias. More `vd` gives less I1 and a shorter delay (sign chain). Schematic, not
drawn. File `spice/dll_vctrl_buf.spice`; benches `vbuf` (DC, this page) and `sign` (R5).

## Ports

| port | direction | function |
|---|---|---|
| `vcp_p`, `vcp_n` | in | the pump's outputs, around vcm (0.444 vdd); gates only, no DC current |
| `ib` | in | 20 uA from `dll_bias` (`ib_buf`) into the reference diode |
| `vctrl` | out | gate of a diode copy of the cells' I2 tail (nfet W = 4, L = 1) |
| `vctrlb` | out | gate of a diode copy of the cells' I1 tail (nfet W = 2, L = 1) |
| `ib_rep` | out | 20 uA sourced from the pmos reference that sources Ibias, into the line's `ib` (replica bias, L5) |

## Circuit

Two lvt pmos followers, bulk on source, lift `vcp_p` and `vcp_n` by 0.45-0.55 V. They drive an
nmos pair with unequal, cascoded tails (57 and 19 uA) and a 4.7 kohm `res_high_po` resistor
between the sources. The resistor was `res_xhigh_po` until that model's body resistance, which
turns negative past about 16 V across it, gave the DC solver a dead state
(`doc/notes/vbuf-dead-state.md`). The I1 side's drain current Ia, less a fixed Ioff of 18 uA, goes through a 1:1 lvt
pmos mirror into the `vctrlb` diode, so I1 = Ia - Ioff. The mirror cannot carry negative current,
which clamps I1 at 0 at the short end; at the long end the other device turns off and I1 stops
at Ta + Tb - Ioff, about 0.45 Ibias (long-end clamp, below). I2 is a fixed 5 x 20 uA into `vctrl` less a copy of I1,
so I1 + I2 = Ibias holds up to one mirror error.

Because the tails stay in saturation, cascoded, over the whole span, a change of the pump's
common mode moves both of the pair's sources together and leaves the split of the tail current
alone. The followers exist only for that headroom: without them the pair's sources sit at
0.05-0.3 V. Their own current sources run at a quarter of the main reference's density so that
the follower on the higher input keeps its current at ss.

## Why vd drifted at lock (L4)

The first buffer's tails sat in triode at 0.05-0.2 V and its square-law device on `vcp_p`
hardly conducted, so I1 followed `vcp_n` alone: at tt it moved +67 uA/V with the common mode and
-38 uA/V with `vd` at the centre (hand DC sweep on the line's tails, deck `dc_tt.sp`). The
pump's common mode is only corrected while a pulse is on (its CMFB acts through the sources
during pulses), so after `centre` releases it it settles over many cycles. The loop holds the
edge, and with it I1, so every millivolt the common mode moves is answered by about 1.7 mV of
`vd` the other way. This accounts for the `vd` drift of 60 to 0 mV over 250 cycles that the
review saw while the edge held, with a common-mode settling of roughly 35 mV. The common mode
itself was not recorded in that run, so the mechanism follows from the measured gains. Started-in-lock
benches show it by their `settle_ps`.

The present buffer answers the common mode with at most 6-8 % of its answer to `vd` anywhere
in the span, so such a settling moves `vd` by under 3 mV.

## Figures

Hand DC sweeps of the buffer with `res_xhigh_po`, bias + buffer + line (run folder
`/tmp/bufrun`, `red.py`, branch buf, 2026-12-20), schematic, the pump's outputs forced at
vcm ± vd/2 and ±20 mV of common mode, I1 and I2 read in the tails of cell 8:

| figure | tt | ss | ff |
|---|---:|---:|---:|
| span, short end (V of vd) | +0.404 | +0.550 | +0.332 |
| span, long end (V of vd) | -0.326 | -0.410 | -0.276 |
| I1 at the long end (uA) | 54.4 | 59.2 | 54.9 |
| I1 at vd = 0 (uA) | 36.4 | 40.2 | 36.5 |
| largest dI1/dvd (uA/V) | 95 | 81 | 116 |
| dI1/dVcm at vd = 0 (uA/V) | 0.4 | 0.7 | 0.4 |
| common-mode ratio, worst over the span | 0.059 | 0.077 | 0.058 |
| I1 + I2 over the span (uA) | 99.5-101.5 | 109.4-112.6 | 100.0-101.8 |
| vcm (V) | 0.800 | 0.760 | 0.840 |

The bench `vbuf` reads the same figures on the whole core with the pump held. It then starts
the core with the buffer's nodes pinned to the old dead state (`sa` at 37.5 V) and vd at 0, and
prints when I1 has come within 2 % of Ibias of its value on the ramp. On the present buffer and
bias (`signoff sim signoff/impasta.toml vbuf --corner C`, branch vbuf4 at f8bc18c, 2026-12-21,
schematic):

| figure | tt | ss | ff |
|---|---:|---:|---:|
| `cm_ratio_max` (row `vbuf_cm`, at most 0.1) | 0.039 | 0.059 | 0.033 |
| `span_short_vd` (V) | +0.436 | +0.539 | +0.372 |
| `span_long_vd` (V) | -0.302 | -0.371 | -0.260 |
| `i1_short_share` (I1 / Ibias) | 0.009 | 0.008 | 0.010 |
| `i1_long_share` (I1 / Ibias) | 0.532 | 0.525 | 0.533 |
| `ibias_ua` at vd = 0 | 101.7 | 100.3 | 110.4 |
| `dead_exit_ok` (row `vbuf_dead_exit`, at least 1) | 1 | 1 | 1 |
| `dead_exit_ns` | 24.4 | 24.3 | 22.5 |
| CPU minutes (of which the dead start) | 2.1 (0.8) | 1.9 (0.2) | 4.1 (1.1) |

The same dead start on the buffer with `res_xhigh_po` (tt, by hand) kept `sa` at 37.9 V and I1
at 4 nA for the whole 100 ns.

The `sign` bench clocks at T = D / (n + 0.3), so that `int_clk` starts 0.3 T late and the PD
gives UP pulses only, and raises `pd_en` after ten centred cycles for 24 cycles, over which vd
must rise and the path shorten.
On the present buffer and bias the bench `sign` at tt (`signoff sim signoff/impasta.toml sign
--corner tt`, branch vbuf4 at f8bc18c, 2026-12-21, schematic) gave `sign_ok` = 1, with vd
rising 192 mV and the path shortening by 916 ps over 24 cycles of UP, in 3.6 CPU minutes. With the fault
`tests/faults/vctrl_buf_swapped.patch` applied to a copy, the run on the buffer with
`res_xhigh_po` (branch buf, 2026-12-20) gave `sign_ok` = 0 (vd +596 mV, path +2278 ps),
5.4 CPU minutes.

Poles, AC with the 17 cells attached (run folder `/tmp/bufrun`, `pole.py`), -3 dB of vctrlb /
vctrl: at vd = 0 75/56 MHz (tt), 63/47 (ss), 89/67 (ff); near the short end (tt, +0.35 V)
24/22 MHz; near the long end 224/79 (tt), 100/56 (ss), 251/89 (ff). The target of 125 MHz is
not met (`doc/notes/line-buffer-pole.md`).

## Line rows on this buffer

The line bench on the present buffer and bias (`signoff sim signoff/impasta.toml line --corner C
--at temp=T`, branch vbuf4, 2026-12-21, schematic) met every line row at all six pairs. The
stairs run at tt, 125 C found the live state on its first operating point. The fallback range
is the run of the 1 % grid around 250 MHz on which the fallback loop goes for T and locks inside
the span. Below it the lock point leaves the span's long end, and above it the loop goes for
2 T (a harmonic lock).

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---:|---:|---:|---:|---:|---:|
| span ends, vd (V) | +0.404 / -0.276 | +0.528 / -0.370 | +0.465 / -0.352 | +0.539 / -0.371 | +0.372 / -0.260 | +0.529 / -0.367 |
| td_c (ps) | 192.4 | 218.1 | 186.3 | 222.7 | 195.3 | 211.2 |
| locked Vctrl over 250-500 MHz (%) | 46.0-61.0 | 41.1-58.3 | 41.8-56.9 | 42.2-59.8 | 44.0-58.7 | 42.0-58.7 |
| wide range (MHz) | 145.6-1878.1 | 130.5-2033.7 | 147.0-2180.4 | 125.4-1585.8 | 147.0-1954.4 | 135.8-1787.0 |
| least overlap (ps) | 436.1 | 434.7 | 405.7 | 404.3 | 489.7 | 453.3 |
| fallback at 250 MHz: lock point / margin (%) | 71.2 / 28.8 | 61.7 / 38.3 | 69.6 / 30.4 | 59.2 / 40.8 | 70.0 / 30.0 | 64.6 / 35.4 |
| fallback range (MHz) | 175.9-435.0 | 174.2-386.0 | 190.5-435.0 | 172.4-374.7 | 170.7-435.0 | 179.4-401.7 |
| tap 16 swing (V) | 0.391-0.464 | 0.384-0.435 | 0.375-0.425 | 0.368-0.418 | 0.421-0.485 | 0.392-0.439 |
| CPU minutes | 12.1 | 10.4 | 10.7 | 8.9 | 17.3 | 9.9 |

The tt, -40 C run had the bias's divider still on xhigh_po (same ratio, 9.99 against 10.0 kohm
a unit).

## Near the short end

Past the span's short end the I1 mirror is off and I1 falls below 1 uA, where the mirror's gate
node and the vctrlb diode take tens of ns to move. Leaving the short end, I1 needs about 35 ns to
reach its new value, and a step onto it leaves I1 near 1 uA for 20 ns
(`doc/notes/line-ff-fast-end-reversal.md`). Settled, the delay stops falling at the span's
short end and stays flat beyond it at ff (both temperature ends) and tt, 125 C, so the loop's
gain there is zero and never reversed. Benches that read the delay near the short end wait
about 60 ns after a step.

## Open

- Span width. The span is 0.73 V wide at tt, 0.96 V at ss and 0.61 V at ff (the first buffer's
  was about 0.98 V at tt). A narrower span raises the line's delay gain dtd/dvd; the line bench
  decides whether β stays within 0.3 at ff. The spread comes from the resistor degeneration
  (res corner) and the temperature of each corner.
- I1 at the centre is 0.36-0.40 Ibias (the first buffer 0.46). That shortens td_c, and leaves
  more of the delay range above the centre, where the first buffer fell short at ss
  (td(100 %) = 1.31 td_c). The line's tuning table in `line.md` was taken with the first buffer
  and must be retaken.
- Pole below 125 MHz (above).
- Supply current: the buffer now has seven 10-20 uA branches besides Ibias and I1, more than the
  first buffer's 0.20-0.28 mA; not yet measured against the 1.1 mW budget for pump, buffer and
  bias.

## Long-end clamp

Ioff is 18 uA (XOFF W = 14.4), up from 10 uA, so that I1 stops at 0.44-0.46 Ibias at the
span's long end instead of 0.51-0.53. The drawn line's extra wiring on the taps slows the cell
most where the cross-coupled pair carries most of Ibias, and above about 0.46 Ibias tap 16 of
the extracted line swings less than 0.36 V at ss, -40 C (row line_swing). The clamp cannot go
much lower, because the fallback mode at 250 MHz needs the line's longest delay: at 20 uA its
lock point left the span at ss, -40 C (doc/notes/clamp-long-end.md). The tails and the pair
are unchanged, so Ioff moves I1 down by the same 8 uA at every vd. The span's short end moves
towards vd = 0 (from +0.44 to +0.34 V at tt), the long end stays, and vd = 0 now lies near the
span's middle with I1 at 0.28 Ibias there (0.36 before). td_c is 12-14 % shorter than with the
old clamp. The figures of the extracted line and of the loop's line rows at the six pairs are
in the note.
