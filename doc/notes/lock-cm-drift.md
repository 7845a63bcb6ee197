# Loop at lock: the pump's common mode drifts and rings, and the line follows it

**Seen in.** The started-in-lock run at tt, 400 MHz, default tolerances
(`benches/tolerance.py` run by hand in the `jitter` bench's tt environment, branch inlock,
2026-12-20, schematic; codes 9 taps, no inversion). The pump's capacitors start at vcm
(800.2 mV); their common mode falls to 763.2 mV in 128 cycles, turns, and rings by about 1 mV
on a 6-12 cycle period while it creeps back up (768.8 mV at cycle 198). The edge error follows
it: -30 ps while the common mode falls fastest, -2 ps where it turns, then between -3.4 and
-9.5 ps. The means of three successive 32-cycle windows were -21.0, -6.4 and -6.1 ps at cycle
198, so the run had not settled to R3's 1 ps after 200 cycles, where 5/β asks for 45.

**Cause.** Two faults meet. The pump holds its common mode only through the CMFB, which acts
during the pulses (about 440 ps of up and dn a cycle at lock), so the common-mode loop is slow
and underdamped and settles well below vcm. The control buffer then reads the common mode
(design review L4): at 9 taps the delay moves +5.1 ps per mV of common mode against -2.81 ps
per mV of vd, so every mV of common-mode movement is a 5 ps step that the loop must take out
with vd.

**Fix.** Belongs to the control buffer (L4: its common-mode response at most a tenth of its vd
response) and to the pump's CMFB (hold the common mode between pulses). Until then the
started-in-lock benches settle slowly or not at all within their cycle limits and say so in
`settle_ps` and `settle_cycles`; none eases its settling test.

**After the new buffer.** With the new control buffer merged, `spe` at tt (2026-12-21) still
saw the common mode fall from 800 to 778 mV over 177 cycles, but vd held within 0.1 mV over the
last 64 cycles and the loop settled in 143 cycles. The pump's slow common-mode loop is still
there and still below vcm.
