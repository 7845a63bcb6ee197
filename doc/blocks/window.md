# dll_window: window detector and lock samplers

File: `spice/dll_window.spice`. Bench: `benches/window.py` (`signoff sim signoff/impasta.toml
window --corner tt`), rows `window_width`, `window_max`, `early_zero`, `lag_threshold`,
`lead_threshold`. The characterisation deck `benches/window_char.sp` (the block alone, ideal
clocks) still runs, but its figures are not the rows'.

## Design

ext and int each pass one CMOS-to-CML converter (`dll_window_c2l`, 25 uA, quarter-cell loads on
vbp) and come back to CMOS through one CML-to-CMOS converter each (`dll_window_l2c`): ext's to
`e0`, int's to `c0`, the clock of every sampler. Because both paths are the same subcircuits
with the same pin loads, early's zero sits near t_e = 0. ext's CML also drives one
`dll_delay_cell`, the line's own subcircuit on the same vctrl and vctrlb, under the line's own
`dll_replica_bias`, with added load (MIM 2.9 x 2.9 um and two lvt gates W4 a side); a third
converter turns its output into `e2` (extClkD). W is therefore one line cell plus a fixed load,
and it follows td_c over the span and the corners. The replica bias's diode on `ib` is the
block's reference device, and its vbp biases every CML load of the block. The block's file
includes `spice/dll_line.spice` for the two subcircuits, so a deck that includes both files
reads them once (ngspice keeps the first definition and warns about the second).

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
open-loop pre-run at 400 MHz gives the delay of every tap count and td_c. The sweep then picks
a tap count and the m whole periods of latency that put its middle near 400 MHz, and sets
ext_clk's period cycle by cycle so that int's edge moves 10 ps a cycle against ext's:
-240..+170 ps (early, lag, lead) and 0.9..1.65 td_c (late, and td_c on the line's taps 1 and
16) with pd_en low, then -150..+150 ps at 25 ps a cycle with the PD on, for its zero (the t_e
where up and dn are equally wide). Each sampler's switching point lies midway between the nearest samples on either
side; t_e is measured at the ports for every cycle. alive must be low at the end of a clr pulse
while int runs, high at the end of the sweep, and low after a second clr pulse once ext_clk has
stopped. The PD runs last because its pulses move vd through the centring switch
(doc/notes/window-bench-pd-loop.md). The readers are tested in `tests/test_window.py`.

## Measured

All figures are schematic, from `signoff sim ... window` on 2026-12-20/21 in this worktree,
and every switching point is t_e at the ports (int_clk's rising edge minus ext_clk's).

Run A: the circuits of this branch at commit 04955ab with the line, receiver, mux and output
buffer of branch line and the bias generator of branch bias (a private copy of the
configuration pointing at those files, `build/merged/impasta.toml`), bench as of commit 27db125
(the PD's stretch at 8 ps a cycle). Run B: branch window after `git merge main` (commit
11bc370, which adds the control buffer of branch buf), bench as of commit bbc819d.

| figure | A, tt | A, ss | B, tt | B, ff | limit |
|---|---|---|---|---|---|
| td_c at the span's centre (ps) | 276.3 | 255.7 | 215.9 | 202.9 | |
| W (ps) | 352.2 | 362.9 | 221..289 (a) | 205..264 (a) | <= 800 |
| W / td_c | **1.27** | 1.42 | **1.02..1.34** (a) | **1.01..1.30** (a) | 1.25..1.5 |
| early's zero (ps) | -0.6 | -4.6 | -7.5 (b) | about -9 (d) | |
| the PD's zero (ps) | -15.2 | not crossed (c) | -11.5 | -9.7 | |
| early's zero - the PD's (ps) | +14.7 | | +4.0 | about 0 | +-20 |
| lag threshold (ps) | 135.4 | 136.8 | **120.5** (b) | **115** (b) | 120..160 |
| lead threshold (ps) | 138.1 | **157.4** | > 130 (a) | > 139 (a) | 120..160 |
| least up or dn pulse (ps) | 218.2 | | 215.1 | 161.4 | >= 100 |
| alive | ok | ok | ok | ok | |
| CPU minutes | 11.8 | 9.7 | 10.2 | **16.6** | < 15 |

(a) Outside the stretch: the line's delay at the sweep's periods came out 50-75 ps longer than
at the pre-run's 400 MHz, so the stretches started above lead's threshold and above W. The
stretches now reach 60 ps lower (commit 46fa964). (b) From the two samples on either side
(7 ps apart), read by hand from the run's waveforms. (c) The PD's stretch at 8 ps a cycle could
not pull t_e across the PD's zero (doc/notes/window-bench-pd-loop.md); it now steps 25 ps.
(d) At ff early read 1 at -13 ps, 0 at -5 ps and 1 from 0 ps on: one sample out of order near
its zero, which the reader refuses, so the run gave no figures. The ff run took 16.6 CPU
minutes at 8 ps a cycle; the bench now steps 10 ps (commit ba3038e).

Runs C and D are branch window after the merge with the final stretches: C at tt with the bench
at commit 46fa964 (8 ps a cycle), D at ff with the bench at commit ba3038e (10 ps a cycle).

| figure | C, tt | D, ff | limit |
|---|---|---|---|
| td_c at the span's centre (ps) | 212.7 | 202.9 | |
| W (ps) | 275.3 | 243.5 | <= 800 |
| W / td_c | 1.29 | **1.20** | 1.25..1.5 |
| early's zero (ps) | -5.1 | -26.2 | |
| the PD's zero (ps) | -14.4 | -9.8 | |
| early's zero - the PD's (ps) | +9.3 | -16.4 | +-20 |
| lag threshold (ps) | 139.9 | 121.5 | 120..160 |
| lead threshold (ps) | 140.4 | 144.3 | 120..160 |
| least up or dn pulse (ps) | 217.8 | 160.9 | >= 100 |
| alive | ok | ok | |
| CPU minutes | 10.7 | **16.7** | < 15 |

The window was tuned in the last hour before the circuits were frozen, from the first sweeps of
run A at tt and ss (early's zero at -32 ps then, the PD's at -15 ps, lag 116 ps): more gate load
on e0 moved early's zero by +31 ps (about twice the estimate), the lead side's delta
lengthened, and the replica's MIM went from 2.7 to 2.9 um. On the merged circuits W / td_c
misses 1.25 at ff (1.20) and is thin at tt (1.29): the merged control buffer put td_c at 213 ps
(tt) against 276 ps before it, and the window's fixed load did not scale with it. The
thresholds also move with the sweep's period: at tt, lag read 120.5 ps where the period was
about 2.6 ns (run B) and 139.9 ps at 2.34 ns (run C), the same circuits; at ff early's zero read
about -9 ps (run B, 8 ps a cycle) and -26 ps (run D). The next steps: W's added load sized on
the merged line (and possibly made a part of the cell's own current, so that it scales), the
window's period dependence looked into with the sweep held at one period a stretch, and the
ff run brought under 15 CPU minutes (fewer cycles, or the PD's stretch shortened).

## Not done

- Mismatch (aperture, path match, delta) has not been run, nor the window away from the span's
  centre.
- The bench sweeps the period by about ±10 % around its middle, so each switching point is read
  at a slightly different frequency (printed beside it).
