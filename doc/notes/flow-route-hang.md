# Flow: the detailed router hung on the logic's first run

**Seen.** The first run of the stock flow on `dll_logic` (40 % utilisation, placement density
0.60, no cell padding, 2 threads) stayed in the detailed router's third iteration at 94
violations, 10 % through, for over ten minutes at full CPU and was stopped by hand (ORFS `make
finish` by hand under `build/flow`, branch flow4, 2026-12-21). Its first iteration had left 247
violations, mostly met1 shorts and spacing, which is many for some 600 cells.

**Cause.** The shorts gathered in the middle of the core, at the sequencer's complex gates
(`o31ai`, `a21oi`, `nor4`, `or4`, `nand3b`), where global placement packs them side by side and
the router has little room to reach their pins. The global router saw no overflow (20 % of the
tracks used), so nothing earlier flagged it.

**Fix.** Two sites of padding on each cell in global placement and one in detailed placement,
utilisation 40 % and density 0.55 (`flow/config.mk`). The router now ends at 0 violations in
its fourth iteration in about 200 s of its 7 to 8 minute run. It remains the slowest step.

Attempts, each a run of the flow with the constraints of the time:

| floorplan | router | run |
|---|---|---|
| 40 %, density 0.60, no padding (first constraints) | stuck in the 3rd iteration at 94 violations, stopped after 10 min | ORFS `make finish` by hand, branch flow4, 2026-12-21 |
| 40 %, density 0.60, no padding (derate in the SDC, ABC at 2.7 ns) | 0 violations in the 4th iteration, 227 s | ORFS `make finish` by hand, branch flow4, 2026-12-21 |
| 30 %, density 0.60, no padding | 417 after the 1st iteration, 30 left in the 7th after 12 min, stopped | `signoff sim signoff/impasta.toml flow`, branch flow4, 2026-12-21 |
| 40 %, density 0.55, padding 2 and 1 | 224 after the 1st, 0 in the 4th iteration, 198 s | `signoff sim signoff/impasta.toml flow`, branch flow4, 2026-12-21 |
