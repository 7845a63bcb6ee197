# PD: arming raced the earlier input edge

**Block:** `dll_pd` (self-initialising phase detector). **Bench:** `benches/pd_char.sp`, part 3
(arming), tt.

## What failed

First cut: an SR latch set whenever `en = 1` and both inputs were low, its output releasing
the two flops' reset. With fb lagging ref by 300 ps and `en` rising 125 ps before a ref edge
(both inputs low, so the latch set at once), the release reached the flops after ref had
already risen: ref's flop could not precharge and missed that edge, fb's flop caught the late
fb edge, and the detector gave a **dn** pulse of 612 ps and then 1,605 ps before recovering:
the wrong-sign start the self-initialising detector exists to prevent. The mirror case (fb
leading by 300 ps, `en` 375 ps before the ref edge) gave up pulses of 912 and 1,305 ps.
`arm_wrong` = 4 of 20 starts.

A second cut clocked two flops on the start of each both-low interval (`en` synchronised,
then released); the release then came with the second flop's clock-to-output, in the middle
of the interval it had just clocked on: 440 ps (tt) and 580 ps (ss) after the interval began,
which shortens the error range over which arming is right to about T/2 - 0.6 ns.

## Cause

A release that can fall at any moment of a both-low interval, or late in it, races the
earlier of the two rising edges that end the interval. A TSPC flop that is released after its
input has risen waits for the next edge, while the other flop, whose input is still low,
fires: the first pair is split.

## Fix

`en` passes two static flops clocked at the **end** of each both-low interval (the earlier
rising input), so the synchronised copy `arm2` is settled during the high part of the period.
The release comes at the **start** of the next both-low interval straight from the input
inverters: `set_n = NAND3(arm2, refb, fbb)` sets a NAND latch whose output feeds the reset
gate (four gates from the later falling input to the flops' precharge). Input inverters and
the release path were widened for speed. The release now precharges the flops 256 ps (tt),
326 ps (ss), 206 ps (ff) after the later input falls, and arming is right at 400 MHz up to an
error of 1000 ps (250 ps of both-low interval) at tt and ss (`arm_range_ps`).

## Run

`pd_char.sp` at tt, part 3: before, `arm_wrong` = 4; after, `arm_wrong` = 0 over the 20
starts, every start arms on the third (one start: fourth) reference edge after `en`. Figures at
every corner: `doc/blocks/pd_div8.md`.
