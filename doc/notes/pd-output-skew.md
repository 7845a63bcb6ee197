# PD: up/upb crossings 14 ps apart

**Block:** `dll_pd`, output pairs (`up`/`upb`, `dn`/`dnb`). **Bench:** `benches/pd_char.sp`,
part 4 (50 % crossings at zero error); the sizing was explored with a one-transient copy of
that part in the run folder.

## What failed

First cut: each output pair made as INV-INV (true) and TG-INV (complement), final inverters
0.84/1.68 um, weak cross-coupled keepers (L = 0.3 um) on the outputs. At tt `upb` fell 13.6 ps
before `up` rose and rose 10.1 ps after `up` fell (same on `dn`/`dnb`): the complement's low
time was 24 ps longer than the true output's high time, so the pump's two steering switches
would be on together (or off together) for about 12 ps on each edge.

## Cause

The true output rises through a PMOS and the complement falls through an NMOS; at a P/N width
ratio of 2 the PMOS edge is the slower one, and the first inverter of the true path (0.42/0.84)
has the same skew.

## Fix

P/N ratio 2.6 in both paths (first inverter 0.42/1.1, final inverters 0.84/2.2), transmission
gate 0.42/0.84. At tt the crossings now differ by +2.8 ps (`upb` fall after `up` rise) and
-1.4 ps (`upb` rise before `up` fall). Variants tried and dropped (tt / ss / ff, worst of the
two crossings): keepers at the middle nodes (17 / 33 / 5 ps), full-strength output keepers
(6 / 17 / 4 ps), no keepers (11 / 16 / 9 ps), a wider first-stage driver (3 / 14 / 9 ps).

## What remains

The transmission gate does not track an inverter across corners: at ss the crossings still
differ by about 11 ps, at ff by about 5 ps (see `doc/blocks/pd_div8.md`). The two pairs are
identical, so the effect is the same on up and dn and cancels at lock to first order; it is
left for the pump designer to judge against the pump's switch timing.
