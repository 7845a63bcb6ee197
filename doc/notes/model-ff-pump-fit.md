# model: the pump fit at ff gave a negative UP gain (open)

**Seen in.** `signoff sim signoff/impasta.toml model --corner ff`, branch model, 2026-12-20,
with the taps deck holding vcp (commit 0f537d6). The taps deck ran clean (D_8 = 2,510 ps and
D_16 = 4,754 ps at vd = 0, td_c 280 ps). The pump deck ran at 8 taps with periods of 2,260 and
2,760 ps, and the fit stopped the bench: "kcp up -4.62e+08 V/s, dn 4.83e+08 V/s: a late int_clk
must raise vd and an early one lower it". Both gains are ten times the 4e7 V/s of tt and ss,
and UP has the wrong sign, so the rows lock_time_250, lock_time_500 and loop_bw have no value
at ff.

**Cause.** Not found. The run folder was emptied by the next run of the same bench before the
cycles were read, so the per-cycle errors and vd changes are not at hand. Two readings fit the
message and are still to be told apart: the PD arming with the wrong sign at ff, which would
drive vd away and let the error grow to where the nearest-edge pairing folds it, or the
centring switch's release moving vd by more than a pulse's worth in the first counted cycles.

**Next.** Rerun at ff with its own output folder (`--out build/signoff/model_ff`), print the
cycles' errors and vd changes, and keep only cycles with |e| under T/4 in the fit if the
pairing folds.
