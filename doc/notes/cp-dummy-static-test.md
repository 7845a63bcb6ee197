# cp: a static UP test starves the dummy nodes

**Seen.** The first DC bench held up = 1 (or dn = 1) statically with the outputs forced over
0.55..1.05 V. It read Icp = 31 uA at vd = 0 and currents of -5000 % at the ends: nonsense.

**Cause.** Each dummy node carries one source's idle current into the other's (P1 -> dum_p -> N2).
With up held, P1 leaves dum_p while N2 still draws 40 uA from it; the unity follower that holds
dum_p has a 20 uA tail and cannot carry 40 uA for ever, so dum_p collapses, N2 and P2 leave
saturation and the common-mode sense (taken between dum_p and dum_n) goes wrong with them. In the
loop UP and DN are pulses (reset 100 ps, lag at most about one cell delay, ~0.5 ns) and the 0.2 pF
holding capacitors ride them out; a static test is not a state the pump meets.

**Fix.** The bench's DC part holds up = dn = 1 (every source on its output, dummies idle, as in
the PD's reset pulse), and reads each source's current at its device: Iup = (P1 + N1)/2, Idn = (P2 + N2)/2 against vd. Icp in real operation comes from the
transient part: 500 ps pulses swept over the whole range, vd sampled between pulses.
Limitation kept: a UP or DN pulse held for more than a few ns lets the dummy node drift (by about
0.1 V/ns); the pump recovers in a few cycles after it ends.

**Run.** /work/runs/cp, `benches/cp_char.sp` at tt, ss, ff.
