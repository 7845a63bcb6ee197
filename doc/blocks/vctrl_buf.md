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
Its sources `sa` and `sb` sit on cascoded tails of 23.5 and 45 uA and are joined by a 6.6 kohm
`res_high_po` resistor. The device on `vcp_p` (P1, the I1 side) carries Ia, which rises with
`vd`. Its drain `da` is folded: a pmos source Ifold (about 50 uA) feeds `da`, and what P1 does
not take flows through a wide pmos cascode into the `vctrlb` diode, less a 5 uA bleed. So

    I1 = Ifold - Ibleed - Ia

I2 is a fixed 5 x 20 uA into `vctrl` less a copy of I1, so I1 + I2 = Ibias holds up to one
mirror error. Both clamps of I1 are ratios of the reference. At the long end P1 turns off and
I1 stops at Ifold - Ibleed, about 0.45 Ibias. At the short end Ia reaches Ifold - Ibleed, the cascode
carries no more than the bleed, and the bleed pulls `vctrlb` down, so I1 = 0.

The pair's tails are sized for the same current density on both sides (0.77 uA/um), so no
current crosses the resistor at `vd` = 0 and I1 sits at about 0.28 Ibias there. The native
devices' Vgs is 0.08-0.31 V over the corners, which puts both sources at 0.46-0.83 V over the
span, enough for the cascoded tails at ss, -40 C and 1.71 V. The cascode's gate comes from a
diode at the cascode's density under a 41 kohm resistor from vdd, so `da` sits about 0.41 V
below vdd at the long end and 0.6 V below it at the short end: enough for Ifold and enough for
P1 at every corner. Ifold is mirrored from `nb` through a pmos diode rather than from `pb`, so
that it grows with the supply and at ff as Ibias does (`doc/notes/vbuf-clamp-supply.md`).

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

With the largest ratio at 0.030, a 35 mV settling of the common mode moves I1 by as much as
about 1 mV of `vd`.

## Figures

The bench `vbuf` holds the pump's outputs at vcm ± vd/2 on the whole core, ramps `vd` from -1
to +1 V and back at the pump's common mode and at ±20 mV from it, and reads I1 and I2 in the
tails of cell 8 (the extracted line). It then starts the core with the buffer's nodes pinned to
the old dead state (`sa` at 37.5 V) and `vd` at 0, and prints when I1 has come within 2 % of
Ibias of its value on the ramp. Runs: `signoff sim signoff/impasta.toml vbuf --corner C --at
temp=T` (branch vbuf at eddbac1, 2026-12-21, schematic buffer, extracted line).

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---:|---:|---:|---:|---:|---:|
| `cm_ratio_max` (row `vbuf_cm`, at most 0.1) | 0.014 | 0.025 | 0.013 | 0.030 | 0.014 | 0.023 |
| `span_short_vd` (V) | +0.371 | +0.479 | +0.386 | +0.496 | +0.346 | +0.455 |
| `span_long_vd` (V) | -0.286 | -0.349 | -0.304 | -0.367 | -0.262 | -0.327 |
| `i1_short_share` (I1 / Ibias) | 0.005 | 0.004 | 0.005 | 0.004 | 0.005 | 0.004 |
| `i1_long_share` (I1 / Ibias) | 0.453 | 0.456 | 0.452 | 0.457 | 0.451 | 0.453 |
| `ibias_ua` at vd = 0 | 107.3 | 104.3 | 103.8 | 100.0 | 110.2 | 107.8 |
| `dead_exit_ok` (row `vbuf_dead_exit`, at least 1) | 1 | 1 | 1 | 1 | 1 | 1 |
| `dead_exit_ns` | 16.0 | 22.2 | 16.3 | 23.3 | 16.0 | 21.8 |
| CPU minutes | 1.05 | 0.85 | 1.42 | 0.74 | 1.45 | 0.71 |

The crossings (`signoff sim sweeps/crossings.toml vbuf --corner X`, the same commit and day):

| figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---:|---:|---:|---:|
| `cm_ratio_max` (at most 0.1) | 0.013 | 0.029 | 0.017 | 0.016 |
| span ends, vd (V) | +0.386 / -0.304 | +0.444 / -0.321 | +0.412 / -0.316 | +0.410 / -0.303 |
| `i1_long_share` | 0.452 | 0.445 | 0.436 | 0.455 |
| CPU minutes | 1.49 | 0.76 | 0.89 | 1.20 |

The span's ends against the follower buffer at 75f6a7e, read by the same bench on a copy of
that commit (`--at temp=T` at each pair, 2026-12-21), and the common-mode ratio it gave:

| pair | short end (V) | long end (V) | `i1_long_share` | `cm_ratio_max`, follower buffer |
|---|---|---|---|---:|
| tt, -40 C | +0.318 → +0.371 | -0.274 → -0.286 | 0.457 → 0.453 | 0.017 |
| tt, 125 C | +0.433 → +0.479 | -0.374 → -0.349 | 0.458 → 0.456 | 0.094 |
| ss, -40 C | +0.356 → +0.386 | -0.334 → -0.304 | 0.448 → 0.452 | **1.081** |
| ss, 125 C | +0.431 → +0.496 | -0.373 → -0.367 | 0.455 → 0.457 | 0.061 |
| ff, -40 C | +0.295 → +0.346 | -0.262 → -0.262 | 0.460 → 0.451 | 0.039 |
| ff, 125 C | +0.453 → +0.455 | -0.370 → -0.327 | 0.463 → 0.453 | **0.107** |

The short end moves out by 0.03-0.065 V (0.002 V at ff, 125 C). The long end moves in by up to
0.043 V (ff, 125 C) and out by 0.012 V at tt, -40 C. The span is 0.02-0.065 V wider at tt, at
ss, 125 C and at ff, -40 C, unchanged at ss, -40 C and 0.041 V narrower at ff, 125 C.

Hot, the worst ratio sits just inside the short end, where P1 carries most of the tails and
its drain is lowest; cold, it sits near vd = +0.2 V and is about half as large. Hand DC sweeps
of the buffer alone over the six pairs and the four crossings (run folder `build/hand` of
branch vbuf, `bufdc.py`, ideal 20 uA into `ib`) gave a worst of 0.029 (ss, 125 C), against
1.13 for the follower buffer in the same deck.

The `sign` bench clocks at T = D / (n + 0.3), so that `int_clk` starts 0.3 T late and the PD
gives UP pulses only, and raises `pd_en` after ten centred cycles for 24 cycles, over which vd
must rise and the path shorten. `signoff sim signoff/impasta.toml sign --corner tt` (branch
vbuf at eddbac1, 2026-12-21) gave `sign_ok` = 1, with vd rising 281 mV and the path shortening
by 696 ps, in 1.55 CPU minutes. With the fault `tests/faults/vctrl_buf_swapped.patch` applied
to a copy, the same run gave `sign_ok` = 0 (vd +372 mV, path +1454 ps), 1.82 CPU minutes.

## Poles

AC of the whole quiet core (extracted line, schematic buffer) with a small signal on `vd`,
-3 dB of `vctrlb` / `vctrl`, at the operating points of the `vbuf` runs at tt (hand decks in
`build/hand/accore` of branch vbuf, built from those runs' decks, buffer at eddbac1, the
follower buffer swapped into the same decks, 2026-12-21):

| vd | tt, -40 C, this buffer | tt, -40 C, follower buffer | tt, 125 C, this buffer | tt, 125 C, follower buffer |
|---|---:|---:|---:|---:|
| -0.25 V | 133 / 71 MHz | 106 / 67 MHz | 75 / 47 MHz | 63 / 42 MHz |
| 0 | 106 / 67 MHz | 79 / 60 MHz | 67 / 45 MHz | 53 / 40 MHz |
| +0.25 V | 50 / 45 MHz | 28 / 27 MHz | 47 / 38 MHz | 32 / 28 MHz |

Without the followers and the I1 mirror's diode, `vctrlb` is faster everywhere, most of all
near the short end. The 125 MHz target is still not met at `vctrl`, which reaches `vd`
only through `vctrlb` (`doc/notes/line-buffer-pole.md`).

## Line rows on this buffer

The line bench on this buffer (`signoff sim signoff/impasta.toml line --corner tt`, both
temperature ends in one run, and `--corner C --at temp=T` for the other pairs, branch vbuf at
eddbac1, 2026-12-21, schematic buffer, extracted line) met every line row at all six pairs.
The line's swing row on the drawn line alone (`signoff sim signoff/line.toml taps --corner C
--at temp=T`, the same commit and day) was met at all six pairs.

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---:|---:|---:|---:|---:|---:|
| span ends, vd (V) | +0.371 / -0.286 | +0.479 / -0.349 | +0.386 / -0.304 | +0.496 / -0.367 | +0.346 / -0.262 | +0.455 / -0.327 |
| td_c (ps) | 165.0 | 195.1 | 161.4 | 200.2 | 165.4 | 188.4 |
| locked Vctrl over 250-500 MHz (%) | 31.8-59.3 | 33.0-59.1 | 25.6-57.1 | 31.3-59.4 | 31.6-55.8 | 29.8-57.5 |
| wide range (MHz) | 167.4-2116.3 | 142.7-1822.9 | 165.7-2384.7 | 137.2-1700.2 | 170.7-2246.5 | 150.0-1954.4 |
| least overlap (ps) | 198.8 | 217.4 | 177.4 | 212.4 | 220.3 | 212.6 |
| fallback at 250 MHz: lock point / margin (%) | 89.3 / 10.7 | 73.8 / 26.2 | 90.1 / 9.9 | 69.2 / 30.8 | 89.6 / 10.4 | 79.1 / 20.9 |
| fallback range (MHz) | 234.7-452.7 | 212.5-382.2 | 239.4-435.0 | 206.2-367.3 | 234.7-461.8 | 223.3-401.7 |
| tap 16 swing in the line bench (V) | 0.449-0.464 | 0.413-0.435 | 0.413-0.425 | 0.396-0.418 | 0.470-0.484 | 0.419-0.439 |
| CPU minutes (bench figure) | 5.46 | 4.84 | 4.80 | 4.13 | 7.56 | 4.60 |

Tap 16's least swing on the drawn line alone (row line_swing, at least 0.36 V): 0.387 / 0.400 V
at tt, 0.366 / 0.385 V at ss and 0.416 / 0.407 V at ff (-40 / 125 C), 0.36-0.47 CPU minutes a
run. At ss, -40 C the follower buffer gave 0.368 V (`doc/notes/clamp-long-end.md`).

The same line bench on the follower buffer (a copy of 75f6a7e, `--corner tt --at temp=-40` and
`--corner ff --at temp=-40`, 2026-12-21, 4.53 and 6.33 CPU minutes) for comparison:

| figure | tt, -40 C, follower / this buffer | ff, -40 C, follower / this buffer |
|---|---:|---:|
| td_c (ps) | 165.7 / 165.0 | 165.5 / 165.4 |
| least overlap (ps) | 223.7 / 198.8 | 256.8 / 220.3 |
| td(100 %) / td_c | 1.497 / 1.483 | 1.536 / 1.493 |
| fallback margin at 250 MHz (%) | 13.2 / 10.7 | 14.9 / 10.4 |
| wide range (MHz) | 165.7-2095.3 / 167.4-2116.3 | 170.7-2224.2 / 170.7-2246.5 |

The fallback margin is 2.5-4.5 points thinner at tt and ff, -40 C, where I1 at the long end is
0.004-0.009 Ibias lower than on the follower buffer (table of span ends above), and td(100 %)
is shorter with it. At ss, -40 C the follower buffer gave 11.1 % on branch clamp4, an earlier
commit not rerun here (`doc/notes/clamp-long-end.md`), against 9.9 %. Raising Ifold would buy margin back at the cost of tap 16's swing at ss,
-40 C, which keeps 6 mV over its limit.

## Near the short end

Past the span's short end the cascode carries less than the bleed, and the bleed pulls
`vctrlb` to ground. Coming back, `vctrlb` must charge the cells' gates from 0 V with the
difference, which takes about as long as the follower buffer's mirror took to turn on again.
A hand step of the buffer alone from vd = +0.6 V to +0.2 V (16 gate copies and 300 fF on
each output, `build/hand/step.py`) settled within 2 uA of its final I1 in 43 ns at tt, -40 C,
45 ns at ff, -40 C and 33 ns at ss, 125 C, against 46, 50 and 30 ns for the follower buffer.
Steps from the long end to vd = 0 settle in 6-9 ns. Settled, the delay stops falling at the
span's short end and stays flat beyond it, so the loop's gain there is zero and never reversed
(`doc/notes/line-ff-fast-end-reversal.md`). Benches that read the delay near the short end
wait about 60 ns after a step.

## Long-end clamp

I1 at the long end is Ifold - Ibleed. Ifold is set by XF (W = 40.8 um, L = 2 um) against a
pmos diode (W = 40 um) that carries 2.5 times the `nb` current, and the bleed is 5 uA from
`nb`. The drawn line's extra wiring on the taps slows the cell most where the cross-coupled
pair carries most of Ibias, and above about 0.46 Ibias tap 16 of the extracted line swings
less than 0.36 V at ss, -40 C (row line_swing). The fallback mode at 250 MHz needs the line's
longest delay, so the clamp cannot go much lower (`doc/notes/clamp-long-end.md`).

Ibias's 100 uA source sees `vdd - vctrl` across it, so it grows with the supply and at ff,
where `vctrl` is lower. `nb`'s own source from `pb` sees `vdd - nb`, one nmos Vgs as well, so
Ifold taken from `nb` follows Ibias. Taken from `pb` it did not, and the share at the long end
fell from 0.456 at ss to 0.441 at ff, -40 C (`doc/notes/vbuf-clamp-supply.md`). The share now
lies at 0.451-0.457 over the six pairs, against 0.448-0.463 for the follower buffer. The
lowest is at ss_rc_low (0.436, hot at 1.71 V with low resistance), where XF is nearest its
saturation edge.

## Open

- Span width. The span is 0.66-0.83 V wide at tt, 0.69-0.86 V at ss and 0.61-0.78 V at ff. A
  narrower span raises the line's delay gain dtd/dvd; the line bench decides whether β stays
  within 0.3 at ff. The spread comes from the resistor degeneration (res corner) and the
  temperature of each corner.
- Pole below 125 MHz at `vctrl` (above).
- The pair is a native 3.3 V device, so the drawn buffer will need the kit's native and
  thick-oxide layers around it. Its mismatch has not been run; an offset of the pair moves
  the point of the span that `centre` sets, and with it td_c.
- Supply current: 0.35-0.36 mA from vdd at vd = 0, counting the 20 uA into `ib` and the
  20 uA of `ib_rep` (hand operating points of the buffer alone at tt, ss and ff), against
  0.33-0.34 mA for the follower buffer; not yet measured against the 1.1 mW budget for pump,
  buffer and bias.
