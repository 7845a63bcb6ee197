# line bench: the whole core's DC sweep of vd was slow and once wrong

**Seen in.** The line bench's first span run (a DC sweep of vd from -0.9 to +0.9 V in 10 mV
steps through `benches/span.py`'s elements, `dll_core` with the logic's outputs held), ff,
125 C, with the bias branch's `dll_bias`, 2026-12-20: over 3.4 CPU minutes and still running,
with gmin stepping at most points; with the kit's options outside the sign-off's own init it
took 40 s. In a hand run of the same deck at ff, 125 C the first point settled on another
solution (I1 = 53.9 uA at vd = -0.9 V, 63.8 uA from -0.89 V on).

**Cause.** The core holds dynamic logic (the divider's TSPC stages, the samplers) whose nodes
float at DC, and the sign-off's init (`ngbehavior=hsa`) makes each point's Newton start harder;
the deck's `noopiter` option also forced gmin stepping at every point.

**Fix.** The span run ramps vd from -1 to +1 V and back in a transient (450 ns each way,
1 ns steps) and takes the mean of the two ramps at each vd, which cancels the buffer's lag to
first order: 40 s of CPU at ff, 125 C under the sign-off's init, span ends within 16 mV of the
DC sweep's. The reader is tested on a lagged synthetic ramp (`tests/test_line.py`).
