# div8: divides by 4 at 100 MHz at ff, 125 C

**Seen.** At the ff_hot crossing (ff, 1.71 V, 125 C, passives low) the divider's bench
(`benches/div8.sp`) read clk_div's rising edges 40 ns apart for a 100 MHz ext_clk, a division
by 4, so `div8.ok_100` = 0. At 1 GHz it divides by 8 (periods 1.000 of 8 T, duty 0.506), and
four copies started from different node states all divide by 8 there. The other three
crossings pass at both frequencies. Run `signoff sim sweeps/crossings.toml bias div8 pump
--corner ss_cold,ff_hot,ss_rc_low,ff_rc_high -j 1`, branch cross5, 2026-12-21, schematic.
A copy of the deck with the slow clock at 250 MHz (the DLL's lowest frequency) divides by 8 at
ff_hot (run folder `build/cross/div250`, not committed).

**Cause (our reading, not probed).** The stages are dynamic TSPC toggles with no keepers. The
last stage is clocked by q2, which at 100 MHz stays low for 20 ns, and the stage's precharged
and held nodes (n2, qb) must keep their charge for that long. Fast NMOS at 125 C leak them away
within it, so the stage follows its clock instead of toggling. The comment in
`spice/dll_div8.spice` that 20 ns is far under the leakage time was checked at ss 125 C and
ff -40 C only.

**Fix (not done in this task).** Keepers (a weak feedback inverter) on n2 and qb of the second
and third stages, or static flops there, since their clocks are slow and the power is small.
The first stage, clocked at ext_clk's rate, needs none.
