# Started-in-lock benches: beta from the pump's code current settled too early

**Seen.** The started-in-lock benches take the loop's per-cycle gain as 2 Icp |gain| / C with
Icp fixed at 40 µA, the pump's current before it followed the tap code. At 5 taps the pump now
runs about 144 µA, so the benches read beta 3.6 times low and size their settling windows
(5/(3 beta), first test after 5/beta) from it. Taking Icp from the code instead (720 µA / k,
40 µA at 16 taps) gave, on the supply bench at tt (`signoff sim signoff/impasta.toml supply
--corner tt`, run folder `/work/runs/m5`, 2026-12-21, extracted line): beta 0.157, windows of
11 cycles, settled at 64 cycles, `sij_pp_ps` 6.30 ps, but `quiet_pp_ps` 9.09 ps, against
0.70 ps when the same bench settled at 136 cycles on 40-cycle windows (commit 042ea2e, run
folder `/work/runs/m2`). The power bench at tt settled at 60 cycles (12.87 mW).

**Cause.** Not established. The pump's common mode has a slow P trim besides its continuous
correction; 11-cycle windows can agree within 1 ps while the trim still moves the edge, and
the common-mode test reads the outputs' common mode, not the trim.

**Fix.** Not made: the change was reverted, so the benches keep beta from 40 µA and their
longer windows. The 60-cycle bar (`settle_60_cycles` in `signoff/pending`) stays open until
the settling test also covers the pump's trim.
