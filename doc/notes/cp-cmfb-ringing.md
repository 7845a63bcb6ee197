# cp: the first continuous common-mode loop rang

**Seen.** The first continuous correction (a 20 uA NMOS pair; on the vcm side a 2.5 uA diode
beside a fixed 7.5 uA source, mirrored 1:2 by W4 L4 devices into 5 uA sources on each output)
rang after a 100 mV common-mode kick: +86, +56, +16, -22, -49 mV at 8-cycle steps, a period of
about 65 cycles at 400 MHz, and never settled within the bench's 40 cycles. The bench read a
common mode of -57 mV at lock (tt, -40 C).

**Cause.** The diode node carried 2.5 uA into about 0.7 pF of gate, a pole near the loop's own
unity-gain frequency, with the two 2 pF loop capacitors as the loop's integrator.

**Fix.** A 40 uA pair, the diode at about 9 uA beside a fixed 11 uA, and correction devices of
W6 L2 copied 1:1 (7.5 uA on each output), so that node's pole sits several times above the
loop's; 50 kohm sense resistors for the sense node's pole. After it the common mode came back
from +90 mV to -9 mV in 16 cycles without ringing and sat at -2.4 mV (tt, -40 C, hand run).

**Runs.** `signoff sim signoff/impasta.toml pump --corner tt --out build/pump/tt2` (ringing);
hand deck `build/hand/w1.sp` after the fix; branch pump, 2026-12-21, schematic.
