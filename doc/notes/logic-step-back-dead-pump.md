# Logic: after the step back, the dead-pump case locked

**Seen.** Logic bench on branch seq, 2026-12-21 (`make -f logic.mk logic-bench`), the first
run with the search's step back: the dead-pump case (tt model, 400 MHz, pump gain 0) ended
LOCKED at 6 taps instead of FAIL (lock). 4 failed checks: never locked, fail code, parked,
512 cycles of FINE.

**Cause.** That path's first (1,0) came at 7 taps, 200 ps late. Without the step back FINE
started there, outside δ, and with no pump `lag` stayed high until FINE timed out. With the
step back FINE starts at 6 taps, 100 ps early, inside δ. `lag` and `lead` then stay clear
with no pump at all, and the lock detector rightly reads the edge as within δ. The step back
puts most starts inside δ, so at most path delays a dead pump can no longer be told from a
loop already in lock. The lock flag still never rises with the edge outside ±δ (R4).

**Fix.** The case now picks, with the search's own prediction, a path delay at ss 400 MHz
whose FINE starts after a step back on the lead side, 310 ps early (the window there,
[δ − td_c, −δ), is 240 ps wide at td_c = 520 ps). The dead pump then ends in FAIL (lock) after
512 cycles of FINE; the bench passes 358 checks, 0 failed. The design is unchanged.
