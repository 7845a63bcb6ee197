# line: control-buffer pole below 5x the loop bandwidth

**Seen in.** AC run `pole.sp` (run folder `/work/runs/line`): buffer with the 17 cells of the
line on vctrl and vctrlb, small signal on vd. -3 dB of vctrlb / vctrl, final circuit:
at vd = 0: 106/68 MHz (tt), 79/53 (ss), 134/85 (ff); at vd = +0.45 V (0 %): 35/32, 35/31, 34/33;
at -0.45 V (100 %): 263/133, 149/77, 455/213. Target: >= 125 MHz (5 x 25 MHz). An earlier cut
with a W = 4 / L = 1 I1 mirror had 158-294 / 72-124 MHz at vd = 0; widening that mirror to
W = 16 / L = 2 (needed at ss, see line-buffer-headroom.md) cost about a third.

**Cause.** vctrl carries 17 I2 tails (W = 4, L = 1), the I2 diode, the I1 copy and the drains of
the 100 uA pmos source (5 x W = 15.7, L = 2), and reaches vd only through the vctrlb path (two
poles in cascade). The I1 mirror's diode node carries W = 16 + 16 + 8 um of L = 2 pmos. At the
short end I1 is 7-12 uA, so the I1 diode's gm is small.

**Fix (not done).** Cascoded, smaller pmos mirrors (the Vsd mismatch the wide devices fix then
disappears), smaller tail devices (fewer femtofarads per cell on vctrl and vctrlb), and an I1
floor near 10-15 uA at the short end. Left open; the loop model should take the measured poles.
