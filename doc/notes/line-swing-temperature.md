# line: swing reference drifts 0.15 V over temperature

**Seen in.** Hand runs of the replica's swing reference alone with an ideal 20 uA (deck
`vref.tpl`, run folder `build/hand` of the line worktree, 2026-12-20, schematic): vdd - vref
fell from 0.486 to 0.335 V (tt), 0.569 to 0.413 V (ss) and 0.403 to 0.260 V (ff) between -40
and 125 C. With the line at ff, 125 C and 20 uA (deck `tunei.tpl`) tap 16 swung 0.28 V at
every point of the span. The three sign-off corners pair ss with 125 C and ff with -40 C, where
the diode's temperature and process shifts cancel, so the first cut looked flat (0.395-0.413 V).

**Cause.** The drop came partly from a weak-inversion `pfet_01v8_lvt` diode (W = 40 um at
20 uA), whose Vsg falls about 1 mV/K. The line rows are now read at both temperature ends of
every corner.

**Fix.** The diode's voltage is replaced by the difference of a regular and an lvt pfet's Vsg
at the same 20 uA (a diode, then an lvt follower on its own well). That difference moves less
than 3 mV from -40 to 125 C; it falls at ss and rises at ff (0.40 / 0.46 / 0.51 V), which the
resistor term, rising with the res corner, offsets. With R1 = 6.5 um and R2 = 4.5 um of
xhigh_po (0.69 um wide), vdd - vref = 0.43-0.45 V at every corner and temperature with 20 uA
(deck `vref2.tpl`), and 0.395-0.415 V with the bias 15 % low.

**Second part.** At ss, -40 C the taps still swung 0.33-0.35 V against a 0.425 V reference.
The replica's sink ran 51.8 uA against the cells' 98.7 uA (its drain sits higher than the
reference diode's, and the cells' tails are near the edge of saturation there): the cells
swung 10 % under vref (static deck `op_ss.sp`: 0.387 V against 0.432 V). The sink was narrowed
from W = 5 to 4.8 um and vref raised by 4 %: tap 16 then swings 0.352-0.390 V at ss, -40 C
and 0.46-0.47 V at ff, -40 C at the short end (deck `tunei.tpl`, line and buffer, ideal
20 uA). The tap swing still spreads more than the reference over process, which the replica
fed from the buffer's Ibias mirror (L5) should narrow.
