# layout: t_n swung less than t_p at the long end

**Seen in.** `signoff sim signoff/line.toml taps --corner ss --at temp=-40` with the route
estimate in (branch line, 2026-12-21, extracted): at the span's long end t16_p swung 0.393 V and
t16_n 0.360 V, while the schematic with the same load swung 0.417 and 0.415 V. The first drawing
also carried 12.72 fF on every t_p against 11.50 fF on every t_n (design review V13).

**Cause.** The wiring's coupling to the tail nodes was not balanced. t_p coupled 1.9 fF to its
cell's input-pair tail s2 and t_n 1.2 fF; to the cross-coupled tail s1 it was 2.1 and 2.9 fF.
Each output's metal 2 column ran beside one tail's strip and drop (out_p's beside the I2 tail's
s2, out_n's beside the I1 tail's s1), and the s1 and s2 tracks covered different halves of the
cell above the outputs' tracks. A hand run of the long-end point with 0.74 fF added from t_n to
s2 raised t16_n to 0.371 V (and lowered t16_p to 0.385 V), while moving 0.85 fF of t_n's s1
coupling to ground changed t16_n by under 1 mV. The totals differed because t_p's drops and
column were about 8.5 um longer (in_p and out_p sit at the bottom of channel A, far from the gate
pads).

**Fix.**

1. Both tails drawn with their vss side inward, so each output column faces a vss strip.
2. The s1 and s2 tracks run the cell's whole width, and out_p and out_n share one track in
   channel B, so each output's pieces see the same tail nodes. With steps 1 and 2 the long end
   read 0.386 / 0.376 V (t16_p / t16_n); in the final drawing t_p and t_n couple 2.23 / 2.37 fF
   to s1 and 1.20 / 1.17 fF to s2.
3. The totals: t_n's route to the line's edge folds once under the vss strap (9 um out and
   back), so t_p and t_n carry 13.40 and 13.27 fF on every tap.

Reordering channel A so that each side had one track near the gate pads balanced the totals too
(12.51 / 12.40 fF) but put t_p and t_n on neighbouring tracks and jogs: their coupling rose from
0.74 to 1.19 fF, td_c to 178.4 ps and the least swing fell to 0.363 V at ss, -40 C. It was not
kept.

The fold and the route estimate made the cell 5 % slower (td_c 178.7 ps at tt, -40 C against
170.9 ps). The cross-coupled pair at W = 5 instead of 6 takes its own drain and gate capacitance
off each output: td_c 169.7 ps there and within 1 % of the first drawing at every pair, least
swing 0.380 V at ss, -40 C (`signoff run signoff/line.toml -j 2`, branch line, 2026-12-21).
