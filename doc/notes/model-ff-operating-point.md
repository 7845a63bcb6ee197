# model: the taps deck's operating point at ff

**Seen in.** CI run 628669c, `model` at ff: the taps deck's operating point overflowed the kit
resistor's expression in dynamic gmin stepping (`Error: ... out of range for ^`), which voids
a run. `deck.run` then ran the deck again with true gmin stepping (`gminsteps=20`), which fell
through to the transient operating point, and the delay table came out non-monotonic (tap 1:
670, 399, 591, 494 ps over the span), so the fit stopped the bench.

**Cause.** Each of the seven transients held vd at a point of the span from its own operating
point, found from all nodes at zero. At ff the stepping path from zero passes through node
voltages far outside the kit resistor's range, as in the tworun400 decks (design note
"tworun400: operating points of the hybrid and preset decks").

**Attempts** (`signoff sim signoff/impasta.toml model --corner ff`, branch model, 2026-12-21,
unless named otherwise).

1. A plain Newton iteration from a `.nodeset` of the centred core's operating point (found
   first in a deck of its own, with the options of every deck). At ff Newton met a singular
   matrix at a kit resistor's inner node (`xcore.xbias.xrb3.t2`), dynamic gmin stepping failed
   without an error line and true gmin stepping completed. The table was monotone (D_16 2,208,
   2,298, 2,669, 3,455 ps at vd = +0.45 to 0 V), but each operating point cost about 2 CPU
   minutes, some 14 for the seven. At tt Newton converged at once.
2. The transient started with `uic` from the same voltages as `.ic`, with no operating point
   (a hand run of the first point at ff): no error, but the line never switched in 14 ns.
3. Each transient started at vd = 0 and ramped vd to its point before ext_clk's first edge
   (the model part of `signoff sim signoff/impasta.toml compare --corner tt`). The reading on
   ext_clk's third edge was not settled: D_16 at vd = -0.15 V read 4,476, 4,699 and 4,801 ps
   on the second, third and fourth edges. The control buffer settles with a time constant
   of about 2.6 ns.

**Fix.** One transient from the centred core (vd = 0, the `.nodeset`'s own point, so one
operating point) steps vd through the seven points, 22 ns apart. Each point is read on the
first ext_clk edge 12 ns after vd reached it (4.6 time constants), and the reader stops the
bench if int_clk's edge comes after vd moves on. The pump deck, which starts centred, takes
the same `.nodeset`, and its twin capacitor a 1 Tohm path to ground: the floating node had
sent its operating point to the transient operating point.

**Result.** The next ff run with a longer first point (20 ns of settling) still read every
tap's delay longer at +0.45 V than at +0.3 V (D_16 2,145 against 2,123 ps; tap 2 by 3 ps),
so the turn is the circuit's and not the reading's. The bench now leaves such a span end out
of the model's span and says so. With that, `signoff sim signoff/impasta.toml model --corner
ff` (commit 0be7d29, 28.9 CPU minutes) gave lock_cycles_250 = lock_cycles_500 = 720 and
bw_ratio_max = 0.083 (model figures on schematic blocks).
