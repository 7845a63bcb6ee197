# Supply bench: a false operating point left the transient no first step

**Seen.** CI run c3f50d6 (2026-12-21): the supply bench at tt stopped in its main run with
"Timestep too small; initial timepoint". Its operating point, found by dynamic gmin stepping
from the preset's `.ic` on vcp_p and vcp_n, had the pump's common-mode sense node `cm_s` at
-9.7e14 V and its dummy nodes at 2.5 V. The same deck on commit 042ea2e, before centring
stopped tying vcp_p and vcp_n to vcm, had run (sij_400 6.30 ps).

**Cause.** `cm_s` is the midpoint of two xhigh_po resistors between the dummy nodes and
drives two gates only. The kit's resistor is voltage-dependent, and dynamic gmin stepping can
walk it into a solution that satisfies the tolerances numerically but not physically. The
centring switches' off-state devices on vcm had been enough to steer it elsewhere.

**Fix.** The run that fails this way is repeated once with true gmin stepping, as a run whose
operating point overflows the resistor's expression already was (`deck.FALSE_START`, in
`deck.run` and in the pipe-mode runs of `benches/inlock.py`). By hand, the same deck with
`gminsteps=20` found `cm_s` at 0.799 V and ran (run folder `/work/runs/dbg2`).
