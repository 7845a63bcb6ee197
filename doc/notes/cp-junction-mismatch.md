# cp: junction areas doubled the pulsed up/dn mismatch

**Block:** `dll_cp` (spice/dll_cp.spice). **Seen:** `benches/cp_char.sp` by hand after the
junction areas went onto every device (L1), schematic, 2026-12-20, run folders under the
worktree's `build/runs/` (cp: tt, ss; cpv: ss variants; cpf and cpchk: the kept variant and
the first cut against the bias generator of branch bias).

**Symptom.** Up/dn mismatch of the pulses over the span's outer parts (0.2 < |vd| <= 0.4 V):
-2.16 / +2.12 % at tt and -2.94 / +3.17 % at ss, against -0.56 / +0.54 % and -1.22 / +1.35 %
without areas (run cp2), and over the 2 % budget. Centre-band Icp fell from 39.80 to 39.14 uA at
tt. The DC figures barely moved (worst mismatch 0.27 % at tt).

**Cause.** The mechanism of doc/notes/cp-span-end-mismatch.md with more capacitance on it. In
the bench's one-sided pulse trains the dummy nodes stray 60-90 mV from their outputs (ss, the
same deck with dum_p, p1d and p1s written out: dum_p - vcp_p = -88 mV at vd = +0.48 V in an UP
train, +64 mV in the DN train after it). At each switch-over the steering node (the cascode's
drain and both switches) jumps by that difference, and its junction charge, now about twice
what the bare schematic had, comes off the pulse.

**Attempts** (ss unless named, outer-span mismatch -/+, this branch's bias):

1. Dummy holding capacitors 0.5 to 1.6 pF (28 x 28 um): -5.51 / +5.87 %. Worse, since the
   follower recovers each pulse's step more slowly.
2. PMOS cascode gate moved up (vpc diode W4 to W8): -4.12 / +4.71 %, CM error 30.7 mV; moved
   down (W2.5): -3.39 / +3.58 %. The first cut's vpc is the best of the three.
3. Cascodes halved (P 2 x W8, N 1 x W8 L0.5), less junction on the steering node:
   -2.34 / +2.58 %, CM error 15.1 mV.
4. Attempt 3 plus followers of twice the current and width (80 uA tails), so that the dummy
   node strays half as far: -1.76 / +2.07 % at ss, -1.05 / +1.18 % at tt, and with the bias
   generator of branch bias -0.97 / +0.99 % at ff. With that bias at tt, though, the bench's
   transient started in a stuck state (Icp 2 uA, CM error 352 mV), which the first cut with the
   same bias does not show (-2.08 / +2.04 %). No time was left to find whether the state is the
   bench's (doc/notes/cp-bench-false-dc.md) or the pump's, so attempt 4 was taken back out.

**State.** The pump is the first cut with junction areas. Open: the outer-span mismatch at tt
(about 2.1 %) and ss (about 3 %) in one-sided trains, and attempt 4's stuck start at tt, to be
settled with an operating-point check of the pump alone before it comes back.
