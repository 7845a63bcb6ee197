# model: the first edge died at the line's long end and D_16 read one period long

**Seen in.** `benches/model_bench.py`, taps deck, tt (`signoff sim signoff/impasta.toml model
--corner tt`, branch model, 2026-12-20, first run). At vd = -0.45 V (100 % of the span) tap 16
read 8,161 ps against 5,692 ps at -0.30 V, and the steepest loop gain at 16 taps came out as
beta = 0.8 (`bw_ratio_span_max` = 0.127).

**Cause.** The line starts from its operating point, and at the long end of the span at
500 MHz the first ext_clk edge dies after tap 14: taps 15 and 16 and int_clk never see it. The
reader paired the n-th rising edge of every tap with ext_clk's n-th, so tap 16's delay was
taken from the next ext_clk edge, one period (2 ns) late.

**Fix.** The reader (`model/fit.py`, `tap_delays`) follows one ext_clk edge down the line:
tap 1's first edge after ext_clk's third, then each tap's first edge after the tap before (a
cell delays by less than a period), then int_clk's first edge after tap 16's. Second run, same
command: D_16 = 6,161 ps at -0.45 V, `bw_ratio_span_max` = 0.037. The dead first edge itself is
the line's start-up from an operating point at the latch-prone end (R7) and does not occur in
a running loop, where every edge follows a full-swing one.
