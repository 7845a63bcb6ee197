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
