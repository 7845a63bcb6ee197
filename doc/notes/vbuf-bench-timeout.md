# vbuf: the first bench runs timed out

**Seen in.** `signoff sim signoff/impasta.toml vbuf --corner tt` (branch buf, 2026-12-20):
not finished after 10 minutes with 5 mV steps, nor after 20 minutes with 10 mV steps, while the
same deck run by hand took 1.5 CPU minutes for its three sweeps.

**Cause.** The sign-off's ngspice init sets `ngbehavior=hsa`. Under it every point of a DC
sweep over dll_core fails its Newton step and restarts with gmin stepping (hand runs `v2/t3.sp`,
`v2/t4.sp`, `v2/t6.sp` in `/tmp/bufrun`: 31 points unfinished after 150-200 s with the mode, 38-46 s
without it; raising itl1 and itl2 to 1000 did not help).

**First fix, withdrawn.** The bench ran ngspice with a copy of the sign-off's init less the
`ngbehavior` line. That changed the sign-off's own simulator settings for one bench, and at ff
(-40 C) every point still restarted with gmin stepping (ngspice reports a near-singular matrix at
`xcore.xbias.b2` first), so the run passed 6 CPU minutes without finishing its first sweep.

**Fix.** The DC sweep gave way to the line bench's slow transient ramp of vd, up and back down
(450 ns each way, the two directions averaged), now in `benches/span.py` for both benches, under
the sign-off's own init. `signoff sim signoff/impasta.toml vbuf --corner ff` then gave
`cm_ratio_max` = 0.038 and the span +0.374 / -0.261 V in 3.0 CPU minutes (main after the
merges, 2026-12-21, schematic).
