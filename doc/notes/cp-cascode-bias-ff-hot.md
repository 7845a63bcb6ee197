# cp: the P cascodes ran out of room at 16 taps, ff, 125 C, 1.71 V

**Seen.** The crossing ff_hot read an up/dn mismatch of -2.94 % at 0.2-0.45 V of vd at 16 taps
(+1.49 % on the other side, -1.08 / +0.70 % at 4 taps), against 2 %; every other row was met
there, and the same corner at 1.89 V read 0.93 %.

**Cause.** The P cascodes' gate `vpc` came from a diode on a fixed 20 uA. At 40 uA the cascodes'
own gate voltage is small, so their sources sat only 85 mV above the highest output (vcp_p =
0.985 V at vd = +0.45 V, DC operating point at ff, 125 C, 1.71 V), at the edge of saturation,
while the P sources had 0.6 V to spare. Narrowing that diode earlier (W4 to W2, for the sources'
room at 4 taps at ss, -40 C) had moved the margin from the cascodes to the sources.

**Fix.** The `vpc` diode now runs on 80 uA / k copied from `nk` (20 uA at 4 taps), so `vpc` rises
as Icp falls and the cascodes keep 0.33 V at 16 taps, ff, 125 C, 1.71 V, while the sources keep
0.25 V at 4 taps, ss, -40 C (DC operating points, hand deck `build/hand/hr.py`).

**Runs.** `signoff sim sweeps/crossings.toml pump --corner ff_hot --out build/pump/x_ff_hot`
(seen) and `x_ff_hot2` (after the fix); branch pump, 2026-12-21, schematic.
