# bias: start-up stuck when cold

**Seen.** At -40 C on a 1 us or a 100 us ramp to 1.71 V the bias settled at 0.43 uA (ss) instead
of 11.4 uA, at tt and ff much the same (design review L2). The bench `bias` with the old netlist
gives start_1us_ratio = start_100us_ratio = 0.038 at ss, -40 C, 1.71 V (`signoff sim
signoff/impasta.toml bias --corner ss --at temp=-40 --at vdd=1.71`, branch bias, 2026-12-20,
schematic). The CI corners pair -40 C with 1.89 V only, so no corner run had shown it.

**Cause.** The start device `xms3` ran from the PMOS gate `pg` to the NMOS gate `ng`, gate at
`st`. Lifting `ng` through it needs `pg` above `ng`, and cold the PMOS's Vsg plus the NMOS's Vgs
exceed 1.71 V, so the device could neither finish the start nor let go: `xms2` pulled `st` part
way down and the loop rested in a weak state with both start devices half on.

**Fix.** `xms3` now pulls `pg` alone down to vss, which needs only the PMOS's Vsg. `xms2`, which
senses the running current, is a copy of the core's NMOS diode, so `st` falls once the core
carries more than the pull-up's 0.5-1.0 uA, and running it holds `st` at 3-8 mV, where `xms3`
leaks at most 11 pA. When the core was later changed (doc/notes/bias-current-spread.md), `xms2`
had to follow the new diode: left at the old W4 L2 it carried less than the pull-up, `st` stayed
high and the start-up set the current (38 uA at tt instead of 20).

**Run.** `signoff sim signoff/impasta.toml bias --corner tt` (and ss, ff), branch bias,
2026-12-20, schematic: every ratio 1.000 at -40 / 27 / 125 C and 1.71 / 1.89 V, 18 runs
(doc/blocks/cp_bias.md). The rows bias_start_1us and bias_start_100us keep it in CI.
