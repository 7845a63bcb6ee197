# Fallback pull-in at ff: the solver's tolerance, not the loop, kept it from settling

**Seen.** The CI run after the window's retune (commit 9562f83, 2026-12-21) ended in SIGNOFF
FAIL on one item: `pullin250fb` at ff had not finished after its 40 minutes, so
`fallback_lock` had no value there. The same bench on that commit, in a `signoff run
signoff/impasta.toml --only spec -j 8` on a clean clone (2026-12-21), timed out the same way;
its waveform holds 180 cycles and three kicks, near 222, 362 and 542 ns, where the edge error
rose from a few ps to as much as +702 ps and came back over six to eight cycles. Between kicks the error scattered by
7.8 ps rms from one cycle to the next. CI run a31f1d7, before the retune, had settled the same
bench at ff in 143 cycles and 28.0 CPU minutes with 7.8 ps of scatter and no kick.

**Cause.** The bench ran at reltol = 2e-3 (`inlock.OFFSET_OPTIONS`), chosen for the
started-in-lock runs at tt. At ff, -40 C and 250 MHz that tolerance is too loose:
- The settling test asks two successive differences of three 32-cycle means to stay within
  1 ps. With 7.8 ps of scatter a cycle the means carry about 1.4 ps of noise each, so the test
  passes by chance. At a31f1d7 it passed at 143 cycles; at 9562f83 it had not passed by 180.
- The first kick starts at 218 ns with a pump pulse of 1.4 ns and then 1.6 ns on dn, which moved vd by
  -135 mV in 4 ns with ref and fb 2 ps apart. The detector alone, driven by the run's own
  ext_clk and int_clk waveforms over 190-240 ns (hand deck, ngspice, ff, -40 C, 1.89 V, 15 fF
  on each output), gave ordinary pulses of 196 ps (up) and 181 ps (dn) on that cycle.

**Attempts.**
1. KLU at the same tolerance (`inlock.KLU_OPTIONS`, extracted line, `signoff sim
   signoff/impasta.toml pullin250fb --corner ff`, branch ext5): 8.5 ps of scatter, a kick of
   +499 ps near 858 ns, not settled when it timed out at 40 minutes (about 36 CPU
   minutes).
2. KLU at the default tolerances (the same run with `deck.OPTIONS` and KLU, a scratch copy of
   branch ext5): locked = 1, settle_ps 0.62 at 111 cycles, error -13.8 ps, 2.7 ps of scatter,
   no kick, 14,157 timepoints and 9.4 Newton iterations each, 17.3 CPU minutes in all.

**Fix.** The bench runs at the default tolerances with KLU (`inlock.KLU_DEFAULT_OPTIONS`). The
other benches on `OFFSET_OPTIONS` (spe, compare, tworun400's held runs) read fewer cycles and
settled where they ran; whether the loose tolerance kicks them too has not been run.
