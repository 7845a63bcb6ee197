# line: delay supply sensitivity (first cut over budget, now inside)

**Seen in.** `psr.sp` (run folder `/work/runs/line`): `line_tune`'s circuit at tt, vd = 0,
vdd of line and buffer and the ideal CML input levels at 1.782 and 1.818 V, ideal 20 uA ib.
Cut with W = 4 / L = 1 pmos copies of ib in the buffer: 231.60 -> 233.09 ps per cell,
0.041 ps/mV per cell, about 0.45 ps/mV for 2.5 ns of line (budget for the whole path: 0.3).

**Cause.** The buffer's pmos copies of ib ran near triode (Vsd 0.58-0.66 V against their diodes'
1.06-1.16 V), so I1 and I2 followed vdd.

**Fix.** Those copies at L = 2 um and low density (W = 16 per 20 uA): 229.15 -> 229.64 ps,
0.014 ps/mV per cell, about 0.15 ps/mV for 2.5 ns of line. Not yet checked at ss/ff, nor with the
real `dll_bias` current (an ideal source here).
