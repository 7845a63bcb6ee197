# line: fine reach short at ss (long end of the span)

**Seen in.** `benches/line_tune.sp` at ss (125 C, 1.71 V, res/cap high): td(80 %) = 1.16 td_c
and td(100 %) = 1.23 td_c against >= 1.25 and >= 1.4 (second cut); after the I1 mirror fix,
1.21 and 1.31, with tap 16 at 0.358 V at 100 %. tt (1.29, 1.43) and ff (1.35, 1.48) pass.

**Cause.** The buffer's I1(vd) was compressed at ss: 12.2 uA at vd = +0.45 V and 51.8 uA at
-0.45 V, against 9.0..56.5 uA at tt. At the long end the I1 mirror's output device was in triode
(its W = 4 / L = 1 diode needed Vsg 1.16 V at 58 uA), -11 %: fixed with W = 16 / L = 2 (now
12.0..54.8 uA). At the short end the tails are in triode (sources at 0.04 V), so I1 floors at
12 uA. The degeneration resistor is also 15 % high at ss (less gain), and the cell at ss has a
flatter top: 1.4 td_c would need I1 about 0.57 Ibias, where the ss swing is already 0.35 V.

**First fix (done).** A linear buffer (degenerated symmetric pair, clamps 0 and 0.45 Ibias)
failed everywhere at the short end (td(0 %) 0.61-0.68 td_c, td(20 %) 0.78-0.82 td_c), because
delay versus I1 is convex. The unequal pair with a square-law device (concave I1(vd)) fixed
tt and ff.

**Not fixed.** Tried for ss (DC sweeps only, `bufy` runs): wider XP1 (W = 32) with 2x lower-density
tails moved the short end up to 16-23 uA (worse); larger degeneration (l = 4.5) lowered the long
end. Next step: a temperature-compensated long-end clamp (XP2 as a regular nfet of higher
threshold, or a cut-off driven from the pump's vcm), then re-centre. Target left open.
