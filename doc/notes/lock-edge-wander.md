# Edge wander at lock: the pump's common mode, then loop400's pauses

**Seen in.** loop400 at tt (CI run e278a33, schematic, before the new control buffer). Over
the last 100 cycles the edge error wandered between -17 and -26 ps with a period of 20 to 30
cycles (16 ps peak-to-peak), while the pump's common mode drifted from 798 to 756 mV.

**Cause.** The loop itself. The pump's CMFB acts only during the up and dn pulses, so its
common-mode loop is slow and underdamped, and the first control buffer read the common mode
at 5.1 ps/mV (design review L4, doc/notes/lock-cm-drift.md). Every ripple of the common mode
was an edge step that the loop had to take out through vd. This is jitter that the dj_400 row
must see, so the jitter bench keeps ngspice's default tolerances (loop400's chgtol of 1e-13
damps this loop) and starts the pump at vcm, so that the common mode's drift falls inside
its run.

**Fix.** The new control buffer, whose common-mode response is 0.039 of its vd response at tt
(vbuf bench, CI run 628669c). In CI run 628669c's loop400 at tt the common mode still drifts,
but only from 776.0 to 775.5 mV over the last 100 cycles, and the edge error holds between
-14.2 and -15.0 ps (1.6 ps peak-to-peak over the last 64 cycles, 2.2 ps over 100).

**What is left in loop400 is its own bench.** That 1.6 ps comes from single steps of about
-1.2 ps (-14.86 to -16.07 ps, for example) on the first edge after 900, 1000, 1100, 1200 and
1300 ns, each followed by a recovery over some 40 cycles. On the pump pulse that follows, vd falls
by 0.25 mV, which the loop then takes out. 100 ns is the interval at which loop400's control
script pauses the transient to read the lock flag and resumes it; no block and no counter of
the logic has that period (clk_div is 20 ns, the alive probe 320 ns). The steps therefore
come from the pause and resume with the logic's code models in the deck, not from the loop.
A small deck with a code model (an RC ladder with a diode, a pulse source and two digital
inverters, paused every 10 ns on the source's edges) gives crossings identical to a run
without pauses, so what moves the pump needs more of loop400's deck; we did not trace it
further. The started-in-lock benches hold the logic's outputs by sources and have no code
model. In CI run 628669c's power run at tt, which pauses every 16 cycles, the edge error did
not move by more than 0.01 ps at any pause once settled, and the jitter run at tt (branch
jitter, 2026-12-21) drifts smoothly from -11.67 to -11.91 ps over its 64 read cycles, across
four pauses.

loop400 is not changed here: its verdict (edges within ±80 ps) is far from these steps. Its
`error_pp_ps` is not a jitter figure; pausing it only on the lock and failure flags would
remove the steps.
