# cp: up/dn mismatch at the line's span ends, ss

**Seen.** `benches/cp_char.sp` at ss after the Icp trim (run cp2): up/dn mismatch of the pulses
whose mid-point lies at 0.40 < |vd| <= 0.45 V is -2.80 % (vd > 0) and +3.31 % (vd < 0), over the
2 % limit. The line's span is vd = -0.45..+0.45 V (doc/blocks/line.md), wider than the band the
bench calls the span (|vd| <= 0.4 V, where ss gives -1.22 / +1.35 %). Not caused by the trim:
the untrimmed pump (run cp) gave -3.52 / +3.73 % in the same band. tt (-1.11 / +1.12 %) and ff
(-0.23 / +0.15 %) meet 2 % there.

**Cause.** The dummy nodes do not sit at their outputs during the bench's sweep, which runs
28-56 pulses of one direction in a row. In a train of UP pulses, dum_p falls 50-90 mV below vcp_p
(N2 keeps drawing from dum_p while P1 is on vcp_p, 20 % of each cycle, and the follower does not
make it up between pulses); in a DN train it rises as far above. The error is set by the train's
direction, not by vd, and near the top of the range (vcp_p ~ 0.97-0.98 V at vdd 1.71 V, where the
PMOS source, its cascode and switch have the least headroom) each pulse's charge depends on it:
UP pulses at vd ~ +0.43 V come late in an UP train (dum_p - vcp_p ~ -80 mV, 43.7 uA), DN pulses
at the same vd come just after the turn (+55 mV, 45.1-45.3 uA). Measured with the bench's
transient and the dummy nodes written out (run cp2, probe_ss.sp).

**Check near lock.** With UP and DN pulses alternating (as near lock), at ss with vd held at
+0.43 V and -0.43 V by a pre-train: mismatch -1.38 % and +1.26 % (dum_p within -42..+34 mV of
vcp_p), and -0.03 % at vd = 0 (run cp2, alt_ss.sp, 20 + 20 pulses, first 10 skipped). So the
pump meets 2 % at ±0.43 V in the state that sets the static phase error; the bench's figure is
what a long one-sided pulse train (acquisition) sees.

**Fix (not done; not within the trim task).** Either hold the dummy nodes closer in one-sided
trains (a follower with more gm or a class-AB output, so it sources and sinks the 8 uA average
that a train leaves on the dummy node), or give the PMOS source more headroom at the top of the
range (lower switch drop, cascode gate vpc moved down) so the current cares less about the drain
step. Also wanted: the bench to report the mismatch over the line's span (|vd| <= 0.45 V) and
with alternating pulses at held vd, beside the one-sided sweep.

**Run.** /work/runs/cp2: cc_ss.sp (= benches/cp_char.sp at ss), bands.py on its cp_pulses.dat;
probe_ss.sp (same deck, dummy nodes written); alt_ss.sp with alt.py.
