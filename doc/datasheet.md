# Impasta datasheet

Impasta aligns its output clock `int_clk` to the external clock `ext_clk` from 250 to 500 MHz
in SKY130 at 1.8 V ± 5 % from -40 to 125 °C. Every figure names its source: **schematic**
(transistor schematics in `spice/` with junction areas and estimated wire capacitors),
**model** (the phase-domain model in `model/`, fitted at that corner from the corner's own block
transients) or **extracted** (the drawn line, `layout/dll_line.tcl`, C extraction), and the run
that made it. "CI run a31f1d7" is `.ci/run` on a clean clone of commit a31f1d7 (2026-12-21,
8 cores), whose `signoff run` left every bench's output under `build/signoff/`. Corners: tt
27 °C 1.80 V; ss 125 °C 1.71 V, res and cap high; ff -40 °C 1.89 V, res and cap low. The line
rows are read at -40 and 125 °C at each corner. The loop benches still simulate the schematic
line: the drawn line is signed off on its own (`signoff/line.toml`).

## Pins

| pin | direction | function |
|---|---|---|
| `ext_clk` | in | external clock, CMOS, 250-500 MHz |
| `int_clk` | out | aligned clock, CMOS, 50 fF load |
| `rst_n` | in | asynchronous reset of the logic, active low |
| `reg_addr[1:0]`, `reg_wdata[7:0]`, `reg_we` | in | register port; `reg_we` is synchronised into `clk_div` |
| `reg_rdata[7:0]` | out | register read-back |
| `vdd`, `vss` | supply | 1.71-1.89 V |

Registers (details in `doc/blocks/logic.md`):

| addr | name | contents | reset |
|---|---|---|---|
| 0 | MODE | [0] fallback, [1] auto-relock, [2] start inversion | 0x02 |
| 1 | TAP_OVR | [7] enable, [4] inversion, [3:0] taps − 1 | 0x00 |
| 2 | STATUS | [0] locked, [1] loss of lock (sticky), [2] cal_fail, [4:3] fail code, [5] inversion, [7:6] writes taken | 0x00 |
| 3 | TAPS | [3:0] taps − 1, [6:4] state, [7] inversion | 0x03 |

A write lands on the third `clk_div` edge after `reg_we` rises; STATUS[7:6] acknowledges it. A
MODE or TAP_OVR write restarts the calibration with the detector off.

## Operating modes side by side

| | wide mode (default) | fallback mode (MODE[0] = 1) |
|---|---|---|
| sequence | centre Vctrl, inversion from `early`, tap search 4 to 16, fine lock | centre Vctrl, 16 taps, no inversion, fine lock |
| locking range, line bench (schematic, CI run a31f1d7), worst of -40 and 125 °C | 170.7 MHz to 1734 MHz at every corner; usable up to the divider's and the logic's 1 GHz | 239-378 MHz at every corner (232-398 / 239-378 / 228-414 MHz at tt / ss / ff); the 250 MHz lock point lies 11.1-32.2 % inside the span |
| lock at 400 MHz from reset, transistors and logic | tt: 492 reference cycles, start 203.6° (schematic, CI run a31f1d7); two-run form at ss and ff: locked, flag at 796 and 492 cycles, count and sign 1 (branch tworun4, before the clamp moved) | not run |
| pull-in at 250 MHz on transistors, logic held | — | locked at tt / ss / ff, error -14.2 / -32.1 / -9.9 ps (schematic, CI run a31f1d7) |
| lock time from reset, worst of 16 reset phases | 776 / 664 / 832 cycles at 250 MHz, 776 / 664 / 496 at 500 MHz, at tt / ss / ff (model, CI run a31f1d7) | 320 / 328 / 320 cycles at 250 MHz (model, CI run a31f1d7) |
| loop bandwidth / f_ref, largest | 0.035 / 0.025 / 0.042 at tt / ss / ff, fallback at 250 MHz included (model, CI run a31f1d7) | within the same figure |
| power at 500 MHz | 11.6 mW at tt (schematic, CI run a31f1d7) | not run |
| jitter at 400 MHz | deterministic 0.30 / 0.07 / 0.10 ps at tt / ss / ff (schematic, `make long-rows` on 8bb45a7, before the clamp moved); with supply ripple 9.8 ps at tt (schematic, CI run a31f1d7); random, line only, 4.0 / 2.7 / 3.7 ps rms (model estimate, CI run a31f1d7) | not run |

## Every row at tt, ss and ff

| row (limit) | tt | ss | ff | source, run |
|---|---|---|---|---|
| lock at 400 MHz (locked = 1), start above π | 1, 203.6° | 1, 344.0°, count 1, sign 1 | 1, 200.4°, count 1, sign 1 | schematic; tt CI run a31f1d7 (whole loop); ss and ff the two-run form, `signoff sim sweeps/rows.toml tworun400`, branch tworun4 |
| wide range (≤ 250 and ≥ 500 MHz), worst of -40 and 125 °C | 169.0-1878 MHz | 165.7-1734 MHz | 170.7-2224 MHz | schematic, CI run a31f1d7 |
| locked Vctrl (20-80 %) | 30.5-53.3 % | 30.3-54.4 % | 33.3-54.7 % | schematic, CI run a31f1d7 |
| tap overlap (≥ 0) | 253 ps | 230 ps | 286 ps | schematic, CI run a31f1d7 |
| fallback margin at 250 MHz (≥ 0) | 13.5 % | 11.1 % | 16.0 % | schematic, CI run a31f1d7 |
| fallback lock on transistors (1) | 1 | 1 | 1 | schematic, CI run a31f1d7 |
| static phase error (±80 ps, mean ± 3σ of 8 samples) | -15.6 ps mean, 10.0 ps σ, -45.6 ps at -3σ | -12.5 ps mean, 16.6 ps σ, -62.3 ps at -3σ | 7 of 8 samples: -10.8 ps mean, 9.4 ps σ, -38.9 ps at -3σ | schematic, `signoff sim sweeps/rows.toml spe`, branch inlock4, before the clamp moved |
| deterministic jitter (≤ 12 ps) | 0.296 ps | 0.069 ps | 0.097 ps | schematic, part run of `make long-rows` on 8bb45a7 |
| supply-induced jitter (≤ 25 ps, tt) | 9.8 ps | | | schematic, CI run a31f1d7 |
| lock time 250 / 500 MHz (≤ 1,500) | 776 / 776 | 664 / 664 | 832 / 496 | model, CI run a31f1d7 |
| bandwidth / f_ref (≤ 0.1) | 0.035 | 0.025 | 0.042 | model, CI run a31f1d7 |
| model against transistors (≤ 20 %) | 8.9 % | 19.9 % | 11.0 % | schematic and model, `signoff sim sweeps/rows.toml compare`, branch compare4, before the clamp moved |
| power at 500 MHz (≤ 20 mW, tt) | 11.6 mW | | | schematic, CI run a31f1d7 |
| line's random jitter (≤ 3 ps, stretch) | 4.0 ps | 2.7 ps | 3.7 ps | model estimate (impulse sensitivity and `.noise`), CI run a31f1d7 |
| drawn line alone, tap 16's least swing (≥ 0.36 V) | 0.382 V | 0.368 V | 0.405 V | extracted, CI run a31f1d7 (`signoff/line.toml`) |
| logic bench, fast clock, reset (0, 1, 0) | 0, 1, 0 | | | RTL, CI run a31f1d7 |
| logic flow at 8 ns: routing violations, setup / hold slack with 5 % derate | 0; 0.700 / 0.123 ns | | | stock OpenROAD flow, sky130hd slow and fast corners, CI run a31f1d7 |

The line's usable range ends where the divider and the logic stop (1 GHz input, 8 ns logic
clock), well below the line bench's upper figure, which reads the line and window alone.
The rows marked "before the clamp moved" ran before the control buffer's Ioff went from 10 to
18 µA (branch clamp4), which shortened td_c by 12-14 %; they have not run since.

## Blocks

| block | figures | source, run |
|---|---|---|
| bias | 19.7-21.9 µA an output over process, temperature and supply; starts on 1 µs and 100 µs ramps at every corner, temperature and supply end | schematic, `bias` bench, CI run a31f1d7 |
| control buffer | I1's common-mode response 0.040 / 0.061 / 0.039 of its vd response; leaves its old dead state at every corner; I1 clamped at 0.46 Ibias at the long end | schematic, `vbuf` bench, CI run a31f1d7 |
| line | td_c 160.6-194.8 ps over the six corner-temperature points; span ends +0.29 to +0.45 V / -0.26 to -0.37 V; tap 16 swing 0.391-0.485 V at 500 MHz | schematic, `line` bench, CI run a31f1d7 |
| line, drawn | 6,626 µm², 807 fF of wiring (12.7 fF a tap); DRC clean, LVS match; td_c 167.4-197.9 ps, tap 16's least swing 0.368-0.410 V over the six points | extracted, `signoff/line.toml`, CI run a31f1d7 |
| window | W 260 / 285 / 246 ps, W / td_c 1.424 / 1.424 / 1.431; early against the PD's zero 13.3 / 14.7 / 21.8 ps; lag 135 / 132 / 131 ps, lead 151 / 160 / 135 ps | schematic, `window` bench, CI run a31f1d7 (retuned since: `doc/notes/window-after-clamp.md`) |
| logic | 628 cells, 90 flops, 117.6 µm square die at 8 ns | stock OpenROAD flow, `signoff sim signoff/impasta.toml flow` on branch flow4 (`doc/blocks/logic.md`) |

## Not met or not built

Everything open is in `signoff/pending`, which CI prints. Met but outside CI for their cost:
the two-run lock at ss and ff, static phase error under mismatch, deterministic jitter and the
model's comparison with the transistors (`make long-rows`). Open: a CI run on the window's
retune (every window row met in the window bench alone: `doc/notes/window-after-clamp.md`),
the extracted line inside the
loop, tap 16's largest swing (0.485 V at ff, -40 °C, over the replica's 10 % budget), the
line's random jitter (estimate over 3 ps at tt and ff), the model bench's false reversal at
ff's fast span end, and the duty-cycle bench (not built).
