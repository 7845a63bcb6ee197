# Impasta datasheet

Every figure says where it comes from: **schematic** (transistor schematics in `spice/` with
estimated wire capacitors; nothing is drawn or extracted yet), **extracted** (none yet) or
**model** (the phase-domain model, not built yet), and the run that made it. "CI run e278a33"
is `.ci/run` on a clean clone of commit e278a33 (2026-12-20, 8 cores), whose `signoff run`
wrote every bench's output under `build/signoff/impasta/spec/`. Corners: tt 27 °C 1.80 V;
ss 125 °C 1.71 V, res/cap high; ff -40 °C 1.89 V, res/cap low.

## Locking range and lock time, both modes

| | wide mode | fallback mode (16 taps, no inversion) |
|---|---|---|
| locking range, tt / ss / ff | 150-798 MHz at each corner, the whole 150-800 MHz grid of the `line` bench, lock points inside 20-80 % of the span (schematic, CI run e278a33) | 250 MHz locks 41 / 44 / 35 % inside the span (nearest-edge target; schematic, CI run e278a33); the range around it is not computed yet |
| locked Vctrl over 250-500 MHz, tt / ss / ff | 33.8-50.4 / 32.6-50.0 / 33.5-50.2 % of the span (schematic, CI run e278a33) | — |
| lock time from reset at 400 MHz, tt / ss / ff | 740 / 772 / 676 reference cycles from the reset's release to `locked` (schematic, loop400, CI run e278a33) | not run: the fallback lock run is pending |
| lock time, worst reset phase, 250 and 500 MHz | not built (model) | not built (model) |

The wide range is the `line` bench's reading of architecture section 3 on measured tap delays
(benches/coarse.py); the lock run at 400 MHz is the closed transistor loop with its logic.

## Lock at 400 MHz (loop400: transistors and logic, from reset, start above π)

| | tt | ss | ff |
|---|---|---|---|
| locked (logic's flag high over the last 64 cycles, edge error within ±80 ps) | 1 | 1 | 1 |
| start phase error (delay still needed, before the first decision) | 344° (start inversion written) | 180.5° (no inversion needed: 182° at 4 taps) | 335° (start inversion written) |
| sequence | inverted back, 4 → 9 taps, FINE | INVERT kept inv 0 (the start error lies within 1° of π, where either choice serves), 4 → 10 taps, FINE | inverted back, 4 → 8 taps, FINE |
| reference cycles from reset release to `locked` | 740 | 772 | 676 |
| edge error over the last 64 cycles, mean (int late > 0) | -21.9 ps | -24.8 ps | -17.0 ps |
| its peak-to-peak (T/50 steps, loose charge tolerance: not a jitter figure) | 9.1 ps | 11.2 ps | 10.9 ps |
| CPU minutes | 44.9 | 40.9 | 75.4 |

All schematic, loop400 in CI run e278a33; `doc/plots/lock_tt.png` shows the tt run.

## Delay line (line bench, 500 MHz, schematic, CI run e278a33)

| | tt | ss | ff |
|---|---|---|---|
| td_c, one cell at the span's centre | 255 ps | 216 ps | 278 ps |
| td per cell at 0 / 50 / 90 / 100 % of the span | 130 / 255 / 349 / 365 ps | 129 / 216 / 282 / 294 ps | 133 / 278 / 511 / 522 ps (near the latch at the long end) |
| span (vd = vcp_p - vcp_n) | +0.45 to -0.45 V | same | same |
| tap 16's least swing over the span | 0.349 V | 0.379 V | 0.340 V |
| least overlap of adjacent tap counts over 20-80 % | 467 ps | 316 ps | 510 ps |
| window W, W / td_c | 348 ps, 1.36 | 318 ps, 1.47 | 368 ps, 1.32 |
| early's zero against the PD's zero | -7.3 ps | -2.2 ps | -7.5 ps |
| lag / lead thresholds (δ) | 133 / 143 ps | 128 / 133 ps | 128 / 143 ps |
| sign chain: 24 cycles of UP move vd, tap 16 delay | +255 mV, -1113 ps | +253 mV, -822 ps | +288 mV, -1318 ps |

## Blocks (each block's own bench, schematic)

| block | main figures (tt) | source |
|---|---|---|
| bias | 20 µA per output (±15 %: 19.8 / 22.4 / 19.5 µA at tt / ss / ff), vcm 0.80 V, 199 µA, starts on 1 µs and 100 µs ramps | doc/blocks/cp_bias.md, `benches/bias_startup.sp` |
| pump | Icp 39.8 / 39.8 µA up / dn, mismatch ≤ 0.6 % over ±0.4 V, CM error 2 mV | doc/blocks/cp_bias.md, `benches/cp_char.sp` (run cp2) |
| receiver | 56 ps, inv 0/1 within 0.3 ps, 361 µA | doc/blocks/path.md, `benches/path_char.sp` |
| mux16 | 110 ps, tap paths within 0.4 ps, 2.09 mA | doc/blocks/path.md |
| output buffer | 147 ps on the mux into 80 fF, duty 50.1 % | doc/blocks/path.md |
| phase detector | least pulse 208 ps, offset 0.03 ps, ref/fb skew 0.03 ps, arms on both-low | doc/blocks/pd_div8.md, `benches/pd_char.sp` |
| divide-by-8 | 25 MHz-3 GHz at every corner, 52 µA at 1 GHz | doc/blocks/pd_div8.md, `benches/div8_char.sp` |
| window | 199 transistors, 481 µA at 400 MHz | doc/blocks/window.md, `benches/window_char.sp` |
| line, control buffer | 1.80-1.83 mA line, 195-284 µA buffer, 0.15 ps/mV | doc/blocks/line.md, `benches/line_tune.sp` |

## Not measured yet

Static phase error, deterministic and supply-induced jitter, power at 500 MHz, lock time and
bandwidth from the model, the line's random jitter, duty under mismatch, and everything drawn
or extracted: each stands in `signoff/pending` with its reason.
