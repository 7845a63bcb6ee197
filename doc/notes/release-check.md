# Release check: the line passes, the whole design does not yet

**Run.** `signoff run signoff/line.toml --release -j 2` (branch ext5, 2026-12-21, the drawn line
from `make layout`) ended **SIGNOFF PASS**: DRC, LVS and the extraction passed, `line_swing`
met at the six corner and temperature pairs, and the layout fault caught by LVS. That run
compared no locked file, since its folder had no `../shared/lock` beside it; `signoff lock`
on main passed the same day.

`signoff run signoff/impasta.toml --release` was not run. A release admits no open item, and
`signoff/pending` holds rows of `impasta`, so the run would fail on them whatever the benches
read. What stands in its way, each with its record:

| item | state | record |
|---|---|---|
| lock_400, lock_400_start, lock_400_count | met at ss and ff, but outside CI for their cost (93 CPU minutes a landing) | `doc/notes/sim-budget.md` |
| lock_400_sign | missed at ss and ff on the extracted line | `doc/notes/ss-400-fast-end.md`, `doc/notes/tworun-sign-ff-extracted.md` |
| dj_400, model_step | met at tt and ff, no value at ss (the loop does not settle within the bench's cycles) | `doc/notes/ss-400-fast-end.md` |
| spe | met at tt and ss; ff has 2 of 8 samples | `doc/notes/sim-budget.md` |
| rj_line (stretch) | 4.0 / 2.7 / 3.7 ps against 3 ps | `doc/notes/rj-line-over-budget.md` |
| duty (stretch) | not built | |

None of these has three recorded attempts that show it out of reach, so none may carry
`out_of_reach` yet. The planted faults stand at two circuit faults (`circuit_sign` in CI,
`fault_circuit_model` in `sweeps/rows.toml`), nine logic faults and one layout fault.
