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

**Hand run.** The pump deck's two halves were then run by hand in a scratch folder, each in a
deck of its own and shortened to 24 cycles, on the same cells with the ff header written as
the sign-off writes it. Both behaved: int_clk 296-309 ps late at the start with vd rising
13 mV a cycle, and 200 ps early with vd falling 7.9 mV a cycle. The fit on those cycles gave
kcp up 4.36e7 V/s, dn 4.78e7 V/s (mismatch -9.2 %), a drift of 0.34 mV a cycle and a dead zone
of 3.7 ps. So the failure is not in the pump or PD at ff as such; it is still to be found in
what differs in the bench's run (40 cycles, both halves in one ngspice session).

**Next.** Rerun at ff with its own output folder (`--out build/signoff/model_ff`), print the
cycles' errors and vd changes, and keep only cycles with |e| under T/4 in the fit if the
pairing folds.

**Later** (`signoff sim signoff/impasta.toml model --corner ff`, branch model, 2026-12-21,
commit 0be7d29). The pump deck's log at tt showed why its operating point was fragile: the
twin capacitor's node ct had no DC path, so every stepping method failed on a singular
matrix and the operating point fell through to the transient one. With a 1 Tohm path on ct
and the centred core's `.nodeset`, the ff fit gave kcp up 4.94e7 V/s and dn 4.72e7 V/s
(mismatch +4.6 %), a drift of 22 uV a cycle and a dead zone of 16.9 ps. The first reading
above (a wrong start from the transient operating point) fits, but was not proven.
