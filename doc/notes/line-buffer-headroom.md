# line: control buffer lost current (tails in triode, sum I1 + I2 short)

**Seen in.** `dll_vctrl_buf` DC sweep and operating point (run folder `/work/runs/line`,
`buf_dc.sp`, `buf_op.sp`), first cut: I1 reached only 34.6 uA of 45 at vd = -0.6 V, and
I1 + I2 was 86.6 uA at vd = 0 (tt). Second cut: sum 93-97 uA at ss in `benches/line_tune.sp`
(tap 16 swing 0.345-0.353 V at ss).

**Cause.** (1) The steering pair (lvt) has Vgs about 0.5-0.66 V at vcp = 0.575-0.8 V, so its
sources sat at 0.04-0.14 V, below what tails at the reference's density (Vdsat 0.24 V) need.
(2) The fixed share of I2 and the pair's other branch went through separate mirrors. (3) The
pmos copy of Ibias (W = 2, L = 1 per 20 uA) ran at Vsd 0.66 V against its diode's 1.06 V:
-7 % at ss.

**Fix.** Tails mirror a 4x wider diode (Vdsat about 0.13 V); I2 is a fixed Ibias into vctrl less
a copy of I1 (I1 + I2 = Ibias up to one mirror error each); the pmos copies of ib run at
L = 2 um and low density (W = 16 per 20 uA), and the I1 mirror W = 16 / L = 2 (its W = 4 / L = 1
output was in triode at ss, -11 % of I1). Result in `line_tune`: I1 + I2 = 98.9-100.5 uA (tt),
98.1-100.0 (ss), 100.1-101.4 (ff); tap 16 swing at ss 0.358-0.378 V.

**Still open.** At the short end at ss the tails' drains sit at ~0.04 V (triode), so I1 floors
at 12 uA instead of 7-9 uA (see line-fine-reach-ss.md).
