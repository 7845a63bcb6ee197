# line bench: the sampler sweep missed early's zero

**Seen in.** The line bench at ff, 125 C with the bias branch's `dll_bias` (`signoff sim
signoff/impasta.toml line --corner ff --at temp=125 --out build/prevA`, 2026-12-20): "sampler
reads 1 over the whole sweep (44 to 684 ps)". The sweep was meant to start 60 ps before
ext_clk's edge.

**Cause.** The sampler run placed ext_clk's edges from the table's delay at the centre,
measured at 500 MHz, but ran at D / m (2.64 ns there). At ff, 125 C the centre lies at 72 %
of the span, close to the latch, where a cell's delay grows with the time it has had to settle:
the line was 104 ps slower at the longer period.

**Fix.** A short run at the sampler run's own period, Vctrl centred, measures the delay there.
A first try also moved the period near 2 ns from above or below (m = round(D / 2 ns)): at
1.76 ns (570 MHz) the cells near the latch dropped edges and the delay read a period long
(6.94 ns against 5.28 ns). The period is now D / m with m = floor(D / 2 ns), never shorter
than the table's 2 ns.
