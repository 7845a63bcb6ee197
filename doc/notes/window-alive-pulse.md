# Window: alive's set pulse taken from the delta ramp never set alive and skewed delta

**Block:** `dll_window`, second (leaner) cut. **Seen:** tt, 27 C, 1.80 V, 400 MHz, in the
designer's run folder: benches/window_char.sp run A (alive stayed 0 after the clr pulse, at
every later int edge) and a 9 ns path-check transient (edge times of e0, e1, c0, c1 and the
alive latch's node).

**Symptom.** After `clr` fell, `alive` never went back to 1: the latch node fell only to 0.85 V
at each int edge and the weak keeper pulled it back. In run A it read 1 before the clr pulse
only because the operating point had started it there; in the path check it never rose at all. Also, int's delta (c0 to c1) measured 141 ps and ext's (e0 to e1) 185 ps,
with identical delta elements.

**Cause.** The set pulse was c0 AND the delta element's ramp node (c0 inverted, ramped down by
the starved pull-down). The ramp node starts falling at once (charge sharing into the starved
device's source) and is slow after that, so the stack's middle gate lost its drive within
about 30 ps of c0's rise: too short and too weak to flip the latch. The same gate, hung on the
ramp node, coupled the stack's falling internal nodes into it and sped that ramp up; the dummy
gate put on ext's ramp node to match had its source and drain on vss and did not couple alike,
so the two deltas parted by 44 ps.

**Fix.** Nothing hangs on the ramp nodes any more. The set pulse is c0 AND c1b, c1b being c1
(the restored, delayed clock) through one minimum inverter: a full-swing pulse of about delta,
from int's converted rise until c1 rises. The stack devices are W = 1.5 um. e1 carries a dummy
gate equal to that inverter's input, so e1 and c1 stay equally loaded. Rerun: alive cleared
while clr = 1 and set by the first int edge after it; deltas 130 and 131 ps in the path check;
lag +135 ps, lead -135 ps at tt (window_char, run folder window2, 400 MHz).
