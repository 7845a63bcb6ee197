# clamp: the lower long-end clamp took the fallback mode's reach at ss, -40 C

**Seen in.** `signoff sim signoff/impasta.toml line --corner ss --at temp=-40` (branch clamp4,
2026-12-21, schematic) with Ioff = 20 uA (XOFF W = 16): the bench stopped on the wide range's
end, which reached the 2481.5 MHz end of the coarse grid. The coarse lock run by hand on the
bench's own table, with the grid taken to 6 GHz, put the fallback lock point at 250 MHz at
100.0 % of the span (margin -0.02 %, row fallback_250) and the wide range at 172-2881 MHz. The
drawn line itself was fine with that clamp (least tap 16 swing 0.376 V, ss, -40 C).

**Cause.** The fallback mode needs 16 cells plus the mux and output buffer to reach 4 ns. At
ss, -40 C the mux and buffer take 387 ps, so each cell must give 226 ps, and the line bench's
cell reaches that only near I1 = 0.45 Ibias. Moving Ioff moves I1 by the same amount at every
vd, so the clamp at 0.43 Ibias also moved vd = 0 down to I1 = 0.27 Ibias. td_c fell to 155 ps
and W to 199 ps, and the shortest periods that still lock went past the grid's end.

**Fix.** Ioff = 18 uA (XOFF W = 14.4). The long end then sits at 0.44-0.46 Ibias, where the
extracted line keeps 0.368 V at ss, -40 C and the fallback lock point lies at 88.9 % there.
The window between the two is narrow: each uA of Ioff is worth about 4 mV of tap 16's swing
and 5 % of fallback margin at ss, -40 C.

## Attempts

| Ioff (XOFF W) | I1 at the long end (taps) | least tap 16 swing, extracted | ss, -40 C line rows | run |
|---|---:|---:|---|---|
| 10 uA (8) | 0.513-0.531 Ibias | 0.299 V (ss, -40 C), pulse lost at tt and ff, -40 C | all met, fallback margin 30.7 % | branch layout4 and line, 2026-12-21 |
| 20 uA (16) | 0.425-0.438 Ibias | 0.376 V (ss, -40 C) | fallback margin -0.02 %, wide range at the grid's end | branch clamp4, 2026-12-21 |
| 18 uA (14.4) | 0.444-0.457 Ibias | 0.368 V (ss, -40 C) | all met, fallback margin 11.1 % | branch clamp4, 2026-12-21 |

The taps figures come from `signoff run signoff/line.toml -j 1` (extracted, 6.4 CPU minutes
for the six taps runs at 18 uA, 7.5 at 20 uA). The line rows come from `signoff sim
signoff/impasta.toml line --corner ss --at temp=-40` (schematic, 10.6 CPU minutes at 18 uA, and
about 11.6 at 20 uA by the bench's own step times, since it stopped before its total).

## Figures at 18 uA

Extracted line alone (`signoff run signoff/line.toml -j 1`, bench taps, branch clamp4,
2026-12-21, 6.4 CPU minutes for the six taps runs):

| pair | span ends, vd (V) | I1 at the long end / at vd = 0 (Ibias) | td_c (ps) | tap 16 swing, least (V) |
|---|---:|---:|---:|---:|
| tt, -40 C | +0.303 / -0.264 | 0.455 / 0.283 | 170.9 | 0.382 |
| tt, 125 C | +0.429 / -0.365 | 0.450 / 0.284 | 193.6 | 0.400 |
| ss, -40 C | +0.349 / -0.344 | 0.444 / 0.279 | 167.4 | 0.368 |
| ss, 125 C | +0.431 / -0.367 | 0.447 / 0.284 | 197.9 | 0.386 |
| ff, -40 C | +0.281 / -0.251 | 0.457 / 0.283 | 170.5 | 0.410 |
| ff, 125 C | +0.448 / -0.362 | 0.454 / 0.286 | 187.8 | 0.405 |

The loop's line rows on the schematic line with the core's wire estimates (`signoff sim
signoff/impasta.toml line --corner C --at temp=T`, branch clamp4, 2026-12-21; ss, -40 C ran
from a copy of the branch's sources):

| pair | wide range (MHz) | locked Vctrl, 250-500 MHz (%) | least overlap (ps) | fallback margin (%) | tap 16 swing (V) | td_c (ps) | CPU (min) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt, -40 C | 169.0-2137.5 | 30.5-53.0 | 253.5 | 13.5 | 0.428-0.465 | 164.7 | 11.5 |
| tt, 125 C | 147.0-1878.0 | 30.5-53.3 | 275.0 | 29.0 | 0.408-0.435 | 190.2 | 9.8 |
| ss, -40 C | 165.7-2384.7 | 32.0-53.1 | 229.9 | 11.1 | 0.398-0.425 | 160.6 | 10.6 |
| ss, 125 C | 141.3-1734.0 | 30.3-54.4 | 248.8 | 32.2 | 0.391-0.418 | 194.8 | 9.2 |
| ff, -40 C | 170.7-2224.0 | 34.3-52.9 | 289.6 | 16.0 | 0.453-0.486 | 165.7 | 15.8 |
| ff, 125 C | 153.0-2384.7 | 33.3-54.7 | 286.4 | 24.9 | 0.415-0.439 | 184.5 | 10.0 |

Every row is met at every pair. The wide range's top at ss, -40 C and ff, 125 C lies two steps
of the coarse grid below its 2481.5 MHz end, so a slightly faster line would stop the bench on
the grid's end again. The buffer's bench (`signoff sim signoff/impasta.toml vbuf --corner C`,
same branch and day):

| figure | tt | ss | ff |
|---|---:|---:|---:|
| `cm_ratio_max` | 0.040 | 0.061 | 0.039 |
| `span_short_vd` / `span_long_vd` (V) | +0.345 / -0.302 | +0.429 / -0.372 | +0.294 / -0.261 |
| `i1_long_share` | 0.459 | 0.455 | 0.460 |
| `dead_exit_ok`, `dead_exit_ns` | 1, 25.4 | 1, 25.3 | 1, 23.5 |
| CPU minutes | 2.3 | 2.0 | 3.6 |

The `sign` bench at tt gave `sign_ok` = 1, vd rising 238 mV and the path shortening by 741 ps
over 24 cycles of UP, in 3.4 CPU minutes.
