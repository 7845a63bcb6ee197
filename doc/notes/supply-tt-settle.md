# Supply bench at tt: the loop did not settle to 1 ps in 160 cycles on the extracted line

**Seen.** CI run 884a2bf (2026-12-21, extracted line): the `supply` bench at tt ended with an
error, so `sij_400` had no value. Its pre-run put the 400 MHz lock point at 5 taps, input
inverted, vd +29.1 mV, 1.06 ps/mV, beta 0.043 (5/beta = 117 cycles). The three last 32-cycle
means still differed by 1.38 ps at 159 cycles, against the 1 ps of the settling test, and the
bench stops at 160. Read unsettled: 7.65 ps peak-to-peak with the 18 mV ripple (limit 25 ps),
1.29 ps without it, -0.148 ps/mV; 26.9 CPU minutes. CI run a31f1d7 met the row at 9.8 ps.

**Cause.** The one of doc/notes/ss-400-fast-end.md (review D9): the line is faster at vd = 0
than when the loop's gain was chosen, so at 400 MHz the search stops at 5 taps inverted, where
the loop's gain is low and the settling takes longer than the bench's cycles. The bench already
runs at the default tolerances, so solver noise (doc/notes/pullin-ff-solver-noise.md) is not
the reason here.

**Fix.** Not made this session: it belongs to D9's fix (a lock point with more gain at
400 MHz). The row is pending with the figures above.

**Seen again with the lock read around itself.** `signoff sim signoff/impasta.toml supply
--corner tt` (branch inlock, commits f8ad2e7 and 942e38e, 2026-12-21, extracted line; the
two runs printed the same figures). The pre-run now reads the lock at vd +46.2 mV, 1.19 ps/mV, β 0.048
(doc/notes/inlock-preset-extrapolated.md), and the edges read -7.8 to +1.2 ps around the
loop's closing. The loop's own response is down to e^-3 within 60 cycles, but the edge went
on moving with the pump's common mode: over the last 72 cycles before the test at 160 it went
from -10.6 to -11.8 ps while the common mode fell from 779.9 to 776.4 mV, about 0.36 ps/mV. At 160 cycles the 35-cycle windows
still differed by 1.20 ps, with 1.4 mV of the common mode's travel to come, so the bench
failed again. Read unsettled: 7.59 ps peak-to-peak with the ripple, 1.01 ps without it,
-0.148 ps/mV; 29,755 timepoints and 153,873 Newton iterations, pre-run included (9.0 and
12.2 CPU minutes, the second on a busier machine). What is left is review V2's slow common mode, not the loop's gain: with a
common mode that settles in 20 cycles, this loop would settle in about 105 cycles, its 5/β.
