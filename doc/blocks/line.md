# Delay line and control buffer (`dll_line`, `dll_vctrl_buf`)

Schematic, not drawn yet: the line carries estimated wire capacitors (10 fF a tap net,
40 fF on vctrl, vctrlb, vbp). Files: `spice/dll_line.spice` (`dll_delay_cell`,
`dll_replica_bias`, `dll_line`), `spice/dll_vctrl_buf.spice`; benches `benches/cell_sweep.sp`
(R7) and `benches/line_tune.sp` (R10).

## Circuit

- **Cell** (Yoo, "Analog Delay Locked Loop with Wide Locking Range", section II.C): lvt input pair
  W = 4 / L = 0.15 on tail I2 (gate vctrl), lvt cross-coupled pair W = 8 / L = 0.15 on tail I1
  (gate vctrlb), symmetric loads of `pfet_01v8_lvt` (triode on vbp, W = 2 x 2 / L = 0.35, in
  parallel with a diode W = 1 x 2 / L = 0.35). More I1, more latch, longer delay. The delay comes
  from the latch, not from capacitance, so the edges stay sharp at 500 MHz.
- **Tails** (copied 1:1 by the buffer's diodes): I2 `nfet_01v8` W = 4 L = 1, I1 `nfet_01v8`
  W = 2 L = 1.
- **Replica bias**: a half-scale half cell at 50 uA held by an OTA at vref; vref = vdd - 0.42 V
  from a resistor divider over a weak-inversion lvt pfet diode, whose corner trend cancels the
  resistor's (0.421 / 0.413 / 0.403 V at tt / ss / ff). Its 20 uA comes from the control
  buffer's `ib_rep`, the pmos reference that also sources Ibias (L5).
- **Buffer**: `doc/blocks/vctrl_buf.md`. Level-shifting followers and a degenerated nmos pair
  on cascoded tails; I1 = Ia - 10 uA, clamped at 0 and at about 0.54 Ibias; I1 + I2 = Ibias.
  The tables below were taken with the first buffer (tails in triode, L4) and are to be retaken.
- **Span**: measured at each corner by the bench `vbuf` where I1 meets its clamps
  (`benches/span.py`): hand sweeps give +0.40 / -0.33 V at tt, +0.55 / -0.41 V at ss and
  +0.33 / -0.28 V at ff (short / long end).
- **Clamp (R7)**, `cell_sweep`: a cell switches at >= 0.36 V at 500 MHz up to I1 = 0.55 Ibias at
  every corner and latches at 0.65 Ibias (tt, ff). The buffer reaches 0.55-0.57 Ibias at the long
  end (soft clamp), a little past 0.55 at tt and ff, where tap 16 still swings >= 0.373 V.

## Tuning table (`benches/line_tune.sp`, 500 MHz, ideal CML clock, ideal vcp and 20 uA ib)

td = delay per cell, (tap 16 - tap 1) / 15, mean of both edges; slope = dtd/dvd (centred).
Corners: tt 27 C 1.80 V; ss 125 C 1.71 V res/cap high; ff -40 C 1.89 V res/cap low.

| span % | vd (V) | tt td (ps) | tt slope (ps/V) | ss td | ss slope | ff td | ff slope |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | +0.45 | 117.2 | 159 | 131.5 | 156 | 107.0 | 164 |
| 10 | +0.36 | 131.6 | 197 | 145.6 | 180 | 121.8 | 214 |
| 20 | +0.27 | 152.7 | 261 | 163.9 | 222 | 145.6 | 297 |
| 30 | +0.18 | 178.6 | 292 | 185.5 | 244 | 175.2 | 327 |
| 40 | +0.09 | 205.3 | 282 | 207.8 | 237 | 204.5 | 314 |
| 50 | +0.00 | 229.4 | 258 | 228.2 | 210 | 231.7 | 302 |
| 60 | -0.09 | 251.6 | 245 | 245.6 | 183 | 258.9 | 305 |
| 70 | -0.18 | 273.5 | 240 | 261.1 | 165 | 286.6 | 297 |
| 80 | -0.27 | 294.8 | 225 | 275.4 | 152 | 312.3 | 249 |
| 90 | -0.36 | 314.0 | 188 | 288.5 | 135 | 331.4 | 176 |
| 100 | -0.45 | 328.6 | 163 | 299.8 | 126 | 343.9 | 139 |

| figure | tt | ss | ff | target |
|---|---:|---:|---:|---|
| td_c (ps) | 229 | 228 | 232 | >= 190 ff, <= 530 ss |
| td(0 %) / td_c | 0.51 | 0.58 | 0.46 | <= 0.6 |
| td(20 %) / td_c | 0.67 | 0.72 | 0.63 | <= 0.75 |
| td(80 %) / td_c | 1.29 | **1.21** | 1.35 | >= 1.25 |
| td(100 %) / td_c | 1.43 | **1.31** | 1.48 | >= 1.4 |
| dtd/dvd max (ps/V) | 292 | 244 | 327 | <= 470 |
| dtd/dvd min, 20-80 % (ps/V) | 225 | 152 | 249 | >= 95 |
| dtd/dvd min, 0-100 % (ps/V) | 159 | 126 | 139 | >= 95 |
| tap 16 swing (V) | 0.373-0.404 | **0.358**-0.378 | 0.381-0.417 | >= 0.36; 0.4 +-10 % |
| I1 over the span (uA) | 8.8-56.6 | 12.0-54.8 | 6.5-57.4 | 0 .. ~0.5 Ibias |
| I1 + I2 (uA) | 98.9-100.5 | 98.1-100.0 | 100.1-101.4 | 100 |
| line current (mA) | 1.80-1.83 | 1.78-1.81 | 1.83-1.86 | 1.8 at tt |
| buffer current (uA) | 195-284 | 198-281 | 195-287 | (CP + buffer + bias 1.1 mW) |

Other figures (run folder `/work/runs/line`, decks `pole.sp` and `psr.sp`, final circuit):
buffer -3 dB from vd to vctrlb / vctrl with the 17 cells attached, at vd = 0: 106/68 MHz tt,
79/53 ss, 134/85 ff; at the short end (0 %) 31-35 MHz; at the long end 263/133 tt, 149/77 ss,
455/213 ff. Target >= 125 MHz: **not met**. Supply at tt, vd = 0, vdd +-18 mV (ideal ib):
229.15 -> 229.64 ps per cell, 0.014 ps/mV per cell, about 0.15 ps/mV for 2.5 ns of line
(the whole path's budget is 0.3 ps/mV).

R7 (`benches/cell_sweep.sp`, final cell): a cell switches at >= 0.36 V at 500 MHz up to
I1 = 0.55 Ibias at tt, ss (0.363 V) and ff; 0.6 Ibias gives 0.34-0.36 V; 0.65 latches at tt and
ff (ss 0.31 V, latches at 0.7). Delay at I1 = 0 / 0.3 / 0.55 Ibias: 104 / 161 / 311 ps (tt),
113 / 171 / 304 (ss), 97 / 152 / 315 (ff).

## Open

- ss long end of the span: td(80 %) 1.21, td(100 %) 1.31 td_c, tap 16 swing 0.358 V at 100 %
  (0.361 V at 90 %): `doc/notes/line-fine-reach-ss.md`.
- Buffer pole 31-134 MHz against >= 125 MHz: `doc/notes/line-buffer-pole.md`.
- Line current 1.80-1.83 mA at tt, at or just over its 1.8 mA budget.
- Pairs at minimum length (swing at 500 MHz): noise and mismatch not yet checked against
  sigma(td) <= 0.7 ps per cell.
- Bench stimulus is ideal (ib, vcp, CML clock); the receiver's and the pump's own levels are
  not in these figures.
