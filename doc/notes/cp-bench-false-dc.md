# cp bench: a false DC solution with the outputs below ground

**Seen.** `benches/cp_char.sp`, DC part, tt and ff: at vd = +-0.5 V the sweep reported
Icp = 243 uA and a pump supply current of -13 mA; at ff the transient that followed started
from the same state (every node negative, vcm = -0.78 V) and the pulse figures were void
(Icp 4 uA, CM error 310 mV). ss was clean.

**Cause.** The bench held the outputs at a *copy* of the bias's vcm node +- vd/2. That closes a
loop: vcm -> copy -> vcp_n -> off centring switch -> vcm. With vcp_n pushed below ground the
centring nfet (gate at 0 V) turns on and pulls vcm down, which pulls vcp_n further down: a
second, unphysical DC solution that Newton found from the sweep's end points. The transient then
inherited it as its starting guess. The first variant of the bench (outputs floating in common
mode behind 1 Tohm) failed the same way.

**Fix.** The outputs are held at an ideal source at vcm's nominal value (4/9 vsup) +- vd/2; the
pump's vcm pin still comes from dll_bias. Not a circuit fault: the outputs cannot leave 0..vdd
in the loop.

**Second case, same bench.** With that fixed, the continued dc sweep at ff still jumped to a
false solution with both PMOS sources off (P1 = P2 = 38 pA) over vd = 0.15..0.35 V upwards, and
over the whole sweep downwards from +0.5 V; a fresh operating point at any of those vd is normal
(sources on, dummies within 10 mV of the outputs), and the pulsed transient, which sweeps the
same range, is normal at ff. Fix: the DC part takes a fresh operating point at each vd (21
points, `destroy` between them) instead of a continued sweep.

**Run.** /work/runs/cp, dbg.sp (operating point and a 5-point sweep at tt), then
`benches/cp_char.sp` at tt, ss, ff.
