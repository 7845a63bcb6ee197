# Impasta datasheet

Impasta aligns its output clock `int_clk` to the external clock `ext_clk` from 250 to 500 MHz
in SKY130 at 1.8 V ± 5 % from -40 to 125 °C. Every figure names its source and the run that
made it. **Extracted** is the drawn line (`layout/dll_line.tcl`, C extraction), which every
bench simulates with every other block as its **schematic** (transistor schematics in `spice/`
with junction areas and estimated wire capacitors on the core's long nets); a row read on that
mix is called extracted here. **Model** is the phase-domain model in `model/`, fitted at that
corner from the corner's own block transients. "CI run c3f50d6" is `.ci/run` on a clean clone
of commit c3f50d6 (2026-12-21, 8 cores), whose `signoff run` left every bench's output under
`build/signoff/`. "Final benches" are single runs of `signoff sim signoff/impasta.toml BENCH
--corner X` on the session's last commit (2026-12-21), for the three benches that CI run
c3f50d6 lost to bench faults since mended (`doc/design_review.rst`, D17 and D18). Corners: tt 27 °C 1.80 V; ss 125 °C 1.71 V, res and cap high; ff -40 °C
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
| sequence | centre Vctrl, inversion from `early`, tap search 4 to 16 with one tap back when `lag` reads 1 at the first (1,0), fine lock | centre Vctrl, 16 taps, no inversion, fine lock |
| locking range, line bench (extracted), worst of -40 and 125 °C | 170.7 MHz to 1700 MHz at every corner (CI run c3f50d6; ss, 125 °C final benches); usable up to the divider's and the logic's 1 GHz input | 242-367 MHz at every corner (242-386 / 242-367 / 242-402 MHz at tt / ss / ff); the 250 MHz lock point lies 6.9-30.5 % inside the span |
| lock at 400 MHz from reset, transistors and logic | locked at tt / ss / ff, flag at 492 / 796 / 548 reference cycles, start 201.7° / 356.5° / 219.3° (extracted, CI run c3f50d6) | not run |
| pull-in at 250 MHz on transistors, logic held | — | locked at tt / ss / ff, error -16.9 / -19.1 / -14.4 ps (extracted, CI run c3f50d6) |
| lock time from reset, worst of 16 reset phases | 720 / 664 / 832 cycles at 250 MHz, 720 / 664 / 496 at 500 MHz, at tt / ss / ff (model, CI run c3f50d6) | 328 / 320 / 320 cycles at 250 MHz (model, CI run c3f50d6) |
| loop gain beta per reference cycle over every reachable lock point | 0.115-0.174 / 0.090-0.147 / 0.154-0.226 at tt / ss / ff, fallback included (model, CI run c3f50d6) | within the same figure |
| loop bandwidth / f_ref, largest | 0.029 / 0.024 / 0.036 at tt / ss / ff (model, CI run c3f50d6) | within the same figure |
| power at 500 MHz | 12.9 mW at tt (extracted, CI run c3f50d6) | not run |
| jitter at 400 MHz | with 18 mV of supply ripple 6.30 ps at tt (extracted, final benches); deterministic 2.75 ps at ss (extracted, `signoff sim sweeps/rows.toml jitter --corner ss` on commit c3f50d6); random, line only, 3.65 / 8.52 / 3.37 ps rms (model estimate on the extracted line, CI run c3f50d6) | not run |

## Every row at tt, ss and ff

| row (limit) | tt | ss | ff | source, run |
|---|---|---|---|---|
| lock at 400 MHz (locked = 1), start above 180° | 1, 201.7° | 1, 356.5° | 1, 219.3° | extracted, CI run c3f50d6 (whole loop from reset) |
| wide range (≤ 250 and ≥ 500 MHz), worst of -40 and 125 °C | 169.0-1823 MHz | 165.7-1700 MHz | 170.7-2202 MHz | extracted, CI run c3f50d6; ss, 125 °C final benches |
| locked Vctrl (20-80 %) | 32.6-65.6 % | 26.2-65.8 % | 40.2-67.5 % | as above |
| tap overlap (≥ 0) | 192 ps | 171 ps | 207 ps | as above |
| fallback margin at 250 MHz (≥ 0) | 7.2 % | 7.2 % | 6.9 % | as above |
| fallback lock on transistors (1) | 1 | 1 | 1 | extracted, CI run c3f50d6 |
| static phase error, the loop's own (±40 ps) | | -14.3 ps | | extracted, jitter bench at ss on commit c3f50d6; not in CI yet |
| static phase error, σ of the detector's and pump's mismatch (≤ 13.3 ps) | | | | offset bench not built |
| deterministic jitter (≤ 12 ps) | | 2.75 ps | | extracted, jitter bench at ss on commit c3f50d6; not in CI yet |
| supply-induced jitter (≤ 25 ps, tt) | 6.30 ps | | | extracted, final benches |
| lock time 250 / 500 MHz (≤ 1,500) | 720 / 720 | 664 / 664 | 832 / 496 | model, CI run c3f50d6 |
| bandwidth / f_ref (≤ 0.1) | 0.029 | 0.024 | 0.036 | model, CI run c3f50d6 |
| model against transistors (≤ 20 %) | | | | not rerun on this design; not in CI yet |
| power at 500 MHz (≤ 20 mW, tt) | 12.9 mW | | | extracted, CI run c3f50d6 |
| line's random jitter (≤ 3 ps, stretch) | 3.65 ps | 8.52 ps | 3.37 ps | model estimate (impulse sensitivity and `.noise`) on the extracted line, CI run c3f50d6 |
| drawn line alone, tap 16's least swing (≥ 0.36 V) | 0.402 V | 0.379 V | 0.409 V | extracted, with the taps' route to the mux estimated, `signoff/line.toml` in CI run c3f50d6 |
| logic bench, fast clock, reset (0, 1, 0) | 0, 1, 0 | | | RTL, CI run c3f50d6 |
| logic flow at 8 ns: routing violations, setup / hold slack with 5 % derate | 0; 0.453 / 0.160 ns | | | stock OpenROAD flow, sky130hd slow and fast corners, CI run c3f50d6 |

The line's usable range ends where the divider and the logic stop (1 GHz input, 8 ns logic
clock), well below the line bench's upper figure, which reads the line and window alone.

## At the crossings

`make crossings` ran each block's shortest bench, the line bench and the two-run lock once at
the four crossings (`doc/notes/crossings.md`, branch cross5, 2026-12-21, extracted line),
before this design's pump, control buffer and line wiring. The pump's and the buffer's rows
below were run again on their own branches (pump, vbuf) with their new circuits; the rest were
not.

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
| control buffer common-mode ratio (≤ 0.1), branch vbuf (folded buffer) | 0.013 | 0.029 | 0.017 | 0.016 |

(1) The line bench stopped on its own 1 mV check of the operating point; with that check at
5 mV every line row was met (an uncommitted copy of the bench). (2) The lag sampler did not
switch inside the bench's sweep.

## Blocks

| block | figures | source, run |
|---|---|---|
| bias | 19.7-21.8 µA an output over process, temperature and supply; starts on 1 µs and 100 µs ramps at every corner, temperature and supply end | schematic, `bias` bench, CI run c3f50d6 |
| pump | Icp = 720 µA / k set by the tap code (153.8 / 78.3 / 38.0 µA at 4 / 8 / 16 taps at tt, model fit); one-sided mismatch 0.57-1.73 %, common mode at lock -10.9 to +12.5 mV and back within 9-14 cycles of a ±100 mV kick, at both temperature ends of every corner | schematic, `pump` and `model` benches, CI run c3f50d6 |
| control buffer | I1's common-mode response 0.013-0.030 of its vd response at both temperature ends of every corner; leaves its old dead state everywhere; I1 clamped at 0.45-0.46 Ibias at the long end | schematic buffer on the extracted line, `vbuf` bench, final benches |
| line in the core | td_c 160.6-200.0 ps over the six corner-temperature points; tap 16 swing 0.390-0.483 V at 500 MHz | extracted, `line` bench, CI run c3f50d6 (ss, 125 °C final benches) |
| line, drawn | 8,264 µm², 921 fF of wiring (13.40 / 13.27 fF on each tap's t_p / t_n to the line's edge, 0.5 fF more estimated to the mux); substrate ring, metal 4 straps, a dummy cell at each end; DRC clean, LVS match; td_c 166.0-200.3 ps and tap 16's least swing 0.379-0.434 V over the six points | extracted, `signoff/line.toml` in CI run c3f50d6 (`doc/blocks/line.md`) |
| window | W 258 / 290 / 237 ps, W / td_c 1.395 / 1.418 / 1.385; early against the PD's zero 11.5 / 6.7 / 15.9 ps; lag 128 / 132 / 132 ps, lead 138 / 147 / 135 ps | schematic window in the extracted core, `window` bench, CI run c3f50d6 |
| logic | step back included; setup / hold slack 0.453 / 0.160 ns at 8 ns | stock OpenROAD flow, CI run c3f50d6 (`doc/blocks/logic.md`) |

## Not met or not built

Everything open is in `signoff/pending`, which CI prints. The jitter, comparison and
whole-loop mismatch benches still run only in `make long-rows`, so `dj_400`, `spe_loop` and
`model_step` are not judged in CI, and the offset bench of `spe_mismatch` is not built. The
started-in-lock benches settle in 90-133 cycles, not yet within the plan's 60. Also open:
tap 16's largest swing (0.483 V at ff, -40 °C, over the replica's 10 % budget), the line's
random jitter (estimate over 3 ps at every corner, 8.5 ps at ss), the pump's alternating
pulses near the span's ends at two hot crossings, the model bench's false reversal at ff's
fast span end, the divider and window misses at the crossings above, and the duty-cycle bench
(not built).
