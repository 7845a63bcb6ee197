# Started-in-lock preset: the lock point extrapolated from two control points

**Seen in.** The first supply run at tt with the lock read around itself
(`signoff sim signoff/impasta.toml supply --corner tt`, branch inlock, commit eac9a43,
2026-12-21, extracted line). Its pre-run read the plan's two control points as before and put
the 400 MHz lock at 5 taps, input inverted, vd +29.1 mV, with 1.06 ps/mV between vd = 0 and
+100 mV. The same codes, read at four points around that guess, gave:

| vd (mV) | edge error (ps) |
|---:|---:|
| -11.0 | +78.3 |
| +39.7 | +7.9 |
| +49.9 | -4.3 |
| +69.3 | -24.8 |

The lock lies at +46.2 mV with 1.19 ps/mV, so the old preset would have started the loop
17 mV, about 20 ps, late, with β 0.043 where it is 0.048. The pull-in bench at tt
(`pullin250fb --corner tt`, the same commit) shows it more strongly at 16 taps: guess
-175.0 mV at 3.68 ps/mV, lock -127.7 mV at 5.37 ps/mV (β 0.147 against 0.215).

**Cause.** Two things. The delay is curved in vd, so a line through 0 and +100 mV misses a lock
that lies away from them (review V7 has the ss case, a lock at +0.21 to +0.35 V where the
slope is 0.65 ps/mV against 0.86 between the two points). And the plan reads the line with
tap 8 selected and the input not inverted, so for inverted codes it took the path from the
taps' falling crossings and the mux from tap 8. At vd = 0 the plan's two points put the edge
at +31 ps, and the codes' own path, interpolated between its readings at -11.0 and +39.7 mV,
at about +63 ps. How the 32 ps split between the two causes was not measured.

**Fix.** The plan's two points only pick the codes and a first guess. The pre-run then sets
the codes, moves vd to 40 mV either side of the guess with charge pulses, reads the selected
path, and adds points until three lie around the lock (`inlock.next_reading`). The lock is the
root of the quadratic through them and β comes from its slope there (`inlock.lock_fit`). In
the supply bench's main run the edges then read between -7.8 and +1.2 ps over the cycles just
before and after the loop closed (the line still warming up from its operating point), where
the old preset would have put them about 20 ps late. With its four lock readings the supply
bench's pre-run took 4,563 timepoints and 1.3 to 1.9 CPU minutes.
