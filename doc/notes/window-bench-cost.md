# Window bench: 14 CPU minutes at ff, most of them on samples far from any threshold

**Bench:** `benches/window.py`. **Seen:** CI run 628669c (9.5 / 8.2 / 14.6 CPU minutes at tt /
ss / ff) and a repeat at ff in this worktree before any change (`signoff sim
signoff/impasta.toml window --corner ff`, 2026-12-21: 14.1 CPU minutes, 12 pre-run cycles and
86 sweep cycles, 7,559 timepoints in the sweep).

**Symptom.** Over 10 CPU minutes a run at ff. A cycle of dll_core costs about the same at any
period (the edges, not the quiet time, take the solver's work), so the cost is the number of
cycles: 98 at about 8.6 CPU seconds each at ff.

**Cause.** Two things made the stretches long. First, the pre-run ran 16 taps, which put
int_clk's edge about 1 ns after ext_clk's, while the sweep holds it within a few hundred ps.
A hand deck at ff (dll_core, Vctrl centred, 400 MHz; run folder `build/hand`) showed the line's
first cell 11 ps slower and td_c 2.5 ps longer with 11 taps selected than with 16: the
window's and the PD's edges kick the line's bias when they fall on its own. In the sweep the
delay at the chosen tap count came out 25-45 ps longer than the pre-run's at ff and 50-75 ps
at tt (run B of doc/blocks/window.md), so the stretches reached 60-75 ps beyond the thresholds'
bands. Second, the stretch around zero stepped 10 ps a cycle across all 410 ps, although only
three bands of 40-60 ps hold a threshold.

**Fix.** The pre-run selects 11 taps and runs 6 cycles (the line has settled from the fifth
edge). The sweep's t_e then landed within 10 ps of its targets at ss and ff, but about 30 ps
below them at tt, so the stretches still cover each band by 35 ps. Around zero the sweep steps
10 ps across lead's, early's and lag's bands and takes one 25 ps step where they leave a gap;
W's stretch runs over 1.0-1.7 td_c and the PD's from -100 to +50 ps. The readers are
unchanged. The sweep is 70 cycles instead of 86 and the pre-run 6 instead of 12.

The longest time step went from T/50 to T/100. At T/50 the hand deck's e2 - e0 moved by
5.6 ps from edge to edge in a periodic steady state (0.1 ps at T/100), and one ff run read lag
out of order (1 at 127 ps, 0 at 136 ps, 1 at 146 ps), which the reader refuses. At ff two
runs of the new window took 12.5 CPU minutes at T/50 and 12.7 at T/100 (with and without the
bias decoupling), so the step costs little.

**Not met.** With the new window (doc/notes/window-width-converter-slope.md) the bench took
9.7, 8.4 and 12.4 CPU minutes at tt, ss and ff (`signoff sim signoff/impasta.toml window`,
2026-12-21): ff is still above 10. A cycle now costs 7.6, 6.5 and 9.7 CPU seconds at tt,
ss and ff against 5.8, 5.0 and 8.5 before; whether the six new buffers, the shorter time step
or the machine's load (8-12 runs on 8 cores) accounts for that was not separated.

Attempts at the figure, each a window bench run at ff on this branch:

- Stretches covering each band by 10-15 ps, 50-55 sweep cycles: 10.9 CPU minutes at ff (MIM
  3.35 um, 10 ps) and 5.2 at ss (MIM 3.0 um, 15 ps), but at tt t_e landed 30 ps below its
  targets and late never switched inside its stretch, so the stretches were widened again.
- The same at T/50 with the bias decoupled: 12.5 CPU minutes (MIM 3.0 um).
- Stretches covering each band by 35 ps, 70 sweep cycles, T/100: 12.4 CPU minutes.
