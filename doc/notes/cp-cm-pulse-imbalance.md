# cp: the P and N halves of a reset pulse carried unequal charge

**Seen.** With the continuous common-mode feedback in place, the common mode sat 40 mV above
vcm in the bench's stretch of reset pulses (UP and DN together, 220 ps, 4 taps, tt, -40 C) and
+15-20 mV during one-sided trains, with the correction sources cut off (cmb at 1.1-1.7 V). The
charge through P1's output cascode was 44.7 fC a cycle against 30.6 fC through N2's, although
the two sources' own currents agreed within 2 % (188 and 185 uA).

**Cause.** Three parts. The N cascodes' gate was the block's reference diode `ib`; every pulse
swings the cascodes' sources by about 0.2 V, and the kicks through their gate capacitance cut
the sinks' current by up to 10 % after each pulse. The lvt P switches (W4 L0.35 m=4) loaded the
switch drivers with about 60 fF, so the drivers' slow edges left the N switches conducting for
165 ps of a 220 ps pulse against 238 ps for the P ones. And the P master ran as a plain diode
at 0.8 V against the sources' 0.3 V, 5-15 % above the sinks depending on the code.

**Fix.** A cascode gate of its own for the N side (`vnc`, a copy of the reference diode) and
2 pF of MOS capacitance on `vnc` and `vpc`; P switches of plain pfet W4 L0.15 m=2, whose gate
load is a fifth of the lvt ones'; cascoded masters for N (the code's units) and P (`pk`), so
that each copies its sources at their own drain voltage; and a trim pair on the P master that
moves it by up to +-27 % with the sensed common mode, so the pulses' own imbalance is removed
at its source rather than by the continuous correction. After it the charges were 40.3 and
41.9 fC a cycle in the same stretch, and the bench read a common mode of -15 / -6 mV at lock
(tt, -40 / 125 C).

**Runs.** Hand deck `build/hand/r1.sp` (bench up to 560 ns with the output cascodes' and
sources' currents saved, tt, -40 C) and its variants `q0.spice`, `q1.spice` through
`build/hand/qtest.sh`; `signoff sim signoff/impasta.toml pump --corner tt --out build/pump/tt6`;
branch pump, 2026-12-21, schematic.
