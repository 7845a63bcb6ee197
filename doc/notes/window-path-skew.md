# Window: converter outputs unequally loaded skewed early's zero by 63 ps

**Block:** `dll_window` (spice/dll_window.spice). **Seen:** tt, 400 MHz, first cut, a
path-delay run in the designer's run folder (ext port to the early flop's data node against
int port to the flops' clock node, 50 % crossings).

**Symptom.** ext's path (CMOS-to-CML, CML-to-CMOS) took 414 ps to the flop data node, int's
identical path 477 ps to the flop clock node: 63 ps of skew, three times the ±20 ps allowed for
early's zero (design review R1).

**Cause.** The converters were identical but their outputs were not loaded alike: int's
converter drove three sense-amplifier clock inputs (tail device plus four precharge devices,
about 4 um of gate each) and the alive pulse gate, ext's drove two flops' data inputs (1 um
each). The final inverter's delay follows its load.

**Fix.** Every flop pin (clock, data, complement) now enters its flop through the same minimum
inverter, and the clock pin's second inverter is scaled 4x for its 4x load, so a pin is the same
load wherever it hangs; each converter output then drives the same count of pins (4 on the true
output, 2 on the complement), made up with dummy minimum inverters where a path has fewer users.
After the fix the two paths measured 434.1 ps and 433.8 ps (same run).

**What it does not fix.** The flop's own aperture (where in time it compares data against its
clock) is a separate offset: see window-aperture.md.
