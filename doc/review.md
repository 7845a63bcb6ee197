# Impasta review table

Each finding of the design review of the plan (R1-R11) and each case of the second review of
the plan (S1-S3, "Cases from a second review of the plan"), with the test or run that shows it
handled and its state now. "CI run e278a33" is `.ci/run` on a clean clone of commit e278a33
(2026-12-20, 8 cores); "pending" names the row of `signoff/pending` that holds an item open.
All figures are schematic (transistor schematics with estimated wire capacitors).

| finding | what it asks | test or run | state |
|---|---|---|---|
| R1 window's own path in W and early's zero | ext, extClkD and int through identical converter pairs; W = 1.25..1.5 td_c, ≤ 0.8 ns; early's zero within ±20 ps of the PD's | `spice/dll_window.spice` (three equal converter paths, replica cell); `line` bench sweep on the window's own samplers: rows `window_width`, `window_max`, `early_zero` | met at tt, ss, ff in CI run e278a33: W/td_c 1.36 / 1.47 / 1.32, W 348 / 318 / 368 ps, early against the PD's zero -7.3 / -2.2 / -7.5 ps |
| R2 line latency in the model | the model carries m = ceil(D/T); compare prints m and a frequency step | `compare` bench | not built: pending `impasta:spec:model_step` |
| R3 started in lock | pd_en low m + 2 cycles; run until two 32-cycle means agree within 1 ps (≥ 5/β cycles); print `settle_ps` | `benches/measure.py` `settle()` with its tests (`tests/test_measure.py`); one started-in-lock run by hand for its cost (doc/notes/sim-budget.md) | the started-in-lock benches (spe, jitter, supply, power) are not built: pending |
| R4 lock detector as a timer | lag/lead samplers at ±δ; lock after 32 clean cycles, loss after 4; writes restart | `rtl/dll_seq.sv`; logic bench cases dead pump (FAIL lock), lag held 3 and 4 cycles, writes while running (`make test`, row `logic_bench`); the sampler thresholds in the `line` bench (rows `lag_threshold`, `lead_threshold`) | logic met (214 checks, 0 failed); thresholds met at tt, ss, ff. Not built: the open-loop bench that ramps the control and watches `locked` drop at ±δ |
| R5 sign chain | int late ⇒ UP ⇒ vd up ⇒ shorter delay | doc/conventions.md; `line` bench row `sign_ok` | met at tt, ss, ff in CI run e278a33 (vd +255 / +253 / +288 mV, tap 16 delay -1113 / -822 / -1318 ps over 24 cycles of UP) |
| R6 frozen samplers | `alive` set by int↑, cleared by clr; FAIL (no int_clk); bias starts on 1 µs and 100 µs ramps | window's alive latch (`line` bench `alive_ok` = 1 at every corner); logic bench int_clk-stopped cases; `benches/bias_startup.sp` at tt, ss, ff (doc/blocks/cp_bias.md) | met where run; the bias ramps were run by hand, not in CI |
| R7 long-delay end latches the cells | the buffer clamps I1; tap 16 keeps ≥ 90 % of the swing over the span | `benches/cell_sweep.sp` (one cell, I1/Ibias, ss and ff: doc/blocks/line.md); `line` bench prints `t16_swing_min_v` and the span ends | open: tap 16.s least swing over the span at 500 MHz is 0.349 / 0.379 / 0.340 V (tt / ss / ff, CI run e278a33) against 0.36 V, and at ff the cell delay jumps from 364 to 511 ps between 80 and 90 % of the span (near the latch); every line row is met |
| R8 too-fast clock | (1,1) after a step ⇒ FAIL (too fast); divider to 1 GHz; logic at 8 ns | logic bench too-fast cases (row `logic_fast_clock` met); `benches/div8_char.sp` (25 MHz-3 GHz at tt, ss, ff: doc/blocks/pd_div8.md) | met where run. Not built: transistor line plus logic at ss, 700 MHz; the 8 ns flow (pending `impasta:spec:flow_period`) |
| R9 supply-jitter budget | ≤ 0.3 ps/mV; supply bench prints no-ripple pk-pk and ps/mV | line path 0.15 ps/mV at tt (`psr.sp`, doc/blocks/line.md) | supply bench not built: pending `impasta:spec:sij_400` |
| R10 simulation budget | loop400 prints its CPU minutes; line bench one transient per (inv, point) | `loop400` prints `cpu_minutes`; `line` reads all taps per transient; doc/notes/sim-budget.md | recorded: see doc/notes/sim-budget.md |
| R11 lock-time arithmetic | 1,096 reference cycles | model rows `lock_time_250`, `lock_time_500` | model not built: pending |
| S1 model-step row barely exercises the loop | delay only the PD's `ref` by 100 ps in model and transistors | `compare` bench | not built: the rule stands in the pending reason of `impasta:spec:model_step` |
| S2 fallback drives away from its only lock point | PD arms only while ref and fb are both low; a fallback lock run at 250 MHz with the transistor PD at every corner | `spice/dll_pd.spice` arms at the start of a both-low interval (`benches/pd_char.sp`: 0 wrong-sign starts of 20 at tt, ss, ff); the `line` bench's fallback figure takes the nearest-edge target (`benches/coarse.py`): margin 41 / 44 / 35 % | PD fixed; the fallback lock run is not built: pending `fallback_lock_run` |
| S3 lock threshold inside the allowed static error | δ = 140 ± 20 ps; both thresholds measured at every corner | `spice/dll_window.spice` (δ = 140 ps); `line` bench rows `lag_threshold`, `lead_threshold` | met at tt, ss, ff: lag 133 / 128 / 128 ps, lead 143 / 133 / 143 ps |
