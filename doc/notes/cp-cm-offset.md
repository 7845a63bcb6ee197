# cp: standing common-mode offset from the sources' diode ratio

**Seen.** DC part of `benches/cp_char.sp` at tt, first cut: the outputs' common mode settled
13 mV below vcm at vd = 0 (21 mV at worst over vd), and the pulsed run showed a 7 mV CM error.

**Cause.** The CMFB pair's vcm-side diode (the PMOS sources' master) was the sources' unit,
W16 L2, at 10 uA. It runs at |Vds| ~ 0.7 V, the cascoded sources at ~0.3 V, so with the pair
balanced the sources gave 36.3 uA against the sinks' 39.1 uA; the loop had to unbalance the
pair by ~0.6 uA to close the gap, which costs a CM offset of gap / (4 gm).

**Fix.** Both load diodes narrowed to W15 L2 (the sources' 7 % shortfall), and the pair widened
to W8 L1 for more gm. DC CM offset now 9 mV worst over vd, pulsed CM error 3 mV at tt.

**Run.** /work/runs/cp, `benches/cp_char.sp` at tt (before and after).
