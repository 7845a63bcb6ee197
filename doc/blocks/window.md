# dll_window: window detector and lock samplers

File: `spice/dll_window.spice`. Bench: `benches/window.py` (`signoff sim signoff/impasta.toml
window --corner tt`), rows `window_width`, `window_max`, `early_zero`, `lag_threshold`,
`lead_threshold`. The characterisation deck `benches/window_char.sp` (the block alone, ideal
clocks) still runs, but its figures are not the rows'.

## Design

ext and int each pass one CMOS-to-CML converter (`dll_window_c2l`, 25 uA, quarter-cell loads on
vbp), two CML buffers (`dll_window_cbuf`, 25 uA, lvt pair W = 4) and one CML-to-CMOS converter
(`dll_window_l2c`): ext's to `e0`, int's to `c0`, the clock of every sampler. Because both
paths are the same subcircuits with the same pin loads, early's zero sits near t_e = 0. ext's
CML also drives one `dll_delay_cell`, the line's own subcircuit on the same vctrl and vctrlb,
under the line's own `dll_replica_bias`, with added load (MIM 3.2 x 3.2 um and two lvt gates
W4 a side); two more buffers and a third converter turn its output into `e2` (extClkD). W is
therefore one line cell plus a fixed load, and it follows td_c over the span and the corners.
The replica bias's diode on `ib` is the block's reference device, and its vbp biases every CML
load of the block. Both carry a MIM decoupling capacitor (12 x 12 um, ib to vss and vbp to
vdd). The block's file includes `spice/dll_line.spice` for the two subcircuits, so a deck that
includes both files reads them once (ngspice keeps the first definition and warns about the
second).

The buffers are there because the converter's delay depends on its input's edge. The replica
cell's output is about half as steep as the c2l's and its swing runs from 0.50 V at ff to
0.43 V at ss, so with e2's converter fed straight from the cell, W / td_c ran from 1.20 (ff)
to 1.44 (ss) although the cell itself stayed within 1.32-1.34 td_c
(doc/notes/window-width-converter-slope.md). After two buffers every converter sees the same
edge. The decoupling keeps the int path's edges from moving the ext paths' delays through the
shared ib and vbp.

delta is a current-starved inverter and a restoring inverter (`dll_window_dly`): `e1` = e0 +
delta is lag's data, `c1` = c0 + delta is lead's clock. The lead side's element is starved a
little harder (pull-down W 2.6 um against 3 um), because with equal elements lead's threshold
came out about 35 ps nearer zero than lag's. Four sense-amplifier flops with NAND latches give
static outputs. `e0` carries more gate load than `c0`: with ext_clk from its driver and int_clk
from the output buffer, early's zero sat about 30 ps early at tt, 17 ps ahead of the PD's.

alive is pulled set for about delta after each converted int edge and cleared while clr = 1; a
stopped int (high or low) cannot set it. Every device carries its junction areas.

| port | dir | meaning |
|---|---|---|
| `ext`, `int` | in | ext_clk, int_clk (CMOS) |
| `vctrl`, `vctrlb` | in | the line cells' tail gates |
| `ib` | in | 20 uA from dll_bias into the reference diode |
| `clr` | in | 1 clears alive |
| `early`, `late`, `lag`, `lead`, `alive` | out | CMOS, static between int's rising edges |

## The bench

`benches/window.py` runs dll_core with Vctrl centred (centre = 1), ext_clk from a PWL source
through two kit inverters and int_clk from the output buffer with 50 fF on the port. A short
open-loop pre-run at 400 MHz (6 cycles, 11 taps) gives the delay of every tap count and td_c.
The sweep then picks a tap count and the m whole periods of latency that put its middle near
400 MHz, and sets ext_clk's period cycle by cycle so that int's edge moves against ext's. With
pd_en low it steps 10 ps a cycle across the band of each threshold (lead's -195..-85 ps,
early's -70..+40 ps, lag's +85..+195 ps, with a 25 ps step between), then across 1.0..1.7 td_c
for late and td_c (taps 1 and 16). The PD runs last, from -100 to +50 ps at 25 ps a cycle,
for its zero (the t_e where up and dn are equally wide). Each sampler's
switching point lies midway between the nearest samples on either side; t_e is measured at the
ports for every cycle. alive must be low at the end of a clr pulse while int runs, high at the
end of the sweep, and low after a second clr pulse once ext_clk has stopped. The PD goes last
because its pulses move vd through the centring switch (doc/notes/window-bench-pd-loop.md).
The readers are tested in `tests/test_window.py`.

The pre-run selects 11 taps so that int_clk lands near ext_clk, as it does in the sweep. With
16 taps it landed 1 ns after ext_clk, and the line then ran 25-75 ps slower in the sweep than
in the pre-run, because the window's and the PD's edges couple into the line's bias when they
fall on its own. With 11 taps the sweep's t_e lands within 10 ps of its targets at ss and ff
and about 30 ps below them at tt, and each stretch covers its bands by 35 ps
(doc/notes/window-bench-cost.md).

## Measured

All figures are schematic, from `signoff sim signoff/impasta.toml window --corner X` on
2026-12-21 in this worktree (branch window, the circuit and bench of its last commit), and every
switching point is t_e at the ports (int_clk's rising edge minus ext_clk's). td_c is read on
the line's taps during W's stretch.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| td_c at the span's centre (ps) | 212.6 | 228.7 | 203.2 |  |
| W (ps) | 305.4 | 325.6 | 286.8 | <= 800 |
| W / td_c | 1.437 | 1.424 | 1.411 | 1.25..1.5 |
| early's zero (ps) | 3.2 | -3.1 | 0.1 |  |
| the PD's zero (ps) | -13.5 | -14.3 | -9.8 |  |
| early's zero - the PD's (ps) | 16.7 | 11.2 | 9.9 | +-20 |
| lag threshold (ps) | 132.9 | 137.9 | 123.8 | 120..160 |
| lead threshold (ps) | 156.8 | 151.9 | 139.9 | 120..160 |
| least up or dn pulse (ps) | 215.5 | 285.0 | 171.1 | >= 100 |
| alive ok | 1 | 1 | 1 |  |
| CPU minutes | 9.7 | 8.4 | 12.4 |  |

Before the buffers and the decoupling, CI run 628669c read W / td_c as 1.31, 1.44 and 1.20 at
tt, ss and ff (W 243.5 ps on td_c 202.9 ps at ff), early's zero 7.4, 10.3 and -16.4 ps from the
PD's, and the bench took 9.5, 8.2 and 14.6 CPU minutes. The W that the logic's too-fast check
and the line bench's coarse algorithm see is the W above, at the span's centre.

## Not done

- Early's zero sits 16.7 ps after the PD's at tt, lead's threshold reads 156.8 ps at tt and
  151.9 ps at ss, and lag's 123.8 ps at ff: within 3-8 ps of their limits. Lead's threshold read 138.7 ps at tt before the
  bias decoupling (MIM 3.0 um, old stretches), so the decoupling lengthened lead's delta; neither
  figure has been re-centred since.
- The bench takes 12.4 CPU minutes at ff, above the 10 it should keep to
  (doc/notes/window-bench-cost.md).
- Mismatch (aperture, path match, delta) has not been run, nor the window away from the span's
  centre.
- The bench sweeps the period by about ±10 % around its middle, so each switching point is read
  at a slightly different frequency (printed beside it).
