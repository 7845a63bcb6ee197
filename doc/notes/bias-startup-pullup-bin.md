# bias: start-up pull-up outside the ss model bins

**Seen.** The first cut of `dll_bias` pulled the start-up node `st` high with one long, narrow
PMOS (`pfet_01v8` W = 0.42 um, L = 20 um). At tt and ff it simulated; at ss (125 C, 1.71 V) the
run stopped before the operating point: "Fatal: Pclm = -0.00102 is not positive" (BSIM4
parameter check). A one-device check at ss showed the same fault for W = 0.42 L = 20 and
W = 1 L = 8; W = 0.42 with L = 4 or 8 passes.

**Cause.** The kit's pfet_01v8 bins give a negative Pclm at the ss corner for long channels at
small and medium widths; the geometry was legal but outside what the ss model can evaluate.

**Fix.** Two `pfet_01v8` W = 0.42 L = 8 in series (`xms1a`, `xms1b`) give the same weak pull-up
(under 2 uA). Rule kept for the other blocks: no pfet_01v8 longer than 8 um.

**Run.** /work/runs/cp, one-device op checks at ss; then `benches/bias_startup.sp` at tt, ss, ff
(starts on both ramps at every corner; figures in doc/blocks/cp_bias.md).
