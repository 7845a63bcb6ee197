# Flow: setup slack at 8 ns left no room for the derate

**Seen.** On the first run of the stock flow the worst setup slack at the slow corner after
global routing was 0.22 ns without any derate, on a 15-gate path from the sequencer's `timer`
to its `bad` count (ORFS `make finish` by hand under `build/flow`, branch flow4, 2026-12-21,
report `5_global_route.rpt`). On the final design the 5 % derate takes 0.36 ns from that kind
of path (1.062 ns underated against 0.700 ns derated), so the row would have missed.

**Cause.** The flow repaired against the SDC without the derate, and stopped at its setup
margin of 0.2 ns. ABC took its delay target from the SDC's `-period 8.0` as 8 ps, and mapped
against the typical view, which is about twice as fast as the slow one (3.53 ns against
7.21 ns on the same path of the final design).

**Fix.** The derate is set in the SDC (`flow/dll_logic.sdc`), so every repair in the flow
works against the timing the figures are read with, and ABC gets a target of 2.7 ns
(`ABC_CLOCK_PERIOD_IN_PS` in `flow/config.mk`). Both changed in one run, so their shares are
not known. Worst setup slack with the derate: 0.700 ns at the slow corner
(`signoff sim signoff/impasta.toml flow`, branch flow4, 2026-12-21, routed layout with
extracted parasitics).
