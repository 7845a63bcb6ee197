# loop400 at ff: where the cost per cycle goes

**Seen.** The whole loop from reset cost 2-3 times more per cycle at ff than at tt in earlier
runs (75.4 CPU minutes for 753 cycles at ff against 44.9 for 817 at tt in CI run e278a33), and
the locked limits now hold `lock_400` and `lock_400_start` on loop400 at every corner in CI.

**Measured.** The first 50 ns of loop400's main deck from reset (CENTRE, the logic in
d_cosim, `deck.LOCK_OPTIONS`, longest step T/50), one ngspice thread, the extracted line of
commit 75f6a7e, run by hand in `/work/runs/short-*` on 2026-12-21 from the decks that
`signoff sim signoff/impasta.toml loop400 --corner X` wrote, with only `.temp` changed:

| process, temperature | timepoints | Newton iterations | iterations a timepoint |
|---|---:|---:|---:|
| tt, 27 °C | 1,769 | 9,121 | 5.2 |
| tt, -40 °C | 1,922 | 11,041 | 5.7 |
| ff, 27 °C | 1,887 | 10,335 | 5.5 |
| ff, 125 °C | 1,842 | 9,509 | 5.2 |
| ff, -40 °C (the ff corner) | 2,239 | 16,857 | 7.5 |
| ff, -40 °C, gmin 1e-10 | 2,201 | 16,746 | 7.6 |
| ff, -40 °C, abstol 1e-11 | 2,237 | 17,079 | 7.6 |
| ff, -40 °C, rshunt 1e11 | 2,192 | 16,622 | 7.6 |

The cold end, not the fast process alone, raises the cost: ff at 27 °C costs about what tt
does, and each of ff and -40 °C alone adds 10-20 % of iterations, together 85 %. A larger
gmin, a looser abstol or a shunt on every node changes nothing, so it is not a floating
node that the solver struggles with. The steeper device curves at -40 °C take more Newton
steps at each edge.

**The whole run.** `signoff sim signoff/impasta.toml loop400 --corner ff` on the same commit
(run folder `/work/runs/cost-ff`, 2026-12-21, machine shared with five helpers' runs, load
6-11 on 8 cores): locked = 1, flag 548 cycles after reset, 6 taps inverted, vd +59.9 mV,
start 218.2°, -13.4 ps mean and 4.4 ps pk-pk over the hold, 33.2 CPU minutes. That fits CI
beside the tt run (42.8 CPU minutes in CI run 884a2bf), so no change was made to the deck.
