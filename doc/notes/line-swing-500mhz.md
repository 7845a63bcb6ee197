# line: swing lost at 500 MHz with twice-minimum-length pairs

**Seen in.** `benches/cell_sweep.sp`, tt, cell with input pair W = 4, L = 0.3 and cross-coupled
pair W = 8, L = 0.3 (lvt loads already in): swing 0.348 V at I1 = 0.5 Ibias and 0.305 V at
0.6 Ibias, below 0.36 V; with 30 fF added to reach 300 ps, 0.26 V at I1 = 0.5 Ibias.

**Cause.** With the load fixed at 0.4 V / 100 uA = 4 kohm, every femtofarad on the outputs
slows the edges; the delay that I1 adds near the latch point comes with slow transitions, and
at 500 MHz (1 ns half period) the output no longer settles.

**Fix.** Both pairs at minimum length (0.15 um), same W: 0.368 V at 0.55 Ibias (tt), and the
cell latches only at 0.65 Ibias. The delay comes from the latch, not from capacitance. Cost:
more flicker noise and mismatch per cell than the "twice minimum length" guideline; speed
does not allow it here. td_c stays near 200-230 ps rather than the 300 ps aim.
