# Started-in-lock settling test: the first check never had its 96 edges

**Seen in.** The first spe sample at tt with the warm start (`signoff sim sweeps/rows.toml spe
--corner tt --samples 8 -j 1`, branch inlock4, 2026-12-21, schematic). Its three windows at
96 cycles agreed within 0.15 ps, yet it settled at 111 cycles. Every started-in-lock run so
far settled at 111, 127, 143 or 223 cycles, one short of a multiple of 16.

**Cause.** pd_en rises half a period before an ext_clk source edge, so after n cycles the run
ends half a period after the source's n-th edge. The port's edge comes a driver delay (about
120 ps) after the source's, and `edge_errors` keeps only edges a half period before the run's
end, so the check after n cycles reads n - 1 edges. At 96 cycles that is 95, fewer than the
three windows need, and the first check that can pass is the one at 112 cycles (111 edges).

**Fix.** `Locked.margin` runs the first check that much past its cycles, and every later check
keeps the offset. The warm start sets it to a quarter period and can settle at 96 cycles. A
test of a loop settled from its first edge reads 111 cycles at no margin and 96 at a quarter
period. The cold start keeps a margin of 0, so power, jitter, supply and pullin250fb read as
before, each settling up to one check later than it needs.
