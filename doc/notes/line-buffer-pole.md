# line: control-buffer pole below 5x the loop bandwidth

**Seen in.** AC runs of the buffer with the 17 cells of the line on vctrl and vctrlb, small
signal on vd, -3 dB of vctrlb / vctrl. First buffer (run folder `/work/runs/line`, `pole.sp`):
at vd = 0 106/68 MHz (tt), 79/53 (ss), 134/85 (ff); at the short end 31-35 MHz; at the long end
133-455 MHz. Present buffer (run folder `/tmp/bufrun`, `pole.py`, branch buf, 2026-12-20): at
vd = 0 75/56 MHz (tt), 63/47 (ss), 89/67 (ff); near the short end (tt, vd = +0.35 V, I1 about
7 uA) 24/22 MHz; near the long end 224/79 (tt), 100/56 (ss), 251/89 (ff). Target: >= 125 MHz
(5 x 25 MHz). Not met.

**Cause.** vctrl carries 17 I2 tails (W = 4, L = 1), the I2 diode, the I1 copy and the drains
of the 100 uA pmos source, and reaches vd only through the vctrlb path (two poles in cascade).
At the short end I1 is small, so the I1 diode's gm is small. The present buffer adds the
follower and pair nodes and a wider I1 mirror, and lost about a quarter at the centre.

**Attempts.** (1) I1 mirror W = 4 / L = 1 (158-294 / 72-124 MHz at vd = 0) was in triode at ss;
(2) W = 16 / L = 2 fixed that at a third of the bandwidth; (3) the present W = 32 / L = 1 mirror
keeps the pair's drain headroom (L4) at about the same gate area.

**Next.** Diodes k times the cells' tails with k times the current (gm up by k, the load
capacitance nearly unchanged), or I2 driven straight from the pair's other branch so that the
two poles stand side by side instead of in cascade. The loop model should take the measured
poles.
