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
| cross-coupled pair | `nfet_01v8_lvt` W = 5 / L = 0.15, tail I1 (`nfet_01v8` W = 2 / L = 1, gate vctrlb) | more I1, more latch, longer delay; W = 5 (6 before the taps' route was drawn) keeps td_c where it was with the drawn line's load and switches at the buffer's largest I1 |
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
line cells and the load dummy on tap 16), places a second dummy 1.2 um before cell 1 and the
replica bias at the right end, and wires the taps, rails, ring and control lines in the top
cell, where every port is labelled on metal. `make layout` writes `build/layout/dll_line.gds`,
which CI must build before `signoff run signoff/line.toml`; `make layout-plot` draws
`doc/plots/line_layout.png` from it. Device lengths are the schematic's. Every device is a
single finger, so the drawn junction areas equal the schematic's 0.29 W; the m = 2 loads and
the 16 um devices of the swing reference are drawn as separate devices, which LVS merges.

![line layout](../plots/line_layout.png)

### Floorplan

The line is a row 241.6 um long and 34.2 um high. The mux's first level is meant to sit in a
row directly below it, one 2:1 cell under each pair of line cells, and levels 2 to 4 in a second
row below that, so every tap leaves the line at its bottom edge and has about 5.5 um left to its
mux input. Until the mux is drawn, that rest is an estimate in `spice/dll_core.spice` (0.5 fF on
every tap: 5.5 um of metal 2 at 0.079 fF/um from a Magic extraction of a 0.14 um test wire,
rounded up for the entry into the mux cell), and the routes between the mux's levels are wire
estimates inside `dll_mux16`. The receiver feeds the inputs and the control buffer the control
lines at the left end, whose pins sit in the gap between the end dummy and cell 1.

| part | size (um) | plan |
|---|---|---|
| delay cell | 10.4 x 18.5 | tails at the row's ends with their vss side inward, the cross-coupled pair either side of the input pair; gates down to A, nmos drains up to B, the loads' drains down to D, vbp up to C; out_p's loads on the left half, out_n's on the right |
| replica bias | 49.7 x 29.1 | rows facing apart (gates into B, drains out to A and C); the follower XPF in a well of its own tied to y, 1.3 um from the main well; R1 and R2 upright at the right end |
| line | 241.6 x 34.2 | end dummy at -11.6 um, 17 cells at a 10.4 um pitch from 0, the replica at 176.8 um; the ring from -14.0 to 227.6 um; tap pins at the bottom edge (y = -3.0 um) |

Each block has one plan, bottom to top: the vss rail over a substrate tap, channel A, the nmos
row, channels B and D, the pmos row, channel C and the vdd rail over an n-tap. Device contacts
are vertical metal 1, channel tracks horizontal metal 3, and each drop from a device to its
track metal 2. A net found in two channels has one metal 2 column.

### Taps

Channel A holds, bottom to top, in_p, out_p, vctrl, vctrlb, out_n and in_n. Each cell's
out_p and out_n leave at its right edge and step on a metal 2 jog at the boundary to the next
cell's in_p and in_n tracks. From there t_p runs straight down on metal 2 to the bottom edge,
and t_n leaves its output track on a stub to a drop 0.5 um to the right. Inside the cell t_p
has about 8.5 um more drop and column than t_n, so t_n's drop folds once under the vss strap (9
um out and back) and both sides carry the same wiring. In channel B out_p and out_n share one
track (their pieces do not overlap), and the tail tracks s2 and s1 above it run the cell's whole
width, so each output sees the same tail nodes (doc/notes/layout-tap-balance.md).

### Rails, ring and dummies

The rails carry 1.8 mA. Each is strapped on metal 4, 3 um wide from one end of the block to the
other, with a via stack (via 1 to via 3, one cut each) down to the rail at two places in every
cell and every 5 um along the replica. The straps' ends at both sides of the block are its feed
points; the supply pins are labelled at the left ends. The vss strap also covers the ring's
bottom side. The cells' vdd strap climbs beside the ring's step to the replica's taller vdd
rail and runs along it, so the replica is fed from the same straps as the cells, and its bias
nodes stay clear of metal 4. At 0.047 ohm a square, a strap has 3.8 ohm end to end. On an RC
extraction fed from the left end only, the rails drop 2.1 mV (vdd) and 2.0 mV (vss) from cell 1
to cell 16 at 1.8 mA (doc/notes/layout-rails-rc.md).

A substrate ring (p+ tap under local interconnect and metal 1, 0.6 um wide) runs around the
block at 0.7 um or more from every well, stepping up over the replica; it is tied to the vss
rail at both ends and to the strap. The end dummy before cell 1 is the line's own cell with its
inputs and tails on vss and its loads' gates on vdd, so it draws no current; it gives cell 1
the same neighbour as every other cell, as the load dummy does for cell 16. The schematic
(`spice/dll_line.spice`) carries it, and LVS matches the two.

Moving to the drawn line changed the schematic in one way. Its estimated wire capacitors were
ideal elements, which LVS refuses, so those on vctrl and vctrlb moved to `spice/dll_core.spice`
on the same nets with the same values. The estimates on the line's inner nets cannot move there:
40 fF on vbp and 10 fF on each of the load dummy's outputs (d_p, d_n) are dropped. vbp is a bias
line held by the replica's OTA, loaded by 68 load gates; the dummy's outputs drive nothing. The
taps bench's deck at tt, 125 C, run by hand on the schematic with 10 fF on each tap, with and
without the three (ngspice, branch layout4, 2026-12-21, about 1 CPU minute each), moved the
cell delay by 0.4 ps and tap 16's swing by 0.9 mV at most over the span.

### Sign-off of the block

`signoff run signoff/line.toml -j 2` (branch line, 2026-12-21, extracted, C only) ended SIGNOFF
PASS:

| check or figure | result |
|---|---|
| DRC (the kit's KLayout deck and Magic's full rules) | 0 errors |
| LVS (netgen) | match |
| `dll_line.area_um2` | 8264.4 um2 (6625.9 before the ring, straps, end dummy and tap routes) |
| `dll_line.wiring_fF` (all nets) | 921.0 fF |
| wiring on every tap, t_p / t_n, to the bottom edge | 13.40 / 13.27 fF (t1 to t16 within 0.01 fF); 1.25 fF of it between t_p and t_n |
| wiring on s1 and s2 of one cell | 7.1 fF, 5.2 fF |
| wiring on vbp, vctrl, vctrlb | 90 fF, 63 fF, 56 fF |
| layout fault (replica sink drawn at 5 um) | caught by LVS |
| time | DRC 13 s, LVS 4 s, the six taps runs 2.7 CPU minutes (114 s of wall time) |

### The taps bench (`benches/taps.py`)

The bench holds the extracted line alone. A CML source (vdd and vdd - 0.4 V, 100 ps edges)
drives it through the receiver's load resistance (high-resistance poly, w = 1, l = 5 um). Each
tap drives one input pair of the mux's first level (the mux's own `dll_mux16_m2`, sel0 = 1) and
carries the core's route estimate, which the bench reads from `spice/dll_core.spice`, so the
line sees the load it has in the core; a tap without an estimate there is an error. The control
buffer (`dll_vctrl_buf`) drives vctrl and vctrlb as in the core, with 20 uA into its ib and the
pump's outputs held at 0.8 V +- vd/2. The pump's common mode is fixed because I1 moves by less
than 0.1 of its vd response with it. A slow vd ramp gives the span's ends (`benches/span.py`),
and one ngspice run holds a transient at 500 MHz at each of eleven points from the short end to
the long end, then one at vd = 0.

The source's second rising edge is followed down the line as in the line bench. The bench
reads the cell delay as tap 1 to tap 16 over 15, and tap 16's swing over the period after its
edge, the least of t16_p and t16_n. A point where the edge comes half a period or more after the
tap before it has lost its pulse; the bench notes every point and then fails without a least
swing. `td_c_ps` is read at vd = 0.

Results, extracted, from the same run:

| pair | span ends, vd (V) | td_c (ps) | cell delay, short / long end (ps) | tap 16 swing, least / largest (V) | I1 at the long end (Ibias) | CPU (min) |
|---|---:|---:|---:|---:|---:|---:|
| tt, -40 C | +0.303 / -0.264 | 169.7 | 121.3 / 249.5 | 0.404 / 0.440 | 0.455 | 0.52 |
| tt, 125 C | +0.429 / -0.365 | 193.4 | 140.9 / 271.6 | 0.402 / 0.430 | 0.450 | 0.40 |
| ss, -40 C | +0.349 / -0.344 | 166.6 | 120.1 / 235.4 | 0.380 / 0.405 | 0.444 | 0.53 |
| ss, 125 C | +0.431 / -0.367 | 197.7 | 143.6 / 273.8 | 0.389 / 0.417 | 0.447 | 0.40 |
| ff, -40 C | +0.281 / -0.251 | 169.2 | 120.7 / 254.0 | 0.430 / 0.463 | 0.457 | 0.46 |
| ff, 125 C | +0.448 / -0.362 | 187.4 | 136.3 / 265.6 | 0.407 / 0.434 | 0.454 | 0.42 |

The first drawing read td_c 170.9, 193.6, 167.4, 197.9, 170.5 and 187.8 ps at the same pairs
(`signoff sim signoff/line.toml taps --corner C`, branch ext5, 2026-12-21), so td_c moved by
-0.7 to -0.1 %. The least swing was 0.368 V at ss, -40 C there. At the long end of that pair the
swing along the line is 0.407 V at tap 1, 0.384 V at tap 2 and 0.375-0.380 V from tap 3 to tap
16. The same bench on an RC extraction of this drawing, run once at ss, -40 C, reads td_c
177.6 ps and a least swing of 0.367 V, flat along the line from tap 3 (scratch configuration
with `parasitics = "rc"`, branch line, 2026-12-21, 14.0 CPU minutes;
doc/notes/layout-rails-rc.md).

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

With this drawing in the core, the line bench reads every line row met at tt and ss (`signoff
sim signoff/impasta.toml line --corner C`, branch line, 2026-12-21, the line extracted, the other
blocks schematic). CI run 884a2bf read the first drawing; its columns give the worse of the two
temperature ends.

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | CI run 884a2bf, tt / ss |
|---|---:|---:|---:|---:|---:|
| td_c (ps) | 164.6 | 192.1 | 161.4 | 197.5 | 165.7, 192.3 / 162.2, 197.6 |
| span ends, vd (V) | +0.318 / -0.274 | +0.433 / -0.374 | +0.356 / -0.334 | +0.431 / -0.373 | |
| td(0 / 20 / 80 / 100 %) / td_c | 0.71 / 0.79 / 1.28 / 1.47 | 0.73 / 0.78 / 1.28 / 1.40 | 0.72 / 0.80 / 1.28 / 1.42 | 0.73 / 0.79 / 1.26 / 1.38 | |
| tap 16 swing (V) | 0.429-0.462 | 0.408-0.434 | 0.400-0.423 | 0.391-0.418 | |
| W / z at the centre (ps) | 259.4 / 6.7 | 279.0 / -17.3 | 234.8 / -11.5 | 281.0 / -18.6 | |
| wide range (MHz) | 169.0-2158.8 | 144.2-1841.1 | 165.7-2384.7 | 138.5-1717.2 | 165.7-1841 / 164.1-1717 |
| locked Vctrl over 250-500 MHz (%) | 25.5-52.8 | 30.6-55.1 | 26.9-52.4 | 28.1-55.4 | 29.7-55.7 / 26.0-55.2 |
| least overlap (ps) | 214.1 | 242.9 | 192.8 | 222.1 | 224 / 199 |
| fallback at 250 MHz: margin (%) | 10.6 | 28.9 | 7.5 | 32.8 | 13.2 / 10.9 |
| 400 MHz pick: taps, inversion | 6, inverted | 5, inverted | 5, inverted | 11, not inverted | |
| CPU minutes | 4.55 | 3.92 | 5.28 | 4.53 | |

td_c moved by -0.7 to -0.0 %, so the pump and the model keep their tuning. The span's ends are
the control buffer's and did not move. The fallback margin at ss, -40 C fell from 10.9 to 7.5 %.

At ff, -40 C the same bench met every line row (td_c 164.2 ps, wide range 170.7-2202.2 MHz,
locked Vctrl 34.1-54.3 %, least overlap 242.8 ps, fallback margin 12.0 %, tap 16 swing
0.454-0.483 V, 7.6 CPU minutes). At ff, 125 C it stopped on its stairs check, so the line rows
have no value there on this branch: the whole core's operating point put the bias's vcm (a
4/9 divider of vdd, 840 mV) at 891 mV, and vcm then wandered between 743 and 806 mV through
the run, so the flip of inv and ext_clk at the end found vcp_p and vcp_n 10.8 mV apart from
where they were. An export of the branch's base (75f6a7e) read 840.0 mV throughout at the
same point and went on.
The cause is the deck's operating point, in which the pump's outputs drive 129 uA against the
bench's held sources (doc/notes/line-bench-ff-hot-pump-state.md). The taps bench, with the line
alone, met line_swing at ff, 125 C (0.407 V).

The window's extClkD path runs through the line's own cell, so the window moved with the
cross-coupled pair's width (`signoff sim signoff/impasta.toml window --corner C`, branch line,
2026-12-21, schematic window in the extracted core; the first drawing's column is the same
bench on an export of the branch's base, 75f6a7e):

| figure | tt | ss | ff | ss, first drawing | CI run 884a2bf, tt / ss / ff |
|---|---:|---:|---:|---:|---:|
| W (ps) | 257.4 | 282.0 | 237.0 | 288.2 | 268 / 288 / 250 |
| W / td_c | 1.395 | 1.382 | 1.386 | 1.429 | 1.449 / 1.429 / 1.450 |
| early against the PD's zero (ps) | 11.1 | 7.8 | 17.0 | 6.8 | 9.7 / 6.8 / 16.0 |
| lag / lead threshold (ps) | 127.8 / 138.2 | 134.6 / 159.5 | 131.7 / 134.7 | 132.3 / 147.4 | 128 / 139, 132 / 147, 133 / 134 |
| CPU minutes | 4.02 | 3.56 | 5.76 | 3.00 | |

Every window row is met. W / td_c fell by 3-4 % because the window's cell lost the same
capacitance as the line's while its added load stayed; with the window's copy of the cell at
W = 6 (a scratch export of the branch) the bench read 1.431 at ss. Lead's threshold at ss is
0.5 ps under its 160 ps limit, 12 ps later than on the first drawing, and that is the bench's
operating point rather than the line: D(k) in the pre-run moved by 3-4 ps (648-3695 against
645-3691 ps), which took the sweep from 10 to 11 taps and its periods from about 2.59 to
2.83 ns at lead's band. The scratch export read 159.5 ps with the window's cell at W = 6 and
160.3 ps without the taps' route estimate, both at 11 taps.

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
- The taps' route from the line's bottom edge to the mux is an estimate (0.5 fF a tap) until
  the mux is drawn in the row below the line as its wire estimates assume; the drawn mux must
  keep each route within about 5.5 um of metal 2, or the estimate and line_swing must be read
  again.
- The line meets line_swing at all six pairs with that load (least 0.380 V at ss, -40 C); the
  first drawing's misses at the long end (doc/notes/layout-extracted-long-end.md) ended with the
  control buffer's clamp near 0.45 Ibias.
