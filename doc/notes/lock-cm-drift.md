# Loop at lock: the pump's common mode drifts and the line follows it

**Seen in.** The started-in-lock runs at tt, 400 MHz (`benches/tolerance.py` run by hand in
the `jitter` bench's tt environment, branch inlock, 2026-12-20, schematic; codes 9 taps, no
inversion). The pump's capacitors start at vcm (800.2 mV) and the common mode of vcp_p and
vcp_n falls to 779.5 mV over 200 cycles, still falling 0.02 mV a cycle, with a time constant
of about 115 cycles. vd follows it down (+69 → +44 mV) and the edge error creeps from -17.5 to
-13.9 ps. Three successive 32-cycle means agree within 1 ps only after about 150 cycles, so
every started-in-lock bench needs 150 cycles or more to settle where 5/β asks for 45.

**Cause.** Two faults meet. The pump holds its common mode only through the CMFB, which acts
during the pulses (about 440 ps of up and dn a cycle at lock), so the common mode settles
slowly to a level below vcm. The control buffer then reads that drift (design review L4): at 9
taps the delay moves +5.1 ps per mV of common mode against -2.81 ps per mV of vd, so the loop
has to move vd by 1.8 mV for each mV the common mode falls, and it lags the drift by about
30 ps per mV a cycle of drift rate.

**Fix.** Belongs to the control buffer (L4: its common-mode response at most a tenth of its vd
response), and a common mode that the CMFB holds between pulses would help as well. Until
then the benches settle slowly and say so in `settle_cycles`; none eases its settling test.
