# cp: NMOS sinks squeezed by their cascode

**Seen.** First operating point of `dll_cp` (outputs held at 0.80 V, tt): the 40 uA sinks ran at
37 uA with only 0.15 V across them (Vdsat 0.14 V; 0.12 V at ff), the PMOS sources at 35 uA.

**Cause.** The sinks' cascode gate is the reference diode's gate (`ib`, ~0.87 V). A regular
nfet_01v8 cascode with its source 0.15 V above ground needs ~0.72 V of Vgs (body effect), which
left the sinks at the edge of saturation. The L = 1 um sources also lost 7-12 % to channel-length
modulation against their diodes (0.3 V across the sources, 0.7 V across the diodes).

**Fix.** nfet_01v8_lvt cascodes (sinks now at 0.25-0.28 V over corners), L = 2 um for every
current source, its diode and the bias branches (W doubled to keep Vdsat).

**Run.** /work/runs/cp, operating-point check op1 at tt, ss, ff.
