# compare: the transistor run did not finish, then stopped on its own edge check

**Seen in.** `signoff sim signoff/impasta.toml compare --corner tt` (branch model,
2026-12-20): the bench made its fits and then hit its 45-minute limit inside the compare
transient, 169 cycles at 400 MHz with vd preset by `.ic` to the model's lock point, so no
comparison figure came out.

**Cause.** The transient was long (m + 2 closed cycles, 64 of settling, 50 after each step)
and ran at the default charge tolerance, and the preset came from the model's lock point
rather than from the transistors, so the loop spent its first cycles pulling in.

**Fix.** The loop now starts from the started-in-lock pre-run (`inlock.pre_run`, 2.4 CPU
minutes at tt), settles for 48 cycles and reads 40 after each step, 134 cycles in all, with
the charge tolerance of the lock runs (`chgtol=1e-13`). The compare bench fits its pump on
24 cycles a half instead of 40. The next run at tt (branch model, 2026-12-21) finished its
transient in about 16 minutes of wall time but stopped on the bench's own check that pd_ref
steps by 100 ps and by nothing else. The check had compared pd_ref's edges with ext_clk's,
and ext_clk's edges moved 4.4 ps when int_clk's timing changed after the step (ext_clk also
clocks the window's samplers). It now compares pd_ref's edges with its own source's, within
5 ps, since edges are read between coarse timepoints. Read again by the corrected reader,
that run's waveform gives step_error_pct = 14.3 (model figure against schematic transistors).

**Still true.** At tt the loop starts 35 ps late against pd_ref and settles to -21 ps within
about 30 cycles, then creeps by 0.2 ps a cycle. The model's beta at 5 taps is 0.04, so the
step's response takes about 25 cycles a time constant. pd_ref drives the PD alone and leads
ext_clk by 19 ps at the PD, a skew the bench prints as `ref_skew_ps`.
