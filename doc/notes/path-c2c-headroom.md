# dll_cml2cmos: no headroom for an nfet pair at the CML common mode

**Failure.** The first output buffer put an nfet pair straight on the CML input (common mode
vdd - 0.2 V) under pfet diode loads. A DC check at tt and ss (lvt nfet W = 8 um at 100 uA
with its gate at vdd - 0.2 V; pfet diode W = 10 um at 200 uA) gave the pair's source at
0.87 V (tt) and 0.76 V (ss) and the diode's drain at 0.99 V and 0.89 V: about 0.13 V of Vds,
so the pair sits in triode and barely steers. An lvt pfet diode (L >= 0.35 um) still drops
0.78-0.82 V.

**Cause.** An nfet pair whose inputs sit near vdd puts its source one Vgs (0.7 V with body
effect) below vdd - 0.2 V, while a pfet diode puts its drain one Vsg (0.8-1.0 V) below vdd.

**Fix.** nfet source followers first shift the common mode down by one Vgs (to about 0.85 V),
then the pair works under the pfet diode. A second failure followed at ss: with followers of
W = 4 um the pair's common source fell to 0.02-0.11 V and the tail left saturation (delay
223 ps at ss). Followers of W = 12 um keep Vgs near Vt: 183 ps at ss.

**Run.** /work/runs/path, c2c_only.sp (one buffer on an ideal 500 MHz CML clock, 80 fF),
vt_*.sp for the DC check.
