# Random jitter: the noise deck's operating point and its missing contributions

**Seen.** The first noise deck (hand runs of `benches/noise_line.py` at tt, 5 taps, inversion
on, vd +105 mV) started from the centred core's `.nodeset`. Newton failed at once, dynamic and
true gmin stepping failed (a kit resistor's body expression overflowed, "out of range for ^"),
and source stepping failed too, so ngspice fell back to a transient operating point. Once the
operating point converged, the noise plot held only `inoise_spectrum` and `onoise_spectrum`
and no device's contribution.

**Cause.** The centred core's operating point is taken with no inversion and ext_clk low. With
the inversion on, every tap of the line sits the other way round, so the `.nodeset` pulled the
line towards a state that is not a solution. The contributions were missing because ngspice
keeps them only when `noise` is given its summary argument.

**Fix.** A short pre-run at the lock point's codes and vd takes its own operating point (with
the gmin stepping of every deck) and prints it, and the kicked run and the noise deck start
from that. In the noise deck ext_clk is held at the level that leaves the line as the pre-run
had it, and the forced input of cell 3 starts at 0.4 V of the pre-run's polarity and walks
towards balance. Exact balance is left out: it is a metastable point of the cross-coupled pair,
and 0.05 V already needed source stepping. `noise ... dec 1 1e5 1e8 1` keeps every device's
contribution. The noise deck then converged at all five bias points in 83 CPU seconds at tt.

**Seen again at ff.** The model bench at ff (`signoff sim signoff/impasta.toml model --corner
ff`, commit 604ac94, 2026-12-21) stopped in the noise deck: at one bias point dynamic gmin
stepping overflowed the bias resistor XRB4's body expression ("out of range for ^"), true gmin
stepping then converged and all five noise plots were written, but the error line voids a deck
run, so the bench exited with 1. **Fix:** the noise deck asks for true gmin stepping
(`gminsteps=20`) from the start, as the decks' retry does. A hand run of the noise part at that
run's lock point with the fix (commit 2b3e19d) wrote no error line, but true gmin stepping
failed at three bias points and source stepping took over, so the part cost 8.9 CPU minutes
and gave 4.41 ps (4.83 ps from the voided run's files, whose ISF mean differed by 14 %). A
cheaper start for the noise deck's operating points is still needed.
