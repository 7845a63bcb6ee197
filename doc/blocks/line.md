# Delay line (`dll_line`) and its bench

The line is 16 differential delay cells in series, a 17th cell as the dummy load of tap 16,
and a replica bias that holds the cells' swing. Every device carries its junction areas and
perimeters. The line is drawn (see Layout below), and every bench simulates it as Magic
extracts it from that layout. The control buffer that feeds it (`dll_vctrl_buf`,
doc/blocks/vctrl_buf.md) has its own page; its span is measured again here because the line's
rows are read over it.

## Circuit

| part | devices | why |
|---|---|---|
| input pair | `nfet_01v8_lvt` W = 4 / L = 0.15, tail I2 (`nfet_01v8` W = 4 / L = 1, gate vctrl) | gm at the CML levels; minimum length for swing at 500 MHz |
| cross-coupled pair | `nfet_01v8_lvt` W = 6 / L = 0.15, tail I1 (`nfet_01v8` W = 2 / L = 1, gate vctrlb) | more I1, more latch, longer delay; W = 6 still switches at the buffer's largest I1 |
| loads | `pfet_01v8_lvt` triode on vbp (2 x W = 2 / L = 0.35) beside a diode (2 x W = 1 / L = 0.35) | symmetric load, both conduct within the swing |
| replica | half a cell at half scale (50 uA, sink W = 4.8 / L = 1), OTA holding its low level at vref; its 20 uA is the control buffer's `ib_rep`, from the pmos reference that also sources Ibias (L5) | sets vbp for every load |
| swing reference | vdd - vref = dV R1/(R1+R2) + 20 uA (R1 ∥ R2), dV = Vsg(`pfet_01v8`) - Vsg(`pfet_01v8_lvt`) at 20 uA, R1 = 6.5 um, R2 = 4.5 um of `res_xhigh_po_0p69` | flat over temperature; dV and the resistor term move oppositely with process |

More I1 (vctrlb) gives a longer delay; I1 + I2 = Ibias comes from the buffer, so the swing
and the delay at each point depend only on the share of I1. The swing reference holds
vdd - vref at 0.43-0.45 V over every corner and both temperature ends with 20 uA (hand runs,
deck `vref2.tpl`, doc/notes/line-swing-temperature.md); the taps swing a little below it at the
long end, where the latch slows the edges.

## The line bench (`benches/line.py`)

Each deck is `dll_core` with the logic's outputs held as static levels, `ext_clk` from a pulse
source through two kit inverters (`bench_driver` in `benches/deck.py`), and `int_clk` from the
output buffer with its 50 fF port. Four kinds of run make the table:

1. **span**: vd is ramped from -1 to +1 V and back (450 ns each way) with vcp_p, vcp_n held at
   the bias's own vcm ± vd/2 by `benches/span.py`'s elements. I1 is read in the middle cell's
   tail; the mean of both ramps cancels the buffer's lag. The span's ends are where I1 meets
   its clamp limits (`span.ends`).
2. **stairs**: the same elements hold vd at each of the 11 control points (evenly over the
   measured span) in turn from the short end, 40 ns each and 120 ns at 10 and 20 %, where the
   buffer settles slowly, then at vd = 0. There inv and `ext_clk` go high and vd = 0 is held
   once more. The state at the end of each hold is the operating point of a later run. The
   flip must move none of the line's, buffer's or pump's nodes (it moves the receiver, PD,
   window, divider and driver), and vctrl and vctrlb must move less than 0.5 mV over each
   hold's last 10 ns. If vctrlb does not rise from the short end to the long end, the run's
   operating point left the control buffer dead (tt, 125 C), and the run starts again from
   the long end, ramping into the short end (doc/notes/line-bench-stairs-dead-buffer.md).
3. **taps**: the pump is held (pd_en = 0, centre = 0) and every node pinned with `.ic` to the
   stairs run's state at the point, so the pump's capacitors start at vcm ± vd/2 and a plain
   Newton iteration finds the operating point in a few steps
   (doc/notes/line-bench-taps-operating-point.md). One transient per inversion and control
   point reads all 16 taps at 500 MHz, longest step T/50. The two inversions of a point share
   one ngspice run: inv 1's transient is pinned to the same inv 0 state, with inv and the
   source flipped, and the receiver and its neighbours change over in its first 0.2 ns. The second causing `ext_clk` edge
   (rising for inv 0, falling for inv 1) is followed down the line, tap k's edge being its
   first rising edge after tap k - 1's; the delay for tap k runs from that `ext_clk` edge to
   tap k's edge, plus the mux and output buffer's delay read on tap 16. Tap 16's swing is read
   over the period after its edge. The points run from the long end down, each run's length
   bounded by the previous point's delay. vd moved by less than 0.1 mV over any run, so the
   pump's leakage does not matter here.
4. **samplers**: Vctrl centred (centre = 1), inv 0, the fewest taps whose delay at the centre
   keeps `ext_clk`'s period at 2 ns or more, pinned to the stairs run's centre state. A short
   run reads the delay at that period; `ext_clk`'s edges are then placed so that `int_clk`'s
   edge walks across `early`'s zero, `lag`'s threshold and `late`'s switching point, each
   swept ±110 ps around its expected place (0, δ = 140 ps and 1.5 td_c) in steps of 10 ps near
   it and up to 30 ps beyond (doc/notes/line-bench-sampler-sweep-hot.md). The three switching
   points are z, lag and W at the centre, where the coarse search runs.

`benches/coarse.py` then runs the coarse lock of architecture section 3 on the table at every
point of a 1 % grid from 50 MHz to 2.5 GHz, with the sequencer's step back: at the first
(1,0), when the edge lies past lag's threshold, FINE starts one tap back (never below 4 taps). A range that reaches either end of the grid is an
error, not a figure (doc/notes/line-grid-end.md). `benches/plot_tuning.py` draws the table
(`make line` writes `doc/plots/tuning_tt.png`).

| figure | meaning |
|---|---|
| `span_vd_short`, `span_vd_long` | measured span ends, V |
| `vcm_v` | the pump's common mode the table was read at |
| `td_c_ps` | one cell's delay at vd = 0 |
| `td_0_over_td_c` ... `td_100_over_td_c` | fine and fallback reach (architecture section 3) |
| `t16_swing_min_v`, `t16_swing_max_v` | tap 16's single-ended swing over both inversions and all points |
| `mux_c2c_max_ps`, `c2c_max_ps` | tap 16 to `int_clk`, and the output buffer alone |
| `sampler_w_ps`, `sampler_z_ps`, `sampler_lag_ps` | W, early's zero and lag's threshold at the centre |
| `vd_drift_max_mv` | the largest move of vd over a taps run |
| `wide_fmin_mhz`, `wide_fmax_mhz`, `lock_vctrl_min_pct`, `lock_vctrl_max_pct`, `overlap_min_ps`, `fallback_margin_pct` | the line rows |
| `fallback_fmin_mhz`, `fallback_fmax_mhz` | the fallback mode's locking range: the band around 250 MHz where the loop goes for the same multiple of T and locks inside the span |
| `cpu_minutes` | ngspice CPU time of the whole run |

The window's full sampler sweep (W / td_c, the lag and lead thresholds, alive) is the
`window` bench's, and the sign chain the `sign` bench's.

With the step back, `signoff sim signoff/impasta.toml line --corner X --at temp=T` at each
corner and temperature end (branch seq, 2026-12-21, the line extracted, every other block
schematic) met every line row. The lock points over 250-500 MHz are given beside those of
main's `benches/coarse.py`, which has no step back, run on the same measured table.

| figure | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---:|---:|---:|---:|---:|---:|
| z, lag's threshold, W (ps) | -17.7, 147.5, 260.3 | -16.4, 130.8, 283.7 | -10.9, 147.9, 233.9 | -18.5, 126.0, 283.9 | 6.9, 142.2, 251.0 | 6.3, 111.8, 254.1 |
| lock points over 250-500 MHz (%) | 29.7-55.9 | 38.6-61.0 | 26.0-53.5 | 36.8-61.8 | 35.1-55.0 | 42.6-62.7 |
| the same without the step back (%) | 29.7-55.7 | 30.4-55.0 | 26.0-52.7 | 27.9-55.2 | 31.4-52.2 | 29.0-54.5 |
| wide range (MHz) | 165.7-2095 | 144.1-1841 | 164.1-2385 | 138.5-1717 | 170.7-2224 | 151.5-2361 |
| least overlap (ps) | 224 | 249 | 199 | 228 | 257 | 261 |
| 400 MHz: taps, inv, lock point (%) | 6, 1, 43.3 | 5, 1, 42.7 | 5, 1, 52.6 | 11, 0, 47.5 | 6, 1, 48.7 | 5, 1, 53.2 |
| CPU minutes of the run | 6.3 | 5.4 | 5.5 | 5.1 | 8.4 | 5.5 |

Hot, the step back lifts the lowest lock point by 8-14 % of the span. Cold it moves it little:
the cell is faster there (td_c 162-166 ps against 186-198 ps hot) while lag's threshold rises
to 142-148 ps (112-131 ps hot), so most first (1,0) readings lie under the threshold and keep
their count, and the lowest lock point comes from an edge just under it. At 400 MHz no corner steps back in the line bench.
The sampler run now sweeps lag's threshold between the zero and W, and each sampler is read
on its own sweep (`doc/notes/line-bench-sampler-sweeps-apart.md`).

## Results

All figures are schematic (estimated wire capacitors, junction areas on every device). The
previews ran this branch's line with the bias branch's resistorless `dll_bias` in place of the
first-loop one, before the merge (2026-12-20); the ff, 125 C preview's last two steps (delay
and samplers) were rerun from its own taps files after the sampler fix, with the bench's
functions (`build/hand/finishA`).

| figure | ff, 125 C (preview A) | ss, -40 C (preview B, 20 of 22 taps runs) |
|---|---:|---:|
| span ends, vd (V) | +0.859 / -0.331 | +0.361 / -0.381 |
| I1 at the short / long end (uA) | 0.9 / 61.4 | 1.1 / 50.9 |
| centre p_c (%) | 72.2 | 48.7 |
| td per cell, 0 ... 100 % (ps) | 130 135 148 171 202 238 272 303 332 359 507 | 109 119 129 145 167 190 213 232 249 266 283 |
| td_c (ps) | 309 | 187 |
| td(0 / 20 / 80 / 100 %) / td_c | 0.42 / 0.48 / **1.07** / 1.64 | 0.58 / 0.69 / 1.33 / 1.51 |
| D(16), 0 ... 100 % (ns) | 2.41 ... 8.31 | 2.16 ... 4.97 |
| tap 16 swing (V) | 0.377-0.446 | **0.353**-0.390 |
| W / z at the centre (ps) | 261.6 / -12.9 (W / td_c = **0.85**) | not run |
| wide range (MHz) | **356.5-389.9** | |
| locked Vctrl over 250-500 MHz (%) | 55.8-73.0, 9 grid points FAIL (too fast) | |
| least overlap (ps) | 605 | |
| fallback at 250 MHz (%) | 47.6 | |
| samplers' delay and sweep, CPU (min) | 4.0 | |

At ff, 125 C the window is narrower than one cell (W = 0.85 td_c against 1.25-1.5), so a tap
step can jump over [0, W) and the search ends in FAIL (too fast) at nine of the grid's points
in 250-500 MHz. The cell delay at the centre is long because the centre lies at 72 % of the
span (doc/notes/line-centre-near-long-end.md); the window in these previews was the first
loop's, whose replica does not follow the line's cell.

On the merged circuits with the bench as described above (branch line, 2026-12-21,
`signoff sim signoff/impasta.toml line --corner C --at temp=T`, one run for each pair,
schematic), every line row is met where the bench ran:

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---:|---:|---:|---:|---:|---:|
| span ends, vd (V) | +0.410 / -0.277 | +0.513 / -0.362 | +0.485 / -0.366 | +0.529 / -0.366 | +0.374 / -0.261 | +0.510 / -0.359 |
| td_c (ps) | 192.6 | 217.8 | 186.7 | 222.5 | 195.2 | 210.8 |
| td(0 / 20 / 80 / 100 %) / td_c | 0.58 / 0.66 / 1.35 / 1.73 | 0.61 / 0.67 / 1.32 / 1.54 | 0.59 / 0.67 / 1.36 / 1.62 | 0.61 / 0.68 / 1.30 / 1.51 | 0.57 / 0.64 / 1.40 / 1.79 | 0.61 / 0.66 / 1.35 / 1.56 |
| tap 16 swing (V) | 0.391-0.464 | 0.384-0.435 | 0.374-0.425 | 0.368-0.418 | 0.419-0.485 | 0.392-0.439 |
| output buffer / mux and buffer (ps) | 155 / 288 | 175 / 331 | 237 / 387 | 220 / 397 | 134 / 250 | 162 / 296 |
| W / z at the centre (ps) | 282.5 / -1.0 | 277.9 / 1.3 | 254.3 / 14.2 | 321.4 / -12.8 | 269.4 / -25.2 | 270.5 / -9.4 |
| W / td_c | 1.47 | 1.28 | 1.36 | 1.44 | 1.38 | 1.28 |
| wide range (MHz) | 145.6-1896.9 | 130.5-2033.7 | 147.0-2202.2 | 125.4-1585.8 | 145.6-1915.9 | 134.4-2137.5 |
| locked Vctrl over 250-500 MHz (%) | 43.7-59.6 | 41.0-58.2 | 40.6-55.9 | 42.1-60.1 | 46.2-60.2 | 43.0-59.1 |
| least overlap (ps) | 433.3 | 435.3 | 411.0 | 404.4 | 488.5 | 455.9 |
| fallback at 250 MHz: lock point / margin (%) | 71.3 / 28.7 | 61.6 / 38.4 | 69.3 / 30.7 | 59.1 / 40.9 | 70.0 / 30.0 | 64.4 / 35.6 |
| CPU minutes | 15.96 | 12.86 | 13.59 | 12.73 | 20.61 | 12.25 |
| of which span / stairs / 11 taps runs / delay / samplers (s) | 71 / 52 / 623 / 25 / 185 | 48 / 67 / 510 / 22 / 124 | 75 / 74 / 503 / 22 / 142 | 50 / 34 / 533 / 21 / 127 | 69 / 64 / 801 / 31 / 271 | 44 / 39 / 470 / 23 / 156 |

| pair | td per cell, 0 ... 100 % of the span (ps) |
|---|---|
| tt, -40 C | 112 119 127 137 151 169 193 224 261 302 334 |
| tt, 125 C | 133 138 146 158 174 195 221 253 288 319 336 |
| ss, -40 C | 110 119 125 135 150 169 194 224 254 282 303 |
| ss, 125 C | 136 142 152 163 179 199 225 255 288 319 337 |
| ff, -40 C | 112 118 126 137 152 172 198 231 272 316 350 |
| ff, 125 C | 129 132 139 150 166 187 214 247 284 314 329 |

CI run 628669c stopped at tt, -40 C on a taps run that lost its preset and, at the long end of
both cold corners, read some delays a period late (doc/notes/line-bench-taps-operating-point.md);
at ss, 125 C its sampler sweep stopped short of W (doc/notes/line-bench-sampler-sweep-hot.md).
Read again, tt, -40 C has td = 334 ps at 100 % (461 ps in CI run 628669c) and W / td_c = 1.47
(1.69). Tap 16's swing is read over the period after its read edge, so the rest state before
it no longer counts: 0.391-0.464 V at tt, -40 C.

The first loop's line gave tap 16 0.340-0.379 V over the span (design review L1, ss). The
swing reference and the replica trim (doc/notes/line-swing-temperature.md) raise it to
0.377-0.446 V at ff, 125 C and 0.353-0.390 V at ss, -40 C, where the long end still misses
0.36 V by 7 mV.

## Layout

The line is drawn in Magic by `layout/dll_line.tcl` from the kit's device generators, one
device a generated cell, with no router. The script draws one delay cell, steps it 17 times (16
line cells and the dummy), places the replica bias at the right end, and wires the taps, rails
and control lines in the top cell, where every port is labelled on metal. `make layout` writes
`build/layout/dll_line.gds`, which CI must build before `signoff run signoff/line.toml`;
`make layout-plot` draws `doc/plots/line_layout.png` from it.
Device lengths are the schematic's. Every device is a single finger, so the drawn junction
areas equal the schematic's 0.29 W; the m = 2 loads and the 16 um devices of the swing
reference are drawn as separate devices, which LVS merges.

![line layout](../plots/line_layout.png)

Each block has one plan, bottom to top: the vss rail over a substrate tap, channel A, the nmos
row, channels B and D, the pmos row, channel C and the vdd rail over an n-tap. Device contacts
are vertical metal 1, channel tracks horizontal metal 3, and each drop from a device to its
track metal 2. A net found in two channels has one metal 2 column.

| part | size (um) | plan |
|---|---|---|
| delay cell | 10.4 x 20.5 | tails at the row's ends, the cross-coupled pair either side of the input pair; gates down to A, nmos drains up to B, the loads' drains down to D, vbp up to C; out_p's loads on the left half, out_n's on the right |
| replica bias | 49.7 x 29.1 | rows facing apart (gates into B, drains out to A and C); the follower XPF in a well of its own tied to y, 1.3 um from the main well; R1 and R2 upright at the right end |
| line | 227.5 x 29.1 | 17 cells at a 10.4 um pitch, the replica at 176.8 um |

Each cell's out_p and out_n leave at its right edge on channel A and step on a metal 2 jog at
the boundary to the next cell's in_p and in_n tracks; the jogs are drawn in the top cell and
carry the tap labels. The output tracks are kept apart by s1, s2 and the control lines, so
t_p and t_n couple by 0.7 fF. vbp runs along channel C of every cell into the replica's
column; the replica's vdd rail is taller and steps down to the cells' with a metal 1 strap.
Substrate taps run under the vss rail and n-taps under the vdd rail along the whole line, so
no device is more than 12 um from a tap. The generators' guard rings are not used: a ring
around each device would double the cell's width and the outputs' wire length.

Moving to the drawn line changed the schematic in one way. Its estimated wire capacitors were
ideal elements, which LVS refuses, so those on the taps, vctrl and vctrlb moved to
`spice/dll_core.spice` on the same nets with the same values, and every loop bench simulates
the same circuit on those nets. The estimates on the line's inner nets cannot move there: 40 fF
on vbp and 10 fF on each of the dummy's outputs (d_p, d_n) are dropped. vbp is a bias line
held by the replica's OTA, loaded by 68 load gates; the dummy's outputs drive nothing. The taps
bench's deck at tt, 125 C, run by hand on the schematic with 10 fF on each tap, with and without
the three (ngspice, branch layout4, 2026-12-21, about 1 CPU minute each), moved the cell delay
by 0.4 ps and tap 16's swing by 0.9 mV at most over the span.

Sign-off of the block (`signoff run signoff/line.toml -j 2`, branch layout4, 2026-12-21):

| check or figure | result |
|---|---|
| DRC (the kit's KLayout deck and Magic's full rules) | 0 errors |
| LVS (netgen) | match |
| `dll_line.area_um2` | 6625.9 um2 |
| `dll_line.wiring_fF` (all nets) | 806.9 fF |
| wiring on one tap (t8_p), on s1 and s2 of one cell | 12.7 fF, 6.7 fF, 4.5 fF |
| wiring on vbp, vctrl, vctrlb | 82 fF, 61 fF, 55 fF |
| layout fault (replica sink drawn at 5 um) | caught by LVS |
| CPU time of the whole run | 7.4 minutes (5.2 wall), of which 6.9 in the six taps runs; 11.0 (9.6 wall) in an earlier run on the loaded machine |

### The taps bench (`benches/taps.py`)

The bench holds the extracted line alone. A CML source (vdd and vdd - 0.4 V, 100 ps edges)
drives it through the receiver's load resistance (high-resistance poly, w = 1, l = 5 um). Each
tap drives one input pair of the mux's first level (the mux's own `dll_mux16_m2`, sel0 = 1), as
in the core. The core's 10 fF tap estimates are left out, since they stand for the wiring that
the extracted line now carries. The control buffer (`dll_vctrl_buf`) drives vctrl and vctrlb as
in the core, with 20 uA into its ib and the pump's outputs held at 0.8 V +- vd/2. The pump's
common mode is fixed because I1 moves by less than 0.1 of its vd response with it. A slow vd
ramp gives the span's ends (`benches/span.py`), and one ngspice run holds a transient at
500 MHz at each of eleven points from the short end to the long end, then one at vd = 0.

The source's second rising edge is followed down the line as in the line bench. The bench
reads the cell delay as tap 1 to tap 16 over 15, and tap 16's swing over the period after its
edge, the least of t16_p and t16_n. A point where the edge comes half a period or more after the
tap before it has lost its pulse; the bench notes every point and then fails without a least
swing. `td_c_ps` is read at vd = 0.

Results, extracted (`signoff run signoff/line.toml -j 2`, branch layout4, 2026-12-21, the same run):

| pair | span ends, vd (V) | td_c (ps) | cell delay, short / long end (ps) | tap 16 swing, least (V) | below 0.36 V from | CPU (min) |
|---|---:|---:|---:|---:|---:|---:|
| tt, -40 C | +0.391 / -0.267 | 198.0 | 121.3 / lost | lost at 100 % (0.295 at 90 %) | 90 % | 1.24 |
| tt, 125 C | +0.509 / -0.352 | 219.8 | 140.5 / 337.1 | 0.362 | | 1.10 |
| ss, -40 C | +0.483 / -0.387 | 191.8 | 119.9 / 311.5 | 0.299 | 80 % | 1.12 |
| ss, 125 C | +0.532 / -0.359 | 224.3 | 143.2 / 338.2 | 0.343 | 100 % | 1.05 |
| ff, -40 C | +0.359 / -0.252 | 198.8 | 120.7 / lost | lost at 100 % (0.319 at 90 %) | 90 % | 1.26 |
| ff, 125 C | +0.505 / -0.349 | 213.0 | 136.1 / 329.4 | 0.374 | | 1.17 |

The largest swing is 0.406-0.465 V, near 20-40 % of the span. Span positions are in vd from the
short end, as in the line bench; I1 at the long end is 0.513-0.531 Ibias.

The same bench on the schematic line (`signoff sim signoff/line.toml taps --corner C
--schematic`, branch layout4, 2026-12-21), which now has no wire capacitance at all, reads a
least swing of 0.408-0.458 V and td_c of 143.6-171.0 ps at the six pairs. With the core's 10 fF
added on each tap (an earlier form of the bench, tt only) it read td_c 198.4 ps and 0.341 V at
tt, -40 C, and 219.1 ps and 0.378 V at tt, 125 C. The extracted line's td_c is within
1 % of that estimate, but its long end swings less (doc/notes/layout-extracted-long-end.md).

## The extracted line in the loop

`dll_line` has its layout key in `signoff/impasta.toml` and in the sweeps, so every bench
simulates the line extracted (C only) from `build/layout/dll_line.gds`, and the line's wire
estimates have left `spice/dll_core.spice`. Benches that read a tail current find the device
by its nets in the flat extraction (`benches/deck.py`, `line_tail`), and the noise estimate
names each extracted device by its cell and part the same way.

The extracted line is 1.31-1.35 times slower than its bare schematic at every corner and
temperature end (taps bench, `signoff sim signoff/line.toml taps --corner C` with and without
`--schematic`, branch ext5, 2026-12-21, about 1 CPU minute a pair):

| pair | td_c, bare schematic (ps) | td_c, extracted (ps) | extracted / schematic |
|---|---:|---:|---:|
| tt, -40 C | 127.0 | 170.9 | 1.35 |
| tt, 125 C | 147.2 | 193.6 | 1.31 |
| ss, -40 C | 124.9 | 167.4 | 1.34 |
| ss, 125 C | 150.3 | 197.9 | 1.32 |
| ff, -40 C | 126.5 | 170.5 | 1.35 |
| ff, 125 C | 143.2 | 187.8 | 1.31 |

The loop was designed on the schematic with 10 fF on each tap and 40 fF on each control line,
and that estimate was close. In the core the line bench reads td_c within 1.4 % of the
estimate's at every pair (CI run 884a2bf, extracted, against CI run a31f1d7, schematic with the
estimates):

| pair | td_c, estimate (ps) | td_c, extracted (ps) | extracted / estimate |
|---|---:|---:|---:|
| tt, -40 C | 164.7 | 165.7 | 1.006 |
| tt, 125 C | 190.2 | 192.3 | 1.011 |
| ss, -40 C | 160.6 | 162.2 | 1.010 |
| ss, 125 C | 194.8 | 197.6 | 1.014 |
| ff, -40 C | 165.6 | 165.5 | 0.999 |
| ff, 125 C | 184.5 | 186.3 | 1.010 |

The pump current, the loop capacitors, the window's W and delta and the search were therefore
kept, and every line row is met at the six pairs on the extracted line (CI run 884a2bf).
`doc/plots/tuning_extracted_tt.png` draws the tuning curves at tt, 125 C, extracted against
the bare schematic (the same bench with `--schematic`; plotted by `benches/plot_tuning.py
--against`). The bare schematic's run at tt, -40 C stopped on its table check: tap 1's delay
falls by 0.5 ps between 20 and 30 % of the span with the inversion set, which the extracted
line does not do.

## Open

- The window and the line must be read together on the merged circuits at every corner and
  temperature end: W / td_c was 0.85 at ff, 125 C with the first loop's window.
- The centre (vd = 0) lies at 72 % of the span at ff, 125 C and 49 % at ss, -40 C
  (doc/notes/line-centre-near-long-end.md); fine reach at 80 % is 1.07 td_c there.
- Tap 16 swings 0.353 V at the long end at ss, -40 C (R7 asks 0.36 V; preview before the merge).
- Tap 16 swings up to 0.446 V at ff, 125 C, 11 % over 0.4 V (preview before the merge).
- The output buffer takes 233-241 ps at ss, -40 C (doc/notes/path-c2c-cold.md).
- The line bench takes 12.2 to 20.6 CPU minutes a run (table above), over the
  12-minute aim and under the 30-minute limit: the 22 taps transients are about two thirds of
  it and the sampler run a sixth (doc/notes/line-bench-cost.md).
- Tap 16 swings up to 0.485 V at ff, -40 C (read over the period after its read edge),
  21 % over 0.4 V against the replica's 10 % budget.
- At tt, 125 C the whole core has a second DC solution at the span's short end in which the
  control buffer does not follow vd (doc/notes/line-bench-stairs-dead-buffer.md): a start-up
  hazard for the buffer's page.
- Pairs at minimum length: noise and mismatch not yet checked against sigma(td) <= 0.7 ps per
  cell.
- The extracted line misses line_swing (0.36 V) over the last 10-20 % of the span at four of
  the six pairs and loses its pulse at the long end at tt, -40 C and ff, -40 C
  (doc/notes/layout-extracted-long-end.md). Four layouts were tried; a clamp of I1 near
  0.45 Ibias in the control buffer would keep 0.36 V at every pair.
