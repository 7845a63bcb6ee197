# Window: early's zero and lead's threshold out of their budgets after the clamp moved

**Seen in.** CI run a31f1d7 (`.ci/run` on a clean clone, 2026-12-21, schematic): early's zero
sat 21.8 ps after the PD's at ff (±20 ps) and lead's threshold read 160.3 ps at ss (120-160 ps).
CI run 2a9a1a9 had read 9.9 ps and 151.9 ps there. Every other window row was met.

**Cause.** The control buffer's Ioff went from 10 to 18 µA so that the drawn line keeps its
swing at the span's long end (doc/notes/clamp-long-end.md). vd = 0 now sits at I1 of about
0.28 Ibias instead of 0.36, td_c at the span's centre fell 12-14 % (172 / 200 / 183 ps at ff /
ss / tt in the window bench), and the bench's sweep moved to other tap counts (13 / 11 / 12).
Both readings moved with it. The bench steps int's edge 10 ps a cycle across each threshold's
band, so each figure moves in steps of about 10 ps.

**Attempts.** Each is `signoff sim signoff/impasta.toml window --corner X` at tt, ss and ff on
branch window5 (2026-12-21, schematic), after CI run a31f1d7. Figures are early's zero less the
PD's, lag's and lead's thresholds.

| attempt | tt | ss | ff |
|---|---|---|---|
| CI run a31f1d7: e0's dummy gates 5.6 / 10 µm, wsc 2.6 | 13.3, 134.6, 150.9 ps | 14.7, 132.5, **160.3** ps | **21.8**, 130.9, 134.9 ps |
| 1: e0's dummies 3.6 / 6.4 µm, wsc 2.7 | -6.6, 124.9, 161.3 ps | -5.2, 112.9, 172.0 ps | 22.0, 120.9, 144.8 ps |
| 2: e0's dummies 5.1 / 9.1 µm, wsc 2.8 (kept) | 13.3, 124.8, 141.2 ps | 4.9, 132.5, 149.0 ps | **21.9**, 130.7, 135.0 ps |

A lighter e0 moves early's zero and lag's threshold earlier and lead's later at tt and ss, as
expected. At ff early's own switching point stayed at +5.8 ps in all three runs while the PD's
stayed at -16.1 ps, so the e0 load that moves it at the other corners does not reach it there.
That is not understood yet.

| 3: attempt 2's circuit, early's band read at 5 ps a cycle (commit after f2d9c53) | 11.2, 133.5, 141.1 ps | 7.6, 132.7, 148.9 ps | 15.0, 130.9, 135.0 ps |

**Where it stands.** The bench read early's switching point as the midpoint between two
samples 10 ps apart, so a move of the zero under 10 ps could leave the reading where it was,
which is what ff showed. Read at 5 ps a cycle across early's band (attempt 3), every window
row is met at tt, ss and ff. Lag's threshold at tt moved 9 ps between attempts 2 and 3 with the
same circuit and the same 10 ps step in its band, since the longer early band shifts where in
the sweep the line's delay has settled: the thresholds carry that much reading spread. The
finer band costs the bench 8.9 / 7.9 / 14.3 CPU minutes at tt / ss / ff (6.7 / 6.0 / 9.2 in CI
run a31f1d7, a quieter machine). Only the window bench has run on this circuit and bench:
loop400, the line bench and the faults, which read the window's samplers too, have not.
