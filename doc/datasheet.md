# Impasta datasheet

Impasta aligns its output clock `int_clk` to the external clock `ext_clk` from 250 to 500 MHz
in SKY130 at 1.8 V ± 5 % from -40 to 125 °C. Every figure names its source: **schematic**
(transistor schematics in `spice/` with junction areas and estimated wire capacitors; nothing is
drawn yet), **model** (the phase-domain model in `model/`, fitted at that corner from the
corner's own block transients) or **extracted** (none yet), and the run that made it. "CI run
628669c" is `.ci/run` on a clean clone of commit 628669c (2026-12-21, 8 cores), whose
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
| locking range, line bench (schematic, CI run 628669c) | 130-2159 MHz where read (tt 125 °C, ss -40 °C, ff -40 and 125 °C); no figure at tt -40 °C and ss 125 °C; usable up to the divider's and the logic's 1 GHz | the 250 MHz lock point lies 30.0-38.2 % inside the span where read; the range around it is not computed yet |
| lock at 400 MHz from reset, transistors and logic | tt: 500 reference cycles, start 185.7° (schematic, CI run 628669c's waveform, see the README's note) | not run |
| pull-in at 250 MHz on transistors, logic held | — | locked at tt / ss / ff in 111 / 111 / 127 cycles, error -14.9 / -14.0 / -11.9 ps (schematic, CI run 628669c) |
| lock time from reset, worst of 16 reset phases | 664 cycles at 250 and at 500 MHz at tt and ss (model, CI run 628669c); no figure at ff | 320 cycles at 250 MHz at tt and ss (model, CI run 628669c) |
| loop bandwidth / f_ref, largest | 0.051 (tt), 0.029 (ss) (model, CI run 628669c) | within the same figure |
| power at 500 MHz | 11.4 mW at tt (schematic, CI run 628669c) | not run |
| jitter | not measured yet | not measured yet |

## Every row at tt, ss and ff

| row (limit) | tt | ss | ff | source, run |
|---|---|---|---|---|
| lock at 400 MHz (locked = 1), start above π | 1, 185.7° | two-run form not built; the whole loop locked in `make lock-corners` (344°, 740 cycles) | two-run form not built; `make lock-corners` unfinished | schematic, CI run 628669c's waveform; lock-corners run of 2026-12-21 (doc/notes/sim-budget.md) |
| wide range (≤ 250 and ≥ 500 MHz) | 125 °C: 130.5-2054 MHz; -40 °C: no figure | -40 °C: 147-1823 MHz; 125 °C: no figure | -40 °C: 145.6-1954; 125 °C: 135.8-2159 MHz | schematic, CI run 628669c |
| locked Vctrl (20-80 %) | 41.6-58.5 % | 40.7-56.2 % | 44.3-58.8 / 42.2-58.7 % | schematic, CI run 628669c |
| tap overlap (≥ 0) | 441 ps | 419 ps | 495 / 460 ps | schematic, CI run 628669c |
| fallback margin at 250 MHz (≥ 0) | 38.2 % | 30.5 % | 30.0 / 35.4 % | schematic, CI run 628669c |
| fallback lock on transistors (1) | 1 | 1 | 1 | schematic, CI run 628669c |
| static phase error (±80 ps) | -10.9 ps without mismatch | not run | not run | schematic, `signoff sim ... spe --corner tt --samples 0` on the merged circuits |
| deterministic jitter (≤ 12 ps) | not run | not run | not run | |
| supply-induced jitter (≤ 25 ps, tt) | not run | | | |
| lock time 250 / 500 MHz (≤ 1,500) | 664 / 664 | 664 / 664 | no figure | model, CI run 628669c |
| bandwidth / f_ref (≤ 0.1) | 0.051 | 0.029 | no figure | model, CI run 628669c |
| model against transistors (≤ 20 %) | not run | not run | not run | |
| power at 500 MHz (≤ 20 mW, tt) | 11.4 mW | | | schematic, CI run 628669c |
| logic bench, fast clock, reset (0, 1, 0) | 0, 1, 0 | | | RTL, CI run 628669c |

The line's usable range ends where the divider and the logic stop (1 GHz input, 8 ns logic
clock), well below the line bench's upper figure, which reads the line and window alone.

## Blocks (schematic)

| block | figures | source, run |
|---|---|---|
| bias | 19.7-21.9 µA an output over process, temperature and supply; starts on 1 µs and 100 µs ramps at every corner, temperature and supply end | `bias` bench, CI run 628669c |
| control buffer | I1's common-mode response 0.039 / 0.054 / 0.038 of its vd response; span +0.44 / -0.30 V at tt, +0.53 / -0.37 V at ss, +0.37 / -0.26 V at ff | `vbuf` bench, CI run 628669c |
| line | td_c 193-218 ps over the six corner-temperature points; tap 16 swing 0.385-0.48 V at 500 MHz | `line` bench, CI run 628669c |
| window | W / td_c 1.31 / 1.44 / 1.20; early against the PD's zero 7.4 / 10.3 / -16.4 ps | `window` bench, CI run 628669c |
| pump | Icp 39.9 µA (tt), 40.4 µA (ss); fitted up/dn mismatch -13.5 % (tt) across opposite halves of the span, 2.1 % in the pump's own bench | `model` bench, CI run 628669c; `benches/cp_char.sp` by hand (doc/blocks/cp_bias.md) |

## Not met or not built

Everything open is in `signoff/pending`, which CI prints: the two-run lock at ss and ff, the
line rows at tt -40 °C and ss 125 °C, W / td_c at ff, the model at ff and its comparison with
the transistors, static phase error under mismatch, jitter and supply jitter, the flow, the
drawn line and the stretch rows.
