# Impasta datasheet

Impasta aligns its output clock `int_clk` to the external clock `ext_clk` from 250 to 500 MHz
in SKY130 at 1.8 V ± 5 % from -40 to 125 °C. Every figure names its source and the run that
made it. **Extracted** is the drawn line (`layout/dll_line.tcl`, C extraction), which every
bench simulates with every other block as its **schematic** (transistor schematics in `spice/`
with junction areas and estimated wire capacitors on the core's long nets); a row read on that
mix is called extracted here. **Model** is the phase-domain model in `model/`, fitted at that
corner from the corner's own block transients. "CI run 884a2bf" is `.ci/run` on a clean clone
of commit 884a2bf (2026-12-21, 8 cores), whose `signoff run` left every bench's output under
`build/signoff/`. Corners: tt 27 °C 1.80 V; ss 125 °C 1.71 V, res and cap high; ff -40 °C
1.89 V, res and cap low. The line rows are read at -40 and 125 °C at each corner.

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

A lock on TAP_OVR's taps and inversion lies wherever they put the edge in the span, so the
loop's gain there is outside the band that wide and fallback mode keep (0.08 ≤ β ≤ 0.3, the
design rows `beta_min` and `beta_max`); its settling time and bandwidth are then the user's
to check.

## Operating modes side by side

| | wide mode (default) | fallback mode (MODE[0] = 1) |
|---|---|---|
| sequence | centre Vctrl, inversion from `early`, tap search 4 to 16, fine lock | centre Vctrl, 16 taps, no inversion, fine lock |
| locking range, line bench (extracted, CI run 884a2bf), worst of -40 and 125 °C | 170.7 MHz to 1717 MHz at every corner; usable up to the divider's and the logic's 1 GHz | 242-364 MHz at every corner (232-382 / 242-364 / 230-402 MHz at tt / ss / ff); the 250 MHz lock point lies 10.9-33.1 % inside the span |
| lock at 400 MHz from reset, transistors and logic | tt: 492 reference cycles, start 201.7° (extracted, CI run 884a2bf); two-run form at ss and ff: locked, flag at 516 and 548 cycles, count 1, sign 0 (extracted, branch rows5) | not run |
| pull-in at 250 MHz on transistors, logic held | — | locked at tt / ss / ff, error -17.6 / -18.7 / -13.8 ps (extracted, CI run 884a2bf) |
| lock time from reset, worst of 16 reset phases | 720 / 664 / 832 cycles at 250 MHz, 720 / 664 / 496 at 500 MHz, at tt / ss / ff (model, CI run 884a2bf) | 320 cycles at 250 MHz at every corner (model, CI run 884a2bf) |
| loop bandwidth / f_ref, largest | 0.036 / 0.024 / 0.042 at tt / ss / ff, fallback at 250 MHz included (model, CI run 884a2bf) | within the same figure |
| power at 500 MHz | 11.6 mW at tt (extracted, CI run 884a2bf) | not run |
| jitter at 400 MHz | deterministic 0.35 / — / 0.21 ps at tt / ss / ff (extracted, branch rows5; ss did not settle); with supply ripple 7.65 ps at tt, read unsettled (extracted, CI run 884a2bf); random, line only, 3.7 / 2.7 / 3.5 ps rms (model estimate on the extracted line, CI run 884a2bf) | not run |

## Every row at tt, ss and ff

| row (limit) | tt | ss | ff | source, run |
|---|---|---|---|---|
| lock at 400 MHz (locked = 1), start above π | 1, 201.7° | 1, 184.0°, count 1, **sign 0** | 1, 216.8°, count 1, **sign 0** | extracted; tt CI run 884a2bf (whole loop); ss and ff the two-run form, `signoff sim sweeps/rows.toml tworun400`, branch rows5 |
| wide range (≤ 250 and ≥ 500 MHz), worst of -40 and 125 °C | 165.7-1841 MHz | 164.1-1717 MHz | 170.7-2224 MHz | extracted, CI run 884a2bf |
| locked Vctrl (20-80 %) | 29.7-55.7 % | 26.0-55.2 % | 29.0-54.5 % | extracted, CI run 884a2bf |
| tap overlap (≥ 0) | 224 ps | 199 ps | 257 ps | extracted, CI run 884a2bf |
| fallback margin at 250 MHz (≥ 0) | 13.2 % | 10.9 % | 14.9 % | extracted, CI run 884a2bf |
| fallback lock on transistors (1) | 1 | 1 | 1 | extracted, CI run 884a2bf |
| static phase error (±80 ps, mean ± 3σ of 8 samples) | -18.0 ps mean, 5.2 ps σ, -33.5 ps at -3σ | -27.0 ps mean, 10.2 ps σ, -57.6 ps at -3σ | 2 of 8 samples: -20.6, -16.0 ps | extracted, `signoff sim sweeps/rows.toml spe`, branch rows5 |
| deterministic jitter (≤ 12 ps) | 0.35 ps | not settled in 152 cycles | 0.21 ps | extracted, `signoff sim sweeps/rows.toml jitter`, branch rows5 |
| supply-induced jitter (≤ 25 ps, tt) | 7.65 ps, read unsettled (no value) | | | extracted, CI run 884a2bf |
| lock time 250 / 500 MHz (≤ 1,500) | 720 / 720 | 664 / 664 | 832 / 496 | model, CI run 884a2bf |
| bandwidth / f_ref (≤ 0.1) | 0.036 | 0.024 | 0.042 | model, CI run 884a2bf |
| model against transistors (≤ 20 %) | 4.9 % | not settled in 160 cycles | 4.4 % | extracted and model, `signoff sim sweeps/rows.toml compare`, branch rows5 |
| power at 500 MHz (≤ 20 mW, tt) | 11.6 mW | | | extracted, CI run 884a2bf |
| line's random jitter (≤ 3 ps, stretch) | 3.7 ps | 2.7 ps | 3.5 ps | model estimate (impulse sensitivity and `.noise`) on the extracted line, CI run 884a2bf |
| drawn line alone, tap 16's least swing (≥ 0.36 V) | 0.402 V | 0.380 V | 0.407 V | extracted, with the taps' route to the mux estimated, `signoff run signoff/line.toml -j 2`, branch line |
| logic bench, fast clock, reset (0, 1, 0) | 0, 1, 0 | | | RTL, CI run 884a2bf |
| logic flow at 8 ns: routing violations, setup / hold slack with 5 % derate | 0; 0.700 / 0.123 ns | | | stock OpenROAD flow, sky130hd slow and fast corners, CI run 884a2bf |

The line's usable range ends where the divider and the logic stop (1 GHz input, 8 ns logic
clock), well below the line bench's upper figure, which reads the line and window alone.

## At the crossings

`make crossings` ran each block's shortest bench, the line bench and the two-run lock once at
the four crossings (`doc/notes/crossings.md`, branch cross5, 2026-12-21, extracted line).

| row (limit) | ss, -40 °C, 1.71 V, RC high | ff, 125 °C, 1.71 V, RC low | ss, 125 °C, 1.71 V, RC low | ff, -40 °C, 1.71 V, RC high |
|---|---|---|---|---|
| lock at 400 MHz, two-run form: locked, count, sign (1) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| wide range (≤ 250 / ≥ 500 MHz) | 164.1 / 2385 MHz | not run (1) | not run (1) | 151.5 / 1954 MHz |
| bias current (17-23 µA) | 21.4 µA | 20.0 µA | 20.0 µA | 21.0 µA |
| pump Icp against its code's design value (±15 %), mismatch (≤ 2 %), branch pump | 7.5 %, 1.11 % | 8.9 %, 1.41 % | 7.2 %, 1.02 % | 5.0 %, 1.37 % |
| PD least pulse (≥ 100 ps), dead zone (0) | 251 ps, 0 | 209 ps, 0 | 284 ps, 0 | 185 ps, 0 |
| divider at 1 GHz / 100 MHz (1) | 1 / 1 | 1 / **0** | 1 / 1 | 1 / 1 |
| window W / td_c (1.25-1.5), early's zero (±20 ps) | not run (2) | 1.342, 11.3 ps | **1.228**, 4.2 ps | **1.582**, **22.8 ps** |
| window lag / lead (120-160 ps) | about 161 / 164 ps by hand (2) | **110.1** / 121.3 ps | 136.0 / 155.7 ps | 132.5 / 141.8 ps |
| control buffer common-mode ratio (≤ 0.1) | **1.081** | **0.136** | 0.050 | 0.025 |

(1) The line bench stopped on its own 1 mV check of the operating point; with that check at
5 mV every line row was met (an uncommitted copy of the bench). (2) The lag sampler did not
switch inside the bench's sweep.

## Blocks

| block | figures | source, run |
|---|---|---|
| bias | 19.7-21.9 µA an output over process, temperature and supply; starts on 1 µs and 100 µs ramps at every corner, temperature and supply end | schematic, `bias` bench, CI run 884a2bf |
| control buffer | I1's common-mode response 0.040 / 0.061 / 0.039 of its vd response; leaves its old dead state at every corner; I1 clamped at 0.45-0.46 Ibias at the long end | schematic buffer on the extracted line, `vbuf` bench, CI run 884a2bf |
| line in the core | td_c 162.2-197.6 ps over the six corner-temperature points, within 1.4 % of the schematic with wire estimates the loop was designed on; span ends +0.29 to +0.45 V / -0.26 to -0.37 V; tap 16 swing 0.397-0.484 V at 500 MHz | extracted, `line` bench, CI run 884a2bf |
| line, drawn | 8,264 µm², 921 fF of wiring (13.40 / 13.27 fF on each tap's t_p / t_n to the line's edge, 0.5 fF more estimated to the mux); substrate ring, metal 4 straps, a dummy cell at each end; DRC clean, LVS match; td_c 166.6-197.7 ps and tap 16's least swing 0.380-0.430 V over the six points | extracted, `signoff run signoff/line.toml -j 2`, branch line (`doc/blocks/line.md`) |
| window | W 268 / 288 / 250 ps, W / td_c 1.449 / 1.429 / 1.450; early against the PD's zero 9.7 / 6.8 / 16.0 ps; lag 128 / 132 / 133 ps, lead 139 / 147 / 134 ps | schematic window in the extracted core, `window` bench, CI run 884a2bf |
| logic | 628 cells, 90 flops, 117.6 µm square die at 8 ns | stock OpenROAD flow, `signoff sim signoff/impasta.toml flow` on branch flow4 (`doc/blocks/logic.md`) |

## Not met or not built

Everything open is in `signoff/pending`, which CI prints. On the extracted line the 400 MHz
lock point sits at 5 taps inverted at tt and ss, where the loop's gain is low: the two-run
sign check misses at ss and ff, and the supply, jitter and comparison benches do not settle to
1 ps within their cycle limits at tt (supply) and ss (jitter, comparison). Outside CI for
their cost: the two-run lock at ss and ff, static phase error under mismatch (ff has 2 of 8
samples), deterministic jitter and the model's comparison (`make long-rows`). Also open:
tap 16's largest swing (0.484 V at ff, -40 °C, over the replica's 10 % budget), the line's
random jitter (estimate over 3 ps at tt and ff), the model bench's false reversal at ff's fast
span end, the misses at the crossings above, and the duty-cycle bench (not built).
