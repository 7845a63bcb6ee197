# line bench: the stairs run's buffer stayed dead at tt, 125 C

**Seen in.** `signoff sim signoff/impasta.toml line --corner tt --at temp=125 --out build/tt125`,
branch line, 2026-12-21: every taps run read the same delays (D(16) 2494 ps for inv 0 at all
11 points, the short end's value) and the table check stopped the bench ("D not increasing in
p: D[inv=0][tap 1] goes from 501.379 to 501.379 ps between 0 and 10 %"). In the stairs run
vctrl and vctrlb stayed at 1.0895 and 0.3745 V at every hold while vd went from +0.513 to
-0.362 V; vcp_p and vcp_n followed their sources, so the check of vd passed. At tt, -40 C,
ss and ff at both ends the same run's vctrlb rose from about 0.36-0.50 V at the short end to
1.1 V at the long end.

**Cause.** The stairs run's one operating point, found by gmin stepping at the short end, is a
state in which the control buffer does not respond to vd. The span run, which starts at
vd = -1 V and ramps through the short end, and CI run 628669c's taps runs, each with its own
operating point at its own vd, found the live state at tt, 125 C. So the whole core has two DC
solutions at the short end there, and the dead one is a start-up hazard of the buffer that the
buffer's page should look at.

**Fix.** The bench checks that vctrlb rises by more than 0.1 V from the short end's state to
the long end's. When it does not, the stairs run starts again from the long end: its operating
point there, vd ramped into the short end over 250 ns and held there 250 ns, then the holds as
before. The other pairs pass the check on the first stairs run and are unchanged. At tt, 125 C
(`signoff sim ... --corner tt --at temp=125 --out build/tt125`, 2026-12-21) the second stairs
run settled to 0.12 mV over its holds' last 10 ns and the long end read D(16) = 5764 ps, as
CI run 628669c's own operating point there had (5761 ps).
