# vbuf: short tail cascodes leaked common mode at the long end

**Seen in.** DC operating points at tt (run folder `/tmp/bufrun`, `op2.py`, vd = -0.33 V at
±20 mV of common mode): with 0.5 um cascodes the two tails together moved 1.0 uA/V with the
common mode, against an I1 slope of ~9 uA/V where the span's long end is read (10 % of the
steepest slope). The common-mode ratio there was 0.094 (ss) and 0.075 (tt).

**Cause.** At the long end I1 = Ta + Tb - Ioff: every change of the tails reaches I1 in full,
while I1's slope has fallen to a tenth. A 0.5 um cascode gave the tails' drains only ~16 times
less movement than its own source.

**Fix.** Cascodes at L = 1 um: ratio 0.065 / 0.061 / 0.059 at ss / tt / ff in the same decks.
