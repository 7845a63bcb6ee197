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

A pair of native 3.3 V nmos (`nfet_03v3_nvt`, L = 0.9 um) takes `vcp_p` and `vcp_n` directly.
Its sources `sa` and `sb` sit on cascoded tails of 23 and 45 uA and are joined by a 6.6 kohm
`res_high_po` resistor. The device on `vcp_p` (P1, the I1 side) carries Ia, which rises with
`vd`. Its drain `da` is folded: a pmos source Ifold (about 50 uA, from the pmos reference `pb`)
feeds `da`, and what P1 does not take flows through a wide pmos cascode into the `vctrlb` diode,
less a 5 uA bleed. So

    I1 = Ifold - Ibleed - Ia

I2 is a fixed 5 x 20 uA into `vctrl` less a copy of I1, so I1 + I2 = Ibias holds up to one
mirror error. Both clamps of I1 are ratios of `pb`. At the long end P1 turns off and I1 stops
at Ifold - Ibleed, about 0.45 Ibias. At the short end Ia reaches Ifold - Ibleed, the cascode
carries no more than the bleed, and the bleed pulls `vctrlb` down, so I1 = 0.

The pair's tails are sized for the same current density on both sides (0.77 uA/um), so no
current crosses the resistor at `vd` = 0 and I1 sits at about 0.28 Ibias there. The native
devices' Vgs is 0.08-0.31 V over the corners, which puts both sources at 0.46-0.83 V over the
span, enough for the cascoded tails at ss, -40 C and 1.71 V. The cascode's gate comes from a
diode at the cascode's density under a 41 kohm resistor from vdd, so `da` sits about 0.41 V
below vdd at the long end and 0.6 V below it at the short end: enough for Ifold and enough for
P1 at every corner.

The resistors are `res_high_po`, whose kit model is linear. The steering resistor was
`res_xhigh_po` until that model's body resistance, which turns negative past about 16 V across
it, gave the DC solver a dead state (`doc/notes/vbuf-dead-state.md`). The present buffer keeps
the node names of that state (`sa`, `sb`, `ta`, `tb`, `da`), and the `vbuf` bench still starts
it there.

## Common mode (L4, V3)

The pump corrects its common mode only while a pulse is on, so after `centre` releases it the
common mode settles over many cycles. The loop holds the edge, and with it I1, so any answer of
I1 to the common mode is answered by `vd` the other way. The first buffer answered the common
mode with about twice its answer to `vd` (`doc/notes/vbuf-common-mode.md`), which explained
the `vd` drift of 60 to 0 mV over 250 cycles that the review saw (L4).

The follower buffer that replaced it met the row at CI's corners (tt, ss at 125 C and ff at
-40 C) but not cold at low supply or hot: 1.081 at ss, -40 C, 0.107 at ff, 125 C and 0.136 at
ff_hot (V3, `doc/notes/vbuf-cold-low-supply.md`). Its lvt pmos followers shifted the inputs by 0.29-0.73 V
depending on corner and temperature, so no sizing kept both the followers' sources and the
pair's drain in saturation at every corner. The present buffer needs no level shift, and its
clamps do not depend on the tails. The first folded version failed hot at the short end
(`doc/notes/vbuf-fold-short-end-hot.md`); the bleed and the resistor-referred cascode gate
are the fix.

With the largest ratio at 0.031, a 35 mV settling of the common mode moves I1 by as much as
about 1 mV of `vd`.

## Figures

The bench `vbuf` holds the pump's outputs at vcm ± vd/2 on the whole core, ramps `vd` from -1
to +1 V and back at the pump's common mode and at ±20 mV from it, and reads I1 and I2 in the
tails of cell 8 (the extracted line). It then starts the core with the buffer's nodes pinned to
the old dead state (`sa` at 37.5 V) and `vd` at 0, and prints when I1 has come within 2 % of
Ibias of its value on the ramp. Runs: `signoff sim signoff/impasta.toml vbuf --corner C --at
temp=T` (branch vbuf, 2026-12-21, schematic buffer, extracted line).

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---:|---:|---:|---:|---:|---:|
| `cm_ratio_max` (row `vbuf_cm`, at most 0.1) | 0.014 | 0.025 | 0.013 | 0.031 | 0.014 | 0.023 |
| `span_short_vd` (V) | +0.371 | +0.464 | +0.398 | +0.490 | +0.338 | +0.431 |
| `span_long_vd` (V) | -0.280 | -0.343 | -0.299 | -0.360 | -0.257 | -0.320 |
| `i1_short_share` (I1 / Ibias) | 0.005 | 0.004 | 0.005 | 0.004 | 0.005 | 0.004 |
| `i1_long_share` (I1 / Ibias) | 0.450 | 0.444 | 0.456 | 0.450 | 0.441 | 0.436 |
| `ibias_ua` at vd = 0 | 107.3 | 104.2 | 103.8 | 100.0 | 110.2 | 107.7 |
| `dead_exit_ok` (row `vbuf_dead_exit`, at least 1) | 1 | 1 | 1 | 1 | 1 | 1 |
| `dead_exit_ns` | 9.0 | 13.6 | 6.2 | 17.0 | 8.5 | 10.9 |
| CPU minutes | 0.88 | 0.72 | 1.14 | 0.75 | 1.16 | 0.86 |

The crossings (`signoff sim sweeps/crossings.toml vbuf --corner X`, the same branch and day):

| figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---:|---:|---:|---:|
| `cm_ratio_max` (at most 0.1) | 0.013 | 0.027 | 0.016 | 0.017 |
| span ends, vd (V) | +0.398 / -0.299 | +0.430 / -0.315 | +0.407 / -0.310 | +0.414 / -0.298 |
| `i1_long_share` | 0.456 | 0.434 | 0.430 | 0.453 |
| CPU minutes | 1.21 | 0.71 | 0.82 | 1.09 |

The span's ends against the follower buffer at 75f6a7e, read by the same bench on a copy of
that commit (`--at temp=T` at each pair, 2026-12-21), and the common-mode ratio it gave:

| pair | short end (V) | long end (V) | `i1_long_share` | `cm_ratio_max`, follower buffer |
|---|---|---|---|---:|
| tt, -40 C | +0.318 → +0.371 | -0.274 → -0.280 | 0.457 → 0.450 | 0.017 |
| tt, 125 C | +0.433 → +0.464 | -0.374 → -0.343 | 0.458 → 0.444 | 0.094 |
| ss, -40 C | +0.356 → +0.398 | -0.334 → -0.299 | 0.448 → 0.456 | **1.081** |
| ss, 125 C | +0.431 → +0.490 | -0.373 → -0.360 | 0.455 → 0.450 | 0.061 |
| ff, -40 C | +0.295 → +0.338 | -0.262 → -0.257 | 0.460 → 0.441 | 0.039 |
| ff, 125 C | +0.453 → +0.431 | -0.370 → -0.320 | 0.463 → 0.436 | **0.107** |

The short end moves out by 0.03-0.06 V, except at ff, 125 C, where it moves in by 0.02 V. The
long end moves in by up to 0.05 V (ff, 125 C) and out by 0.006 V at tt, -40 C. The span is
0.00-0.06 V wider at every pair but ff, 125 C, where it is 0.07 V narrower.

The worst ratio sits just inside the short end at every pair, where P1 carries most of the
tails and its drain is lowest. Hand DC sweeps of the buffer alone over the six pairs and the
four crossings (run folder `build/hand` of branch vbuf, `bufdc.py`, ideal 20 uA into `ib`)
gave a worst of 0.030 (ff_hot), against 1.13 for the follower buffer in the same deck.

The `sign` bench clocks at T = D / (n + 0.3), so that `int_clk` starts 0.3 T late and the PD
gives UP pulses only, and raises `pd_en` after ten centred cycles for 24 cycles, over which vd
must rise and the path shorten. `signoff sim signoff/impasta.toml sign --corner tt` (branch
vbuf, 2026-12-21) gave `sign_ok` = 1, with vd rising 285 mV and the path shortening by 688 ps,
in 1.35 CPU minutes. With the fault `tests/faults/vctrl_buf_swapped.patch` applied to a copy,
the same run gave `sign_ok` = 0 (vd +333 mV, path +1370 ps), 1.34 CPU minutes.

## Poles

AC of the whole quiet core (extracted line, schematic buffer) with a small signal on `vd`,
-3 dB of `vctrlb` / `vctrl`, at the operating points of the `vbuf` runs at tt (hand decks in
`build/hand/accore` of branch vbuf, built from those runs' decks, 2026-12-21):

| vd | tt, -40 C, this buffer | tt, -40 C, follower buffer | tt, 125 C, this buffer | tt, 125 C, follower buffer |
|---|---:|---:|---:|---:|
| -0.25 V | 133 / 71 MHz | 106 / 67 MHz | 75 / 47 MHz | 63 / 42 MHz |
| 0 | 106 / 67 MHz | 79 / 60 MHz | 67 / 45 MHz | 53 / 40 MHz |
| +0.25 V | 50 / 45 MHz | 28 / 27 MHz | 45 / 38 MHz | 32 / 28 MHz |

The follower buffer's poles and their own stages are gone, so `vctrlb` is faster everywhere
and most near the short end. The 125 MHz target is still not met at `vctrl`, which reaches `vd`
only through `vctrlb` (`doc/notes/line-buffer-pole.md`).

## Line rows on this buffer

The line bench on this buffer (`signoff sim signoff/impasta.toml line --corner tt`, both
temperature ends in one run, and `--corner ss --at temp=-40`, `--corner ff --at temp=-40`,
branch vbuf, 2026-12-21, schematic buffer, extracted line) met every line row at the four
pairs run. The line's swing row on the drawn line alone (`signoff sim signoff/line.toml taps
--corner C --at temp=T`, the same branch and day) was met at all six pairs.

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ff, -40 C |
|---|---:|---:|---:|---:|
| span ends, vd (V) | +0.371 / -0.280 | +0.464 / -0.343 | +0.398 / -0.299 | +0.338 / -0.257 |
| td_c (ps) | 165.1 | 192.4 | 163.5 | 163.5 |
| locked Vctrl over 250-500 MHz (%) | 26.2-55.8 | 31.1-58.9 | 28.7-57.7 | 29.9-55.5 |
| wide range (MHz) | 167.4-2137.5 | 144.2-1822.9 | 164.1-2384.7 | 172.4-2714.0 |
| least overlap (ps) | 190.4 | 193.6 | 182.7 | 200.0 |
| fallback at 250 MHz: lock point / margin (%) | 90.5 / 9.5 | 76.0 / 24.0 | 88.9 / 11.1 | 93.9 / 6.1 |
| fallback range (MHz) | 237.1-452.7 | 218.9-382.2 | 234.7-435.0 | 244.3-461.8 |
| tap 16 swing in the line bench (V) | 0.450-0.464 | 0.415-0.434 | 0.413-0.425 | 0.471-0.484 |
| CPU minutes (bench figure) | 4.95 | 4.21 | 4.48 | 6.95 |

Tap 16's least swing on the drawn line alone (row line_swing, at least 0.36 V): 0.389 / 0.403 V
at tt, 0.365 / 0.387 V at ss and 0.422 / 0.411 V at ff (-40 / 125 C), 0.32-0.39 CPU minutes a
run. At ss, -40 C the follower buffer gave 0.368 V (`doc/notes/clamp-long-end.md`); the
present clamp there is 0.8 uA higher.

The same bench on the follower buffer (a copy of 75f6a7e, `--corner tt --at temp=-40` and
`--corner ff --at temp=-40`, 2026-12-21, 4.53 and 6.33 CPU minutes) for comparison:

| figure | tt, -40 C, follower / this buffer | ff, -40 C, follower / this buffer |
|---|---:|---:|
| td_c (ps) | 165.7 / 165.1 | 165.5 / 163.5 |
| least overlap (ps) | 223.7 / 190.4 | 256.8 / 200.0 |
| td(100 %) / td_c | 1.497 / 1.466 | 1.536 / 1.461 |
| fallback margin at 250 MHz (%) | 13.2 / 9.5 | 14.9 / 6.1 |
| wide range (MHz) | 165.7-2095.3 / 167.4-2137.5 | 170.7-2224.2 / 172.4-2714.0 |

The fallback margin is thinner at tt and ff, -40 C, because the clamp at the long end is lower
there (below). At ss, -40 C, the pair that bounds the clamp from both sides, it is 11.1 %, as on
the follower buffer (`doc/notes/clamp-long-end.md`).

## Near the short end

Past the span's short end the cascode carries less than the bleed, and the bleed pulls
`vctrlb` to ground. Coming back, `vctrlb` must charge the cells' gates from 0 V with the
difference, which takes about as long as the follower buffer's mirror took to turn on again.
A hand step of the buffer alone from vd = +0.6 V to +0.2 V (16 gate copies and 300 fF on
each output, `build/hand/step.py`) settled within 2 uA of its final I1 in 43 ns at tt, -40 C,
48 ns at ff, -40 C and 34 ns at ss, 125 C, against 46, 50 and 30 ns for the follower buffer.
Steps from the long end to vd = 0 settle in 6-9 ns. Settled, the delay stops falling at the
span's short end and stays flat beyond it, so the loop's gain there is zero and never reversed
(`doc/notes/line-ff-fast-end-reversal.md`). Benches that read the delay near the short end
wait about 60 ns after a step.

## Long-end clamp

I1 at the long end is Ifold - Ibleed, set by XF (W = 41.4 um, L = 2 um against the
reference's 16 / 2) and the bleed (5 uA from `nb`). The drawn line's extra wiring on the taps
slows the cell most where the cross-coupled pair carries most of Ibias, and above about
0.46 Ibias tap 16 of the extracted line swings less than 0.36 V at ss, -40 C (row line_swing).
The fallback mode at 250 MHz needs the line's longest delay, so the clamp cannot go much
lower (`doc/notes/clamp-long-end.md`). XF is sized for 0.456 Ibias at ss, -40 C, the corner
that bounds it from above, where the follower buffer read 0.448.

Ibias's 100 uA source sees `vdd - vctrl` across it, so it grows with the supply and with a
lower `vctrl` (ff). Ifold works at a Vsd set by the cascode's resistor and follows neither, so
the share at the long end now falls where Ibias rises. On the `vbuf` bench it is 0.019-0.027
below the follower buffer's at ff (1.89 V) and 0.007-0.014 below it at tt, while at ss it lies
within 0.008 of it (table above). In the hand sweeps, moving ff, -40 C from 1.89 to 1.71 V
lowered the follower buffer's share by 0.012 and left this one's at 0.440-0.441, and at the
same 1.71 V this buffer's share is 0.015 lower at ff than at ss (0.003 for the follower
buffer). Hot, at 1.71 V and low resistance (ss_rc_low), XF is nearest its saturation edge and
the share is 0.430 on the crossing's bench run. A replica of the 100 uA source feeding XF
through a second mirror was tried in the hand sweeps to make Ifold follow Ibias; it widened the
spread (0.451 at ff, -40 C against 0.481 at ss, -40 C) and was dropped.

## Open

- Span width. The span is 0.65-0.81 V wide at tt, 0.70-0.85 V at ss and 0.60-0.75 V at ff. A
  narrower span raises the line's delay gain dtd/dvd; the line bench decides whether β stays
  within 0.3 at ff. The spread comes from the resistor degeneration (res corner) and the
  temperature of each corner.
- Clamp against supply. The fallback margin at 250 MHz is 6.1 % at ff, -40 C and 9.5 % at
  tt, -40 C, against 14.9 % and 13.2 % on the follower buffer, because Ifold follows neither
  the supply nor the process the way the 100 uA source does (above). Cascoding that source
  would make Ibias itself flat, but it moves the line at every corner. Raising Ifold is not free: at ss, -40 C tap 16
  keeps 0.365 V against 0.36 V.
- Pole below 125 MHz at `vctrl` (above).
- The pair is a native 3.3 V device, so the drawn buffer will need the kit's native and
  thick-oxide layers around it. Its mismatch has not been run; an offset of the pair moves
  the point of the span that `centre` sets, and with it td_c.
- Supply current: 0.30-0.31 mA from vdd at vd = 0, counting the 20 uA into `ib` and the
  20 uA of `ib_rep` (hand operating points of the buffer alone at tt, ss and ff), against
  0.33-0.34 mA for the follower buffer; not yet measured against the 1.1 mW budget for pump,
  buffer and bias.
