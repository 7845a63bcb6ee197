# dll_cml2cmos: first cut 245-263 ps against a 200 ps budget

**Failure.** The first cut was a rail-to-rail OTA (pair, two pfet diodes, two pfet copies and
two nfet mirrors giving complementary nodes x and y), an inverter on each, a weak
cross-coupled inverter pair between them to equalise the edges, and an output inverter:
duty 50.03 % but 263 ps at tt (500 MHz, 80 fF), 245 ps after resizing. Breakdown at tt: input
to x 97-110 ps, x to the first inverter's output 55-65 ps (the cross-coupled pair holds the
fast side until the slow side arrives), then 60-75 ps to the output.

**Cause.** SKY130's FO4 delay is 55-67 ps at tt (measured, fo4.sp); every inverter and every
mirror in series costs that order. The duty corrector added a stage and slowed both sides to
the slower one. Raising the mirror gain does not help: the diode node then carries the
larger copies' gates and slows down as much.

**Fix.** A five-transistor amplifier (pair, one pfet diode, its 1:1 copy into the in_p-side
drain x) after the level-shifting followers, and a single inverter from x to the output.
x is pulled down directly by the pair and up through one mirror, so its edges differ by a
few ps; measured duty 49.3-50.2 % at 250 and 500 MHz over tt, ss, ff without a corrector.
Tail 480 uA. Delay: 140 ps tt, 183 ps ss, 124 ps ff (c2c_only.sp).

**Run.** /work/runs/path: c2c_only.sp with the variants c2c_v2.bak (dual OTA), c2c_v3.spice,
c2c_5t.spice; benches/path_char.sp for the figures in doc/blocks/path.md.
