# vbuf: the first bench runs timed out

**Seen in.** `signoff sim signoff/impasta.toml vbuf --corner tt` (branch buf, 2026-12-20):
not finished after 10 minutes with 5 mV steps, nor after 20 minutes with 10 mV steps, while the
same deck run by hand took 1.5 CPU minutes for its three sweeps.

**Cause.** The sign-off's ngspice init sets `ngbehavior=hsa`. Under it every point of a DC
sweep over dll_core fails its Newton step and restarts with gmin stepping (hand runs `v2/t3.sp`,
`v2/t4.sp`, `v2/t6.sp` in `/tmp/bufrun`: 31 points unfinished after 150-200 s with the mode, 38-46 s
without it; raising itl1 and itl2 to 1000 did not help).

**Fix.** The vbuf bench runs ngspice with a copy of the sign-off's init less the
`ngbehavior` line (the deck uses no HSPICE syntax), 10 mV steps, vd from -0.7 to +0.8 V:
1.3-2.2 CPU minutes a corner. Any other DC sweep over the core (such as the line bench's span
sweep through `benches/span.py`) will meet the same trouble.

**Still open at ff.** At ff (-40 C) every point restarts with gmin stepping even without the
compatibility mode (ngspice reports a near-singular matrix at `xcore.xbias.b2` first), and the
run passed 6 CPU minutes without finishing its first sweep. The hand sweep of bias, buffer and
line at ff takes seconds. Likely next steps: start the sweep from the operating point at
vd = 0 (two half sweeps), or give the core's one floating node (`ib_line`, now unconnected) a
load.
