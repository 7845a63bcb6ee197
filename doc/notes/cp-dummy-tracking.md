# cp: pulsed up/dn mismatch at the ends of the output range

**Seen.** With the first sizing, `benches/cp_char.sp` (500 ps pulses swept over the range) gave
Icp flat to 0.3 % in DC, but pulse by pulse the UP charge fell and the DN charge rose as vd went
positive (and the reverse below zero): up/dn mismatch of 2.3 % (tt) and 5.7-6.2 % (ss) in the
band |vd| = 0.3..0.5 V, and a drift in reset-only cycles at vd = +0.44 V worth 6.9 ps (tt) and
12.5 ps (ss) of a 40 uA pulse.

**Cause.** Charge sharing was meant to be removed by steering each idle source into a dummy node
that follows its output. At the range ends the followers did not follow: the PMOS-input
follower (20 uA tail, W4 L1 inputs) ran out of headroom at vcp_p = 1.0 V with vdd = 1.71 V, and
with the 0.2 pF holding caps each pulse swung the dummy node by up to 0.2 V. A source's cascode
drain then jumped by the dummy-to-output difference at each switch-over; the switch drop
(0.18 V for the W2 PMOS switch at 40 uA) had already pushed the PMOS cascode into triode, so the
jump reached the source's own drain (a ~100 fF node) and the current settled over ~0.3 ns. The
error has the sign of the output's distance from the centre, hence opposite for UP and DN.
Tried and rejected on the way: smaller switches (worse, -22 % at ss), skewed make-before-break
drivers and cross-coupled NOR/NAND make-before-break drivers (no gain: dead time was not the
cause).

**Fix.** Followers with W16 L1 lvt inputs (near weak inversion, lower |Vgs|), a 40 uA tail and
W4 loads; 0.5 pF holding caps; steering switches W4 (P) and W2 (N) for half the drop.
Result (`benches/cp_char.sp`): up/dn mismatch over the span's outer parts (0.2 < |vd| <= 0.4 V)
-0.60/+0.66 % tt, -1.26/+1.52 % ss, -0.66/+0.57 % ff (limit 2 %); reset-only drift at
vd = +0.45 V 3.2 ps tt, 6.0 ps ss. Still open: at the range ends beyond the span
(0.4 < |vd| < 0.5 V) the mismatch is 2.4-2.6 % at tt and 3.9-4.2 % at ss, the same mechanism
(follower headroom at vcp = 1.01 V, vdd = 1.71 V). A rail-to-rail follower input or lower
switch drop would be the next step.

**Run.** /work/runs/cp: quick pulse decks (quick*.cir, ss) for the variants, then
`benches/cp_char.sp` at tt, ss, ff.
