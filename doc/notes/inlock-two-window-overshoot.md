# Started-in-lock settling test: two windows agreed across an overshoot

**Seen in.** The third `power` run at tt (`signoff sim signoff/impasta.toml power --corner
tt`, branch inlock, 2026-12-20, schematic). The test of the plan, two successive 32-cycle
means within 1 ps, passed at 80 cycles with 0.61 ps: the error had swung from +80 ps to -17 ps
and was coming back, and the windows either side of its turning point had the same mean. The
error then moved another 5 ps (-16.9 ps at cycle 64 to -11.6 ps at cycle 128).

**Cause.** Two window means agree at any turning point of a slow response, settled or not.

**Fix.** The benches ask for three successive windows, each mean within 1 ps of the one before
(`inlock.settled`, tested on an overshoot that passes two windows and fails three).
