# Fallback pull-in at ss: inside ±80 ps early, not settled to 1 ps in 220 cycles

**Seen.** pullin250fb at ss (`signoff sim signoff/impasta.toml pullin250fb --corner ss`, branch
tworun, 2026-12-20, schematic, the circuits before the merge of the new window, pump, buffer
and line). The pre-run put the fallback lock point at vd = -32.5 mV (delay 4000 ps, m = 1,
-3.96 ps/mV, β = 0.16). From centred Vctrl the edge error went from -118 ps to -76 ps in 8
cycles and stayed inside ±80 ps from then on, but it kept creeping: the 32-cycle means read
-72.3, -37.5, -34.3, -31.3, -29.4, -28.1, -22.2 and -19.0 ps, and at 287 cycles the error was
still moving by about 3 ps a window. Meanwhile vd fell from 0 to -150 mV (five times the
pre-run's lock point) and the pump's common mode from 760 to 690 mV. The run was stopped there
after 24.6 CPU minutes, unsettled; the 400-cycle limit would have taken about 45.

**Cause (reading of the waveform, not yet checked by a run of its own).** The error's slow tail
follows the common mode, not vd: the loop pumps vd well past the open-loop lock point while the
common mode sags, so the control buffer's response to the common mode (design review L4) offsets
most of the vd it is given. The tail's time constant is set by the common-mode feedback, not
by β, so the 1 ps settling test of architecture section 6 waits on it.

**Fix.** None in the bench: it reports what the loop does. The same run on the circuits merged
from main on 2026-12-21 (new pump and control buffer among them) settled: locked = 1,
settle_ps 0.62 after 111 cycles, error -14.0 ps, vd +21.6 mV against the pre-run's +17.9 mV,
11.2 CPU minutes (`signoff sim signoff/impasta.toml pullin250fb --corner ss`, branch tworun).
The vd no longer runs away from the lock point, which fits the reading above.
