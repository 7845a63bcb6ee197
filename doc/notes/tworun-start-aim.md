# tworun400: the transistor starts missed their aim

**Seen.** The held transistor runs must start 40 ps either side of the edge that the transistor
loop settles to. Aimed from the hybrid's settled vd (`signoff sim signoff/impasta.toml tworun400
--corner ss`, branch tworun, 2026-12-21, its transistor part rerun by hand) the early start began
only 14 ps early, and `transistor_sign_ok` read 0. Aimed from the transistor tuning table, at the
vd where the table's path at the settled taps puts `int_clk` early by the detector's input skew
(`signoff sim sweeps/rows.toml tworun400 --corner ss`, branch tworun4, commit e63ef64,
2026-12-21, 09:22, schematic), both starts read about 20 ps earlier than aimed:

| start | vd | aimed | first error | tenth error | move |
|---|---|---|---|---|---|
| early | +94.2 mV | -56.9 ps | -78.4 ps | -40.2 ps | +38.1 ps |
| late | +63.4 mV | -16.9 + 40 = +23.1 ps | +3.0 ps | +2.9 ps | -0.1 ps |

The late start barely moved against three solver errors of 10.5 ps, so the sign check failed
again, and the early start came within 2 ps of the count check's ±80 ps.

**Cause.** The tuning table presets the pump's common mode to vcm (760 mV at ss). The loop settles
with it 45 mV lower (715.6 mV in the hybrid), and the held runs start there, since the pump and
the control buffer are transistors in the hybrid too. The line reads that common mode: at the
hybrid's settled vd (+55.5 mV) the table puts the transistor edge at +44.7 ps, but the same start
read on transistors with the settled common mode gave +30.5 ps. Besides, both starts drift about
2 ps a cycle later over their first three cycles, before the loop's correction shows.

**Fix.** After the settling run the bench reads the transistor path once more: the core held at
the settled codes, the pump preset to the hybrid's settled vd and common mode, pd_en low for
m + 2 cycles, and the first edge error after pd_en rises, as the starts read it (`held_probe`).
The table's path is moved to pass through that reading, and the lock point is found on it. The
target is no longer the detector's skew alone but the loop's own offset: the hybrid's settled
error less its own detector skew (the pump's offset, common to both) plus the transistor
detector's skew. At ss that is +4.6 - 1.7 - 16.9 = -14.0 ps, against -16.9 ps before.

With the probe but the skew alone as target (the transistor part of `benches/tworun400.py` run
by hand on the files of the 09:22 run, 2026-12-21, 10:20, schematic) the starts read as aimed,
but the late start still moved too little. That hand run lacked the ngspice initialisation that
signoff gives its runs (HSPICE compatibility among it), and the same probe deck read 5.9 ps later
there than in the signoff run below, so its figures show the trend only:

| start | vd | aimed | first error | tenth error | move |
|---|---|---|---|---|---|
| early | +88.7 mV | -56.9 ps | -58.9 ps | -29.8 ps | +29.1 ps |
| late | +58.1 mV | +23.1 ps | +23.2 ps | +13.0 ps | -10.2 ps |

The early start's correction, about 4 ps a cycle at -40 ps, and the late start's, about 3.6 ps
a cycle at +20 ps, place the loop's own lock point near -8 ps rather than -17 ps, so the late
start was some 31 ps from it and the early one 51 ps. The offset-aware target moves both starts
3 ps later.

**Result.** `signoff sim sweeps/rows.toml tworun400 --corner ss` (branch tworun4, commit 230a11a,
2026-12-21, 10:29, schematic) met all four rows. The target came to -14.0 ps (hybrid error
+4.6 ps, hybrid skew -1.7 ps, transistor skew 16.9 ps), the probe read +24.6 ps at the
hybrid's vd where the table said +44.7 ps, and the lock point moved from +77.7 to +70.0 mV:

| start | vd | aimed | first error | tenth error | move |
|---|---|---|---|---|---|
| early | +85.2 mV | -54.0 ps | -55.3 ps | -27.7 ps | +27.6 ps |
| late | +54.8 mV | +26.0 ps | +26.6 ps | +14.4 ps | -12.1 ps |

Three solver errors come to 11.0 ps (3.68 ps each), so the late start passes by 1.1 ps. The
margin is thin because both starts drift later over their first cycles, which the early start's
move gains and the late start's loses.
