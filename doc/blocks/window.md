# dll_window: window detector and lock samplers

File: `spice/dll_window.spice`. Bench: `benches/window_char.sp` (plain ngspice deck; the note at
its top says how to run it and how to switch corner). Ports: `ext int vctrl vctrlb ib clr early
late lag lead alive vdd vss` (unchanged).

This is the second, leaner cut: 199 transistors instead of 424, about 0.48 mA instead of
1.0 mA at tt and 400 MHz, with the same function (architecture §2-3, design review R1, R4, R6,
conventions "Window samplers").

## What it is

- ext and int each pass one CMOS-to-CML converter (`dll_window_c2l`, 25 uA, quarter-cell loads
  on the line's vbp). Each CML signal goes back to CMOS through the same converter
  (`dll_window_l2c`: lvt followers 2 x 5 uA, nmos pair 20 uA, pmos mirror, two inverters):
  ext's to `e0`, int's to `c0` (the sampling clock). ext's CML also drives the replica cell
  (`dll_window_cell`, a copy of the line's `dll_delay_cell` on vctrl / vctrlb) with added load
  (MIM 2.7 x 2.7 um plus two lvt gates W=4 L=0.15 a side), whose output passes a third
  converter to `e2` (extClkD). int's CML carries a dummy of the cell's input pair (drains on
  vdd, tail W=1 L=1 on vctrl, about 19 uA) so both CML nodes are loaded alike (R1).
- delta: `dll_window_dly`, a current-starved inverter (pull-down through a W=3 L=1 mirror of ib,
  no static current) and a restoring inverter. `e1` = e0 + delta (lag's data), `c1` = c0 +
  delta (lead's clock). Only the rising edges are timed, so only that edge is starved.
- Four sense-amplifier flops (`dll_window_saff`: StrongARM + NAND latch, static outputs), no
  pin buffers; each data net's complement comes from one minimum inverter. early = (c0, e0),
  late = (c0, e2), lag = (c0, e1), lead = NOT(c1, e0). The outputs are the NAND latches'.
- Pin loads: c0 drives three flop clocks, a delta element and alive's gate; e0 and e2 carry
  dummy gates (nfet + pfet, source and drain on their rail) to the same load, and e1 to c1's.
- alive: a three-nfet stack (clrb, c1b, c0) pulls the latch node low for about delta after each
  converted int rise (c0 high, c1 not yet); clr = 1 clears it through a pfet and blocks the set;
  a weak keeper (L = 1) holds it. A stopped int (high or low) cannot set it (R6).
- `dll_window_rbias`: an exact copy of `dll_replica_bias` (less its reference diode), 100 uA.
- Nodes `e0` and `e2` keep their names and meaning (CMOS, rising with ext and with extClkD):
  benches/line.py reads their edges.

What changed from the first cut, and why it is smaller: the two CML delta buffers and their two
converters became two current-starved CMOS delays (-42 devices, -180 uA static); the dummy
replica cell became its input pair on a small tail (-7 devices, -80 uA); the converters run at
25 / 30 uA instead of 50 / 40 uA (-80 uA) and lost the complement branches the old flops needed
(-26 devices); the flops lost their 12 pin-buffer inverters each (-96 devices); the 25 output,
dummy and pin-count inverters became 6 dummy gates and 3 complement inverters (-38 devices: the
flops' own latches drive the outputs); alive went from 28 devices to 12. Dynamic current fell
with the gate count.

## Measured

Bench: `benches/window_char.sp` (this version), run in the designer's run folder
(/work/runs/window2, one ngspice, one thread) as `wc_tt.sp`, `wc_ss.sp`, `wc_ff.sp`: the bench
with its four CORNER lines set and the include paths made absolute; logs `wc_<corner>.log`.
Centre of the span (I2 = 75 uA, I1 = 25 uA into copies of the line's tail devices), ideal ib
= 20 uA. td_c: one delay of a line-like chain of the line's own `dll_delay_cell` under the
line's own `dll_replica_bias` (spice/dll_line.spice, included by the bench). Thresholds from
6 ps steps (±3 ps), W at the ports from 6 ps steps around the coarse value. Current: the
block's mean supply current over run A plus ib's 20 uA.

| corner | f (MHz) | td_c (ps) | W at the ports (ps) | W / td_c | early's zero (ps) | lag (ps) | lead (ps) | current (uA) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.80 V | 400 | 156.9 | 221.2 | 1.41 | -3 | +135 | -135 | 481 |
| tt 27 C 1.80 V | 500 | 156.7 | 214.8 | 1.37 | -3 | +135 | -135 | 512 |
| ss 125 C 1.71 V | 400 | 162.3 | 227.2 | 1.40 | +3 | +135 | -135 | 465 |
| ss 125 C 1.71 V | 500 | 162.0 | 229.3 | 1.42 | +3 | +135 | -135 | 496 |
| ff -40 C 1.89 V | 400 | 156.2 | 221.2 | 1.42 | -3 | +129 | -129 | 498 |
| ff -40 C 1.89 V | 500 | 155.9 | 208.8 | 1.34 | -9 | +129 | -129 | 530 |

Limits: W = 1.25..1.5 td_c and <= 0.8 ns, early's zero within ±20 ps, delta = 140 ± 20 ps
(lag and lead thresholds ±120..160 ps): met at every corner and frequency run. W / td_c is
W at the ports over td_c; the bench also prints it with W taken from early's zero (1.38 to 1.44
everywhere). W at the ports moves 6 ps (tt) and 12 ps (ff) between 400 and 500 MHz: one step of
run C, plus early's zero at ff (-3 / -9 ps). The current is at most 530 uA (ff, 500 MHz);
tt: 481 uA at 400 MHz, 512 uA at 500 MHz, against the first cut's 995 uA at 400 MHz.

- alive (every corner, both frequencies, run A map): cleared while clr = 1, set by the first
  converted int edge after clr falls (at ss 500 MHz the converted edge of cycle 15 came about
  40 ps before clr began to fall and its set pulse, about delta long, outlasted clr, so alive
  read 1 one cycle earlier: the intended behaviour, set by an edge once clr is 0); with int stopped low, 0 after a clr pulse (run D: below 1 uV
  at tt and ff, 11 uV at ss).
- vbp of the window's copy against the line's replica: 0.8353 / 0.8358 V tt, 0.6636 / 0.6638 V
  ss, 0.9994 / 0.9996 V ff.
- early's T/2 boundary (run A, T/32 steps): early falls between t_e = 1219 and 1297 ps at
  400 MHz (T/2 = 1250) at every corner, and between 975 and 1038 ps (tt, ff) / 913 and 975 ps
  (ss) at 500 MHz (T/2 = 1000), as in the first cut.
- Transistor count: 199 sky130 fet instances after flattening (205 counting m); the first cut
  counts 424 (434) the same way. (Count by a short script in the run folder; the first cut's
  datasheet quoted 397 by another count.) By part: reference 1, replica bias 12, two input
  converters 22, replica cell 10 + 2 load gates, dummy input pair 3, three CML-to-CMOS
  converters 39, two delta elements 10, complements 6, four flops 76, load dummies 6, alive 12.
- Static current by design (mirror ratios of ib): reference 20, replica bias 100, input
  converters 50, replica cell 100 (I1 + I2), dummy pair 19, output converters 90: 379 uA; the
  rest (about 100 uA at 400 MHz, 130 uA at 500 MHz) is switching.
- Simulation cost: the bench's two frequencies took 276 s at tt, 244 s at ss and 381 s at ff
  (first cut: about 7 min a frequency at tt).
- td_c and the first cut's figures: the first bench's mux-pair tap load had its drains on a
  node named vdd inside the subcircuit, which ngspice keeps local (floating drains); it gave
  td_c = 169.3 ps at tt against 156.9 ps with the drains on vdd (td_c check deck `tdc.sp`, same
  run folder, the line's cell in both chains). The first cut's W / td_c (1.37 at tt, 1.34 at
  ss) was read against the high td_c: against 156.9 ps its tt W of 233 ps is 1.49. The bench
  now passes vdd in; note doc/notes/window-bench-tapload.md.

Runs that shaped it (same run folder, path-check decks `quick*.sp`, `q2_*.sp`): the half-current
copy of the replica bias put vbp 6 mV low at tt, 15 mV high at ss and 14 mV low at ff and
moved W by -2 % / +2 % (tt / ss) against the exact copy, so the exact copy stays; a 10 uA pair
in the CML-to-CMOS converter made its falling edge lag its rising one by about 115 ps at tt
(early's T/2 boundary near 1.3-1.4 ns at 400 MHz) and W grow 7.6 % from tt to ss against
td_c's 3.4 %; at 20 uA: 31 ps and 6.7 %. With both, the first full tt/ss/ff set (W / td_c 1.37,
1.51, 1.30 at 400 MHz) was out at ss. Design failure on the way: doc/notes/window-alive-pulse.md.

## Not done

- Mismatch (aperture and path match, delta) has not been run; nor a span sweep (W / td_c away
  from the centre of the span), nor ib at its ±15 % corners (delta scales as 1/ib in its ramp
  part, roughly like the CML delta buffer of the first cut).
- The closed-loop decks have not been rerun with this version (their CPU time is the point of
  the change: to be measured by the loop's owner).
