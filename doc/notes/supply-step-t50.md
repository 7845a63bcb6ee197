# Supply bench at T/50: edges read late and scattered

**Seen in.** The supply run at tt (`signoff sim signoff/impasta.toml supply --corner tt`,
branch jitter, 2026-12-21, schematic) gave sij_pp_ps = 10.4 ps. With the ripple on, its edge
error jumps by ±0.5 ps from cycle to cycle, and near the ripple's trough one or two cycles
stand 3 ps above their neighbours while vd moves smoothly. The jitter run at T/200 on the
same corner lies on a smooth curve to 0.01 ps.

**Check.** Two hand runs of the open loop at the supply run's codes (5 taps, inverted, pump
preset to its lock point, pd_en low), 18 mV of 10 MHz ripple from 20 ns, one ripple period
read, in a run folder outside the repository with the cells of that supply run:

| longest step | edge error, mean | peak-to-peak over one ripple period | cycle to cycle | timepoints | elapsed |
|---|---|---|---|---|---|
| T/50 | +18.0 ps | 7.3 ps | ±0.4 ps zigzag | 3,749 | 269 s |
| T/200 | +12.8 ps | 6.3 ps | smooth | 10,393 | 438 s |

**Cause.** At T/50 the line's edges are computed about 5 ps late and scatter by a few tenths
of a picosecond, and the crossings are interpolated across steps of about 20 ps. The closed
loop takes out the static part, since the detector sees the same late edge, but the scatter
and about 1 ps of extra peak-to-peak remain in the figure. The 3 ps jump near the trough does
not appear in the open loop at either step, so whether it is the loop or the step is not known.

**Fix.** None yet. A supply run at T/200 (about 300 cycles) would cost over 50 CPU minutes.
The figure stands as read, 10.4 ps against 25 ps. In the open loop T/50 read the ripple's
peak-to-peak 1 ps higher than T/200.
