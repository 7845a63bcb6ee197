# dll_rx: falling-edge delay 78 ps against 45 ps rising, vref at vdd/2

**Failure.** The receiver's first stage compares clk (0 to vdd) with vref. With vref = vdd/2
the clk-to-output delay was 45 ps for a rising clk and 78 ps for a falling one (tt, 400 MHz,
50 ps edges). A first step to 0.57 vdd still gave 51/65 ps at tt and 54/80 ps at ss. Not a budget row, but the 33 ps reach the line as duty
distortion (1.3 % of a 400 MHz period).

**Cause.** With clk low the vref-side device carries the tail, and its source (the pair's
common node) sat at 0.18 V: the tail (nfet_01v8, L = 1 um) was in triode. And on every
falling clk that common node has to slew from vdd - Vgs down to vref - Vgs (about 0.75 V on
the tail drain's capacitance) with only the tail current, while a rising clk drives it up
with the full gate overdrive.

**Fix.** vref raised to 0.66 vdd (xhigh-poly divider 12:23): the common node stays clear of
the tail's saturation limit and swings less. Rising/falling delays 56.2/56.6 ps tt,
60.5/64.6 ps ss, 53.4/53.0 ps ff (rx_only.sp, 50 ps edges). The vref offset moves the two
crossings of a slower clk apart, so the balance holds for edges near 50 ps. Tried and
dropped: a complementary CMOS drive (one and two inverters) made it 92-150 ps with the same
asymmetry; a shorter tail (L = 0.5 um) changed little.

**Run.** /work/runs/path: rx_only.sp, rx_v2.spice.
