# cp: up/dn mismatch over 2 % near the span's ends at 125 C

**Seen.** The pump's bench (`benches/pump.sp`, dll_cp alone on an ideal 20 uA reference) at the
crossings, run `signoff sim sweeps/crossings.toml pump --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high
-j 1 --out build/cross/pump2`, branch cross5, 2026-12-21, schematic:

| crossing | trains, 0.2 < vd <= 0.4 V (+ / -) | alternating pulses (+ / -) | vd of the alternating runs (V) |
|---|---|---|---|
| ss_cold | +2.71 / -2.44 % | -1.01 / +0.89 % | +0.35 / -0.32 |
| ff_hot | -3.67 / +3.65 % | -3.30 / +3.39 % | +0.46 / -0.44 |
| ss_rc_low | -3.77 / +3.79 % | -2.65 / +2.69 % | +0.45 / -0.43 |
| ff_rc_high | -1.15 / +1.22 % | -1.25 / +1.21 % | +0.36 / -0.33 |

The centre band meets 2 % everywhere (at most 0.15 %). The trains' figure is the row
(`pump_mismatch`); the alternating pulses are the state near lock.

**Cause (our reading).** The one described in doc/notes/cp-span-end-mismatch.md, grown at 125 C:
near the top of the output range at 1.71 V the PMOS source, its cascode and switch have the
least headroom, so each pulse's charge depends on the step at the source's drain, and the
dummy node lags its output in one-sided trains. Both hot crossings also have the low capacitor
corner, whose larger steps carry vd to +-0.6 V before the bands are read and put the
alternating runs nearer the span's end, so these runs do not separate temperature from the
capacitor corner. At +-0.45 V the alternating pulses miss too, so it is not the trains alone.

**Fix (not done in this task).** As that note proposes: more headroom for the PMOS source at
the top of the range (lower switch drop, vpc moved down) and a follower that holds the dummy
nodes in one-sided trains.

**Fixed.** The pump that sets Icp from the tap code steers its sources below the cascodes, so
the outputs see only saturated drains, and its followers run at about 2.4 Icp
(doc/notes/cp-switch-charge.md, cp-cascode-bias-ff-hot.md). With it the row reads 0.50 % at
ss_cold (the ss, -40 C run of `signoff sim signoff/impasta.toml pump --corner ss`, the same
corner), 1.41 % at ff_hot and 0.83 % at ss_rc_low, over 0.2-0.45 V of vd at 4 and at 16 taps
(`signoff sim sweeps/crossings.toml pump --corner ff_hot --out build/pump/x_ff_hot2`,
`... --corner ss_rc_low --out build/pump/x_ss_rc_low`, branch pump, 2026-12-21, schematic).
