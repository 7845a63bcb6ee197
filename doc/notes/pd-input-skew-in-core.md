# Detector input skew in the core: 13.5 ps against a 10 ps budget

**Seen in.** `signoff sim signoff/impasta.toml spe --corner tt --samples 0` (branch inlock,
2026-12-20, schematic, circuits before the new buffer, line and window were merged), last 32
of 113 cycles: the detector's two input inverters took 13.5 ps longer on the `int_clk` side
than on the `ext_clk` side, from each port's vdd/2 crossing to `xcore.xpd.fbi` and
`xcore.xpd.refi`. The detector's own bench, with 50 ps edges on both inputs, gives 0.03 ps.

**Cause.** In the core the two inputs do not rise alike. `int_clk` carries the port's 50 fF,
the 15 fF wiring estimate and the window's and detector's inputs, and rises in 66 ps (20-80 %);
`ext_clk` from the bench's driver (two kit inverters, 4/8 um last stage) rises in 43 ps. The
first inverters switch later on the slower edge. The loop aligns the flops, so the ports end
13.5 ps apart, most of the -22 ps static offset at tt.

**Fix.** Not made here. Feeding the detector's fb input from its own copy of the output
buffer's last inverter, which does not carry the port's load, would make the two edges alike;
the skew would then still follow the edge that the customer's driver gives `ext_clk`, which
the datasheet must state with the offset.
