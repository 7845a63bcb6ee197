# Impasta datasheet

Impasta aligns its output clock `int_clk` to the external clock `ext_clk` from 250 to 500 MHz
in SKY130 at 1.8 V ± 5 % from -40 to 125 °C. Every figure names its source: **schematic**
(transistor schematics in `spice/` with junction areas and estimated wire capacitors; nothing is
drawn yet), **model** (the phase-domain model in `model/`, fitted at that corner from the
corner's own block transients) or **extracted** (none yet), and the run that made it. "CI run
2a9a1a9" is `.ci/run` on a clean clone of commit 2a9a1a9 (2026-12-21, 8 cores), whose
`signoff run signoff/impasta.toml` left every bench's output under
`build/signoff/impasta/spec/`. Corners: tt 27 °C 1.80 V; ss 125 °C 1.71 V, res and cap high;
ff -40 °C 1.89 V, res and cap low. The line rows are read at -40 and 125 °C at each corner.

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
| locking range, line bench (schematic, CI run 2a9a1a9) | 145.6 MHz to 1586-2159 MHz, worst of -40 and 125 °C at every corner; usable up to the divider's and the logic's 1 GHz | the 250 MHz lock point lies 28.7-40.9 % inside the span; the range around it is not computed yet |
| lock at 400 MHz from reset, transistors and logic | tt: 500 reference cycles, start 185.6° (schematic, CI run 2a9a1a9); ss 740 and ff 492 cycles in the whole-loop sweep (doc/notes/sim-budget.md) | not run |
| pull-in at 250 MHz on transistors, logic held | — | locked at tt / ss / ff in 111 cycles each, error -13.5 / -9.0 / -16.4 ps (schematic, CI run 2a9a1a9) |
| lock time from reset, worst of 16 reset phases | 664 / 608 / 720 cycles at 250 and at 500 MHz at tt / ss / ff (model, CI run 2a9a1a9) | 320 cycles at 250 MHz at tt (model, CI run 2a9a1a9) |
| loop bandwidth / f_ref, largest | 0.050 / 0.029 / 0.084 at tt / ss / ff, fallback at 250 MHz included (model, CI run 2a9a1a9) | within the same figure |
| power at 500 MHz | 11.7 mW at tt (schematic, CI run 2a9a1a9) | not run |
| jitter at 400 MHz | deterministic 0.30 / 0.07 / 0.10 ps at tt / ss / ff; with supply ripple 10.1 ps at tt (schematic; runs named below) | not run |

## Every row at tt, ss and ff

| row (limit) | tt | ss | ff | source, run |
|---|---|---|---|---|
| lock at 400 MHz (locked = 1), start above π | 1, 185.6° | whole loop locked in `make lock-corners` (344°, 740 cycles); two-run form not complete | whole loop locked from `sweeps/lock.toml` (200.5°, 492 cycles); two-run form not run | schematic; tt CI run 2a9a1a9, ss and ff doc/notes/sim-budget.md |
| wide range (≤ 250 and ≥ 500 MHz), worst of -40 and 125 °C | 145.6-1878 MHz | 145.6-1586 MHz | 145.6-1787 MHz | schematic, CI run 2a9a1a9 |
| locked Vctrl (20-80 %) | 41.0-61.1 % | 42.1-60.1 % | 41.9-60.2 % | schematic, CI run 2a9a1a9 |
| tap overlap (≥ 0) | 433 ps | 405 ps | 456 ps | schematic, CI run 2a9a1a9 |
| fallback margin at 250 MHz (≥ 0) | 28.7 % | 30.7 % | 30.0 % | schematic, CI run 2a9a1a9 |
| fallback lock on transistors (1) | 1 | 1 | 1 | schematic, CI run 2a9a1a9 |
| static phase error (±80 ps, mean ± 3σ of 8 samples) | -16.0 ps mean, 11.0 ps σ, -49.0 ps at -3σ; 3 of 8 samples unsettled | 2 samples: -4.0, -7.4 ps | not run | schematic, `signoff sim ... spe` on branch spe (signoff/pending) |
| deterministic jitter (≤ 12 ps) | 0.296 ps | 0.069 ps | 0.097 ps | schematic, part run of `make long-rows` on 8bb45a7 (doc/notes/sim-budget.md) |
| supply-induced jitter (≤ 25 ps, tt) | 10.1 ps | | | schematic, CI run 2a9a1a9 |
| lock time 250 / 500 MHz (≤ 1,500) | 664 / 664 | 608 / 608 | 720 / 720 | model, CI run 2a9a1a9 |
| bandwidth / f_ref (≤ 0.1) | 0.050 | 0.029 | 0.084 | model, CI run 2a9a1a9 |
| model against transistors (≤ 20 %) | 11.5 % | 15.8 % | unfinished after 30 CPU minutes | schematic and model; tt and ff a part run of `make long-rows` on 8bb45a7, ss `signoff sim ... compare` on branch model (signoff/pending) |
| power at 500 MHz (≤ 20 mW, tt) | 11.7 mW | | | schematic, CI run 2a9a1a9 |
| logic bench, fast clock, reset (0, 1, 0) | 0, 1, 0 | | | RTL, CI run 2a9a1a9 |

The line's usable range ends where the divider and the logic stop (1 GHz input, 8 ns logic
clock), well below the line bench's upper figure, which reads the line and window alone.

## Blocks (schematic)

| block | figures | source, run |
|---|---|---|
| bias | 19.7-21.9 µA an output over process, temperature and supply; starts on 1 µs and 100 µs ramps at every corner, temperature and supply end | `bias` bench, CI run 2a9a1a9 |
| control buffer | I1's common-mode response 0.039 / 0.054 / 0.038 of its vd response | `vbuf` bench, CI run 2a9a1a9 |
| line | td_c 187-222 ps over the six corner-temperature points; span +0.37 to +0.53 V / -0.26 to -0.37 V; tap 16 swing 0.368-0.485 V at 500 MHz | `line` bench, CI run 2a9a1a9 |
| window | W 305 / 326 / 287 ps, W / td_c 1.437 / 1.424 / 1.411; early against the PD's zero 16.7 / 11.2 / 9.9 ps | `window` bench, CI run 2a9a1a9 |
| pump | Icp 40.0 / 40.2 / 43.5 µA at tt / ss / ff; fitted up/dn mismatch -8.5 / -11.5 / +3.0 % across opposite halves of the span (the pump's own bench gives 2.1 % at tt, doc/blocks/cp_bias.md); dead zone 10.2 / 6.5 / 14.2 ps | `model` bench, CI run 2a9a1a9 |

## Not met or not built

Everything open is in `signoff/pending`, which CI prints: the two-run lock at ss and ff, static
phase error under mismatch, deterministic jitter and the model's comparison with the
transistors (each run outside CI for its cost), the flow, the drawn line, the stretch rows,
tap 16's largest swing, the line's reversed gain at ff's fast span end and the control
buffer's dead state at tt, 125 °C.
