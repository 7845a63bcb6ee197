# loop400: the first whole transistor run did not finish in 45 minutes

**Seen:** loop400 at tt (`signoff sim signoff/impasta.toml loop400 --corner tt`, the first and
third tries of this session) was stopped by its 45-minute limit before the logic raised
`locked`; the first try, with a 5 ps longest step, was stopped by hand after 30 CPU minutes.

**Cause:** simulation cost, not the loop. The pre-run decks showed 4.3 s of analysis per
simulated ns at a 5 ps step and 1.0 s/ns at T/50 open loop; the closed loop with the logic
took 3.3 s/ns at T/50 (243 timepoints a cycle, 60 ns probe, doc/notes/sim-budget.md), so
the 1.9 us that the sequence needs at tt would have taken over 100 minutes.

**Fix:** the lock run keeps T/50 and takes a charge tolerance of 1e-13 C (10 times ngspice's
default), which halved the timepoints (2,167 against 5,826 in the 60 ns probe) and moved
int_clk's edges by at most 4.7 ps against the default over that probe, well inside the
+-80 ps the lock is read to; the window was redrawn at 199 transistors instead of 397
(doc/blocks/window.md). The run prints its progress every 100 ns in its log, stops where the
logic raises `cal_fail`, and has 110 minutes (the ff run is the longest). Figures of the CI run: doc/notes/sim-budget.md.
