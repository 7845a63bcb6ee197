# Started-in-lock pre-run: read before the line had warmed up

**Seen in.** The first `jitter` run at tt (`signoff sim signoff/impasta.toml jitter --corner
tt`, branch inlock, 2026-12-20, schematic). The pre-run read its first control point on the
second ext_clk edge after the operating point. In the main run, with the codes it chose
(inverted, 13 taps) and pd_en still low, the edge error climbed from +17 ps to +56 ps over
cycles 2 to 8 while vd and the pump's common mode stood still (-12.2 mV, 800.2 mV). In the
pre-run itself tap 8's delay rose 1,728 → 1,742 ps over cycles 2 to 5 at vd = +150 mV, and
the whole path 2,373 → 2,404 ps over four cycles after the centring pulse.

**Cause.** The line's delay settles over the first cycles of switching, after a DC operating
point with the clock still. A reading on the second edge took the delay some 40 ps short at 13
taps, and the preset vd was off by that much.

**Fix.** The first reading waits 8 cycles of switching (`WARM_CYCLES`), and every later
reading two cycles after its own step. The main run still starts from the operating point;
the loop takes up what is left of the warm-up after pd_en rises.
