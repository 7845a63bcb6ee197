# rj: the noise part's cost

**Seen.** The random-jitter part of the model bench took 4.6 CPU minutes at tt
(`rj_cpu_minutes`, `signoff sim signoff/impasta.toml model --corner tt`, branch rj4,
2026-12-21), against the 3 CPU minutes a corner that CI can give it. The whole bench took
17.4.

**Cause.** Every deck is the whole core, so the kicked transient costs about 2 CPU seconds a
nanosecond, and each of the noise deck's five bias points takes its own operating point with
gmin stepping, as does the pre-run.

**Attempts** (each a hand run of the decks at tt, branch rj4, unless named):

- 24 kicks in 36 cycles at T/200, each deck with its own operating point from the centred
  core: 241 CPU seconds for the pre-run and the kicked run alone, and the noise deck's
  operating point failed (design note "Random jitter: the noise deck's operating point and
  its missing contributions").
- 20 kicks in 25 cycles at T/100, the kicked run started from the pre-run's operating point:
  178 CPU seconds for both transients, 83 for the noise deck.
- The same in the model bench (run above): 4.6 CPU minutes; 3.9 at ss (commit ab89179).

**Open.** The next steps are fewer bias points in the noise deck, a pre-run of fewer cycles,
or two kicks a cycle read on the tap's rising and falling edges.
