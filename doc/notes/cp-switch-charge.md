# cp: output switches at 180 uA leave a vd-dependent charge

**Seen.** With Icp set by the tap code (180 uA at 4 taps), the first netlist kept the steering
switches on the outputs, four times wider than at 40 uA (pfet_01v8_lvt W4 L0.35 m=4, nfet lvt
W2 L0.15 m=4). The pump bench at tt read an up/dn mismatch of -6.9 / +6.9 % at 0.2-0.45 V of
vd either side at 4 taps (200 ps pulses), and 7.7 % with UP and DN alternating at vd = +0.36 V,
while the DC currents at +-0.4 V matched within 1 %. The dummy nodes followed their outputs
within 13 mV, so the followers were not the cause.

**Cause.** Each switch passes its source's current between two nodes at the output's voltage,
so its channel charge and its turn-on point move with vd. UP at vd > 0 uses P1's switch at the
high output and N1's at the low one, both with the most channel charge; DN uses the other two.
Halving the switches (m=2) halved the mismatch (4.4 %) but left 0.26 V across them, and faster
drivers took it only to 6.2 %.

**Fix.** The switches moved under the cascodes: each source steers between two lvt cascodes,
one to its output and one to the dummy node, and the switches sit between the source and the
cascodes' sources, whose voltage does not move with vd. The outputs see only saturated drains.
At tt the one-sided mismatch at 4 taps fell to 0.1-0.4 %, 0.5-1.7 % alternating at +-0.42 V.
An idle cascode's source node floats down to cut-off, so the first pulse after a long idle
stretch charges it (72 % of a steady pulse at 4 taps, tt, -40 C); the charge returns to the
output when that path next goes idle. The bench leaves the first two pulses of each train out.

A first try switched the cascodes' gates between the rail and the cascode bias. The drivers
then dump each gate's charge into the bias at every edge, about 240 uA on average at 400 MHz
with UP and DN every cycle, against the bias diode's 20 uA; vpc rose by 0.2 V within 16
cycles and the cascodes turned off (hand run below, tt, -40 C). A bias that can sink that
current would have cost more than the extra cascodes.

**Runs.** `signoff sim signoff/impasta.toml pump --corner tt --out build/pump/tt3` (switches
on the outputs), hand decks `build/hand/w1.sp`, `v1.sp`, `v2.sp` (first 420-720 ns of the bench
at tt, -40 C: m=4, m=2, fast drivers) and `build/pump/tt4` (switches under the cascodes); branch
pump, 2026-12-21, schematic.
