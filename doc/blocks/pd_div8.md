# Phase detector (`dll_pd`) and divide-by-8 (`dll_div8`)

Schematic figures, transistors only (`spice/dll_pd.spice`, `spice/dll_div8.spice`), from the
benches `benches/pd_char.sp` and `benches/div8_char.sp` run by hand at each corner (tt 27 °C
1.80 V; ss 125 °C 1.71 V; ff -40 °C 1.89 V), ngspice 45, one thread, `method=trap`. No
mismatch run yet: the detector's offset below is the systematic one.

Every device carries its junction areas and perimeters (ad = as = 0.29 W, pd = ps =
2 (W + 0.29)). The first cut rounded the areas to two digits (0.12 for 0.1218 um², up to 1.6 %
low); they are now exact. Both benches were run again at tt afterwards (branch window,
2026-12-20, run folders `build/runs/pd` and `build/runs/div8` of the worktree, schematic) and
printed the tt column below to the last digit shown: least width 207.81 ps, skew -0.03 ps,
offset +0.03 ps, arming right up to 1,000 ps with no wrong period; the divider ok from 25 to
3,000 MHz and from any start. They took 20.7 and 8.3 CPU minutes. ss and ff were not run again:
the change is under 2 % of a drain area, and the margins are wide (least width 158 ps at ff
against 100 ps, skew 0.03 ps against 10 ps, divider range 3x the 1 GHz asked).

## `dll_pd`: self-initialising three-state detector

Ports `ref fb en up upb dn dnb vdd vss`; ref = `ext_clk`, fb = `int_clk`.

**How it works.** Each input passes two identical inverters; every gate hung on those
inverters is doubled with its inputs swapped, so both inputs carry the same load. Two TSPC
set-on-rising-edge flops (up clocked by ref, dn by fb) are cleared by `rst`, which rises once
both are set (NAND, NAND, the flop's clear: that path is the reset delay, so the least pulse
is 158 ps at ff and no extra delay cells are needed) or while the detector is not armed.
Arming ("Analog Delay Locked Loop with Wide Locking Range", section II.B, as the conventions
ask it): `en` is synchronised by two static flops clocked at the end of each interval in which
both inputs are low; the flops are released at the start of the next such interval, straight
from the input inverters, and a latch holds them released until `en` falls. The first rising
edges after the release are therefore the nearest pair, whichever input comes first. Each
output pair is INV-INV (true) and TG-INV (complement) with weak cross-coupled keepers.
About 145 transistors.

**Sign.** fb later than ref gives `up` as wide as the lag plus the reset pulse; fb earlier
gives `dn`. `en` = 0 holds `up` = `dn` = 0 (`upb` = `dnb` = 1).

Widths are areas (integral of the output over one period / vdd, what the pump switch sees),
400 MHz, 50 ps input edges, 15 fF on each output (10 fF switch + 5 fF wire).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| least width of up or dn over -1..+1 ns (ps) | 207.8 | 283.0 | 158.3 | ≥ 100 |
| width at zero error, up / dn (ps) | 219.7 / 219.7 | 300.0 / 299.9 | 167.7 / 167.7 | |
| 50 % width at zero error, up / dn (ps) | 223.0 / 222.9 | 303.5 / 303.4 | 169.8 / 169.8 | |
| offset: w_up - w_dn at zero error (ps) | +0.03 | +0.03 | +0.03 | |
| ref/fb skew: error where w_up = w_dn (ps) | -0.03 | -0.02 | -0.02 | ≤ 10 |
| gain, up side, +100..+1000 ps (ps/ps) | 0.998 | 1.003 | 0.999 | |
| gain, dn side, -100..-1000 ps (ps/ps) | 0.997 | 1.001 | 0.998 | |
| net gain (w_up - w_dn) through zero, ±50 ps (ps/ps) | 1.13 | 1.13 | 1.13 | no dead zone |
| up↑ to upb↓ / up↓ to upb↑ crossing (ps) | +2.8 / -1.4 | +10.7 / -10.1 | -4.8 / +4.5 | matched |
| ref edge to up 50 % at zero error (ps) | 319 | 409 | 262 | |
| arming: wrong periods over 20 starts (±300 ps, 10 en phases) | 0 | 0 | 0 | 0 |
| arming: reference edge after en of the first right pulse | 3rd (one start 4th) | 2nd to 4th | 3rd (one start 4th) | |
| arming right up to error (ps, 400 MHz; grid 100, 500, 700, 900, 1000, 1100) | 1000 | 1000 | 1100 (the top of the grid) | |
| largest width on up or dn while en = 0 (ps) | 0.001 | 0.03 | 0.0001 | 0 |

Near zero the two widths move by 1.13 ps per ps of error (both edges arrive within the reset
delay, so the reset comes a little later); beyond ±100 ps the active output grows 1.00 ps/ps
and the other stays at the least width (a reset pulse).

**Arming range.** The release precharges the flops about 256 ps (tt), 326 ps (ss), 206 ps (ff)
after the later input falls (run-folder measurement of the release path). Arming is right
while the both-low interval, T/2 - |error| with 50 % duty, is long enough for that release
(the flop's precharge need not be complete when the earlier edge comes): measured at 400 MHz,
right up to |error| = 1000 ps at tt and at ss (250 ps of interval) and to 1100 ps, the top of
the grid, at ff. At 1100 ps (150 ps of interval) it
fails in two ways: at tt the release comes after the earlier edge and the detector pairs each
edge with the far one, a steady dn of 1,430 ps for a 1,100 ps lag (a three-state detector at
equal frequencies keeps whatever pairing it starts with, so this is not a one-cycle event: the
loop would be pushed toward the next period); at ss the interval is too short to set the latch
and the detector never arms (no pulses; the logic's FAIL (lock) would follow). In the loop the
detector is enabled after the tap search, with a lag under td_c (≤ 530 ps): at 500 MHz and ss
that leaves an interval of about 470 ps less the int_clk duty error (±3 % is ±60 ps), above
the 250 ps measured to work (arithmetic on the 400 MHz runs, not a run at 500 MHz).

## `dll_div8`: TSPC divide-by-8

Ports `clk clk_div vdd vss`. Three nine-transistor TSPC toggle stages in ripple (each stage's
buffered output clocks the next), a small input inverter pair (constant load on `ext_clk`) and
an output inverter pair for the logic's bridge. No reset: four copies started from different
node states (tran `uic`, `.ic`) all divide by 8 after five output periods.

Figures: three successive output periods after five settling ones, each / 8 input periods;
`ok` when all are 8 T within 0.5 % and duty is 50 ± 5 %; 15 fF on `clk_div`; current is the
divider's own supply (not the input source).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| frequencies tried, all ok (MHz) | 25 .. 3000 | 25 .. 3000 | 25 .. 3000 | 100 .. 1000 |
| ok at 100 MHz / 1 GHz | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| supply current at 100 MHz (µA) | 5.2 | 5.1 | 5.3 | |
| supply current at 1 GHz (µA) | 51.6 | 50.8 | 52.6 | |
| output duty at 1 GHz | 0.506 | 0.509 | 0.505 | |
| starts from any of four states (100 MHz, 1 GHz) | yes | yes | yes | yes |

The list is 25, 50, 100, 250, 500, 1000, 1500, 2000 and 3000 MHz; the range is bounded by it
(the ends were not searched further). The input had 50 ps edges; slower input edges were not
tried.

## Runs

By hand, in a run folder outside the repository, one ngspice at a time, the corner copies
made with the `sed` line at the top of each bench: `pd_char.sp` takes about 15 minutes a
corner (62 sweep transients, 33 arming and edge transients), `div8_char.sp` about 5.
The tt and ss runs of `pd_char.sp` were made before two print lines were added (the sweep's
echo in ps and `pd_gain_net_zero`); their net gain through zero was read off the same runs'
sweep lines (±50 ps points). The ff run is of the deck as committed.

## Not done

- No mismatch (Monte Carlo) run: the detector's random offset and the pump-facing skew under
  mismatch are for the spe bench.
- Up/upb crossing skew is about 11 ps at ss (see the note on the output pairs).
- The detector's supply current was not measured.
- Design failures: `doc/notes/pd-arming-race.md`, `doc/notes/pd-output-skew.md`.
