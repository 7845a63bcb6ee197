# Bias generator and charge pump: measured figures

Blocks `dll_bias` (spice/dll_bias.spice) and `dll_cp` (spice/dll_cp.spice). The bias has the
sign-off bench `bias` (benches/bias_startup.sp, run by `signoff sim signoff/impasta.toml bias
--corner CORNER`) and the by-hand sweep benches/bias_spread.py; the pump has the sign-off bench
`pump` (benches/pump.sp) and the by-hand deck benches/cp_char.sp (corner chosen by the marked
lines at the top). Corners: tt 27 C 1.80 V; ss 125 C 1.71 V, res and cap high; ff -40 C
1.89 V, res and cap low. Every figure below is schematic (no layout), ngspice 45, one thread.

## dll_bias

The core is a resistorless current reference. An NMOS pair near weak inversion (`xmn1`, and
`xmn2` with K = 4 times its width) puts about n UT ln K across a triode NMOS (`xmn3`, W 3.065
L 4) in place of the usual resistor, and that device's gate is biased by a long diode in strong
inversion (`xmn4`, W 1 L 8) fed from the same PMOS mirror. The current settles where the two
agree, I = 2 b3^2 (n UT ln K)^2 / b4, about 5 uA. No resistor enters it, and the mobility and
UT^2 terms nearly cancel over temperature. A low-Vt cascode (`xmc`) holds `xmn2`'s drain at
0.12-0.17 V, so the supply does not reach the pair, and about 7 pF of PMOS gate from `pg` to
vdd (`xcpg`) makes `pg` follow the supply above the core's bandwidth. Each output mirrors 4
times the core's current (W4 L2 x 4 against one W4 L2 unit, at the same current density) into
a block's reference diode (nfet W2 L1). vcm = 4/9 vdd comes from nine matched 10 kohm xhigh_po units
(20 uA, 22 kohm source resistance).

The start-up pulls the PMOS gate `pg` to vss through `xms3` while `st` is high. A weak pull-up
(two pfet W0.42 L8 in series, 0.5-1.0 uA) holds `st` high until `xms2`, a copy of the core's
NMOS diode, carries more than that. Running, `st` sits at 3-8 mV and `xms3` leaks at most 11 pA
(ff, 125 C, 1.89 V), under 1e-5 of the core's current. The earlier start-up stuck when cold
(doc/notes/bias-cold-start.md), and the earlier constant-gm core followed temperature and the
resistor corner (doc/notes/bias-current-spread.md).

Every device has junction areas and perimeters (single finger, ad = as = 0.29 W um^2,
pd = ps = 2 (W + 0.29) um; the kit's models run with scale = 1u, so these are the wrapper's
units).

### Output current over process, resistor corner and temperature

benches/bias_spread.py at 1.80 V, ib_cp into its reference diode, operating point (branch bias,
2026-12-20, schematic, about 6 CPU seconds). The resistor corner moves no figure (the three rows
of each process agree to the last digit), so one row a process is given. Deviation is from the
tt, nominal, 27 C value.

| process | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.45 uA (+7.2 %) | 20.00 uA (0.0 %) | 20.27 uA (+1.4 %) |
| ss | 21.44 uA (+7.2 %) | 19.95 uA (-0.3 %) | 20.14 uA (+0.7 %) |
| ff | 21.42 uA (+7.1 %) | 20.01 uA (+0.1 %) | 20.36 uA (+1.8 %) |

The budget is +-15 %. The constant-gm core before it spanned 11.3-42.6 uA (-42.7 % to
+115.3 %) over the same 27 points. The current rises about 2 % from 1.71 to 1.89 V.

Supply rejection, ib_cp's diode voltage against vdd (ac, tt, 27 C, 1.80 V, deck from
benches/bias_spread.py, branch bias, 2026-12-20, schematic):

| frequency | 1 kHz | 100 kHz | 1 MHz | 10 MHz | 30 MHz | 100 MHz | 1 GHz |
|---|---|---|---|---|---|---|---|
| this core, dB | -36.9 | -35.5 | -32.4 | -32.6 | -32.7 | -28.8 | -12.2 |
| constant-gm core, dB | -32.9 | -32.9 | -32.9 | -32.7 | -32.4 | -29.1 | -12.0 |

Without `xcpg` the new core fell to -21 dB from 1 MHz up. The diode's noise voltage integrated
from 1 kHz to 1 GHz (.noise, same deck) is 0.62 mV rms, against 0.63 mV with the constant-gm
core.

### Start-up bench

`signoff sim signoff/impasta.toml bias --corner tt` (and `ss`, `ff`), branch bias, 2026-12-20,
schematic. Three copies of the bias: one on a 1 us supply ramp, one on a 100 us ramp, and one
with the supply on from the start and its `ng` held above the running point in the operating
point, which gives the running current. Each ratio is ib_cp of a ramped copy over that of the
running copy, averaged over the last 10 us of a 150 us run. Rows run at every corner for
-40 / 27 / 125 C and 1.71 / 1.89 V (18 runs).

| figure | row, limit | tt | ss | ff |
|---|---|---|---|---|
| start_1us_ratio, all six points | bias_start_1us, >= 0.9 | 1.000 | 1.000 | 1.000 |
| start_100us_ratio, all six points | bias_start_100us, >= 0.9 | 1.000 | 1.000 | 1.000 |
| running_ua, least and most | bias_current, 17-23 uA | 19.81-21.63 | 19.91-21.85 | 19.67-21.38 |
| 90 % of ib_cp, 1 us ramp, us from the ramp's start | | 0.89-0.99 | 0.92-1.02 | 0.85-0.97 |
| 90 % of ib_cp, 100 us ramp, us from the ramp's start | | 75.2-85.8 | 76.3-86.6 | 74.3-85.1 |
| bias supply current, uA | | 173.1-189.6 | 171.4-188.5 | 175.5-191.4 |
| vcm at 1.71 / 1.89 V | | 0.760 / 0.840 | 0.760 / 0.840 | 0.760 / 0.840 |

On both ramps the outputs follow the supply and reach 90 % by the end of the ramp (at ss on the
1 us ramp, 0.02 us after it). At the CI
corners' own points the outputs carry 20.00 uA (tt, from the sweep), 20.00 uA (ss, 125 C,
1.71 V) and 21.38 uA (ff, -40 C, 1.89 V); the constant-gm core gave 19.79 / 22.44 / 19.48 uA,
so figures of other blocks taken with the old bias had about 12 % more (ss) and 9 % less (ff)
current than they now get (the pump's bench below runs on an ideal 20 uA). One run is 7-9 s of CPU
(ngspice, the models' loading included); a corner's six runs took 43-75 CPU seconds through
signoff over several runs on a shared machine, at most about 3.5 CPU minutes for the three
corners.

The netlist before the fix in this bench (ss, -40 C, 1.71 V, `--at temp=-40 --at vdd=1.71`)
gives start_1us_ratio = start_100us_ratio = 0.038 (0.43 uA against 11.4 uA): the bench catches
the cold stick.

## dll_cp

The pump sets its current from the tap code, so the loop's per-cycle correction
β = 2 Icp K_k / C stays in its band (0.08-0.3) at every lock point the sequence can reach. The
cells' gain near the span's centre hardly depends on the tap count, so K_k grows as k and Icp
falls as 1/k: Icp = 720 uA / k. The mux selects tap sel + 1, so k = sel + 1. Codes 0-2 decode to
code 3's current, and code 15 gives 40 uA in place of 45 uA, because fallback locks at 16 taps
far from the span's centre, where the cells' gain is highest.

| code | 0-3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tap count k | 1-4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
| design Icp (uA) | 180 | 144 | 120 | 102.9 | 90 | 80 | 72 | 65.5 | 60 | 55.4 | 51.4 | 48 | 40 |

### Circuit

| part | devices | why |
|---|---|---|
| code to current | a fixed 20 uA into k parallel nfet W4 L2 units (`nk`), each behind a small switch; a NOR and a NAND4 force codes 0-2 to code 3's four units and add two units at code 15; one lvt cascode on `vnc` above them | every copy of `nk` carries 20 uA x m / k; the cascode holds the units' drains near the sinks' |
| sinks N1, N2 | 36 `nk` units each (144 um, 1.25 uA/um at 4 taps) | 720 uA / k |
| P master `pk` | four pfet lvt W16 L2 units with cascodes on `vpc`, fed 160 uA / k from `nk` and 60 uA / k from the trim pair | a quarter of Icp, so `pk` settles in 10-40 ns after a code change with 9 pF of gate on it |
| sources P1, P2 | 13 `pk` units each | 715 uA / k at balance |
| steering | each source feeds two lvt cascodes (to its output and to a dummy node); the switches sit between the source and the cascodes' sources (P: pfet W4 L0.15 x 2, N: nfet lvt W2 L0.15 x 2) | the switches work at a voltage that does not move with vd, and the outputs see only saturated drains |
| switch drivers | two small inverters from each of up, upb, dn, dnb (P/N 2.6) | about 5 fF on each PD output; the alignment of up and upb is kept |
| dummy-node followers | PMOS lvt input (W16 L0.5 x 5), tail about 2.4 Icp from `pk`, 1 pF MIM on each dummy node | a one-sided pulse takes one source's Icp from a dummy node; the node stays within 15 mV of its output |
| common-mode feedback | sense from the dummy nodes (two 50 kohm xhigh_po); NMOS lvt pair on 40 uA; on the vcm side a fixed 11 uA beside a diode; a cascoded source copied from the diode and a cascoded 7.5 uA sink on each output | acts all the time, on the common mode only: the cascodes keep both sides' currents equal at any vd |
| P trim | an NMOS lvt pair on 120 uA / k between `pk` and vdd, driven by the sensed common mode against vcm | moves P1, P2 by up to +-27 % so that the P and N halves of the PD's reset pulses carry equal charge |
| bias | `vpc`, an lvt diode W2 L1 on 80 uA / k from `nk`, so that it rises as the cascodes' own gate voltage falls with Icp; `vnc`, a copy of the reference diode at 20 uA; 2 pF of MOS capacitance on each | the cascodes' sources swing about 0.2 V at each pulse, and the gates must not follow |
| loop capacitors, centring | 2 x cap_mim_m3_1 30 x 33 um; one lvt transmission gate from vcp_p to vcp_n | the continuous common-mode loop sets the pair's level at vcm; gates to vcm as well opened that loop and pulled the bias's vcm (`doc/notes/cp-centre-vcm.md`) |

At lock the PD's reset pulses turn P and N on together for about 220 ps each cycle, so their
net charge lands on the common mode, not on vd. The continuous correction alone held a 3 %
imbalance 40 mV off vcm; the trim removes it at the sources, and the continuous loop handles
kicks and one-sided trains. An idle cascode's source node floats down to cut-off, so the first
pulse after a long idle stretch charges it (72 % of a steady pulse at 4 taps, tt, -40 C); the
charge comes back when that path next goes idle. In the loop every cycle carries a reset pulse,
so no path stays idle for long.

The pump draws 1.64 / 0.93 / 0.51 mA at 4 / 8 / 16 taps (tt, 27 C, 1.80 V, outputs held at vcm,
UP on; hand operating points `build/hand/dc1.py`, branch pump, 2026-12-21), against 0.24 mA for
the 40 uA pump, most of it in the followers' tails and the sources; 1.4-1.8 mA at 4 taps over
the bench's six corner and temperature points. The architecture's 1.1 mW line for pump, buffer
and bias therefore does not hold below about 12 taps; at 500 MHz the model's lock point at tt is
10 taps, about 0.7 mA (1.3 mW), against the power row's margin of 8.4 mW (11.6 mW in CI run
884a2bf).

Design notes: doc/notes/cp-switch-charge.md, cp-cm-pulse-imbalance.md, cp-cmfb-ringing.md,
cp-master-settling.md, cp-cascode-bias-ff-hot.md. Notes on the 40 uA pump before it stay for its history.

### The pump bench

`benches/pump.sp` holds the pump alone on an ideal 20 uA reference at 400 MHz (cycle k starts at
100 ns + k x 2.5 ns):

1. code 3 (4 taps, the largest Icp), 200 ps pulses of about 36 mV each: one-sided trains from 0
   to -0.5 V, to +0.5 V and back, then UP and DN alternating at about +-0.4 V;
2. code 3, UP and DN together for 220 ps every cycle (the PD's reset pulses at lock), with the
   common mode kicked 100 mV up and then 100 mV down by equal ideal currents into both outputs;
3. code 15 (16 taps), 40 cycles of reset pulses for the P trim to settle, then 500 ps pulses
   of about 20 mV: one-sided trains over the span;
4. every code from 15 down to 0: 48 cycles centred, then four UP and four DN pulses of 500 ps.

Icp of a pulse is C dvd / (2 x width), C from a twin capacitor in the same run. The first two
pulses of each train are left out (the idle cascode node above).

| figure | meaning |
|---|---|
| `mismatch_max_pct` | largest up/dn mismatch of one-sided trains in the centre band (abs(vd) < 0.1 V) and at 0.2-0.45 V either side, at 4 and 16 taps (row `pump_mismatch`, <= 2 %) |
| `span_current_min_pct` | least pulse current over abs(vd) <= 0.45 V, % of the centre band's (row `pump_span_current`, >= 90 %) |
| `icp_error_max_pct` | largest deviation of a code's current from the table above (row `pump_icp_code`, <= 15 %) |
| `cm_offset_mv` | common mode against vcm over the last 8 cycles of each alternating or reset stretch, the largest (row `pump_cm_offset`, +-20 mV) |
| `cm_settle_cycles` | cycles from either kick until the common mode stays within 20 mV of vcm (row `pump_cm_settle`, <= 20) |
| `icp_code0_ua` ... `icp_code15_ua` | each code's current |

Results (`signoff sim signoff/impasta.toml pump --corner C`, both temperature ends in one
command, branch pump, 2026-12-21, schematic; run folders build/pump/tt9, ss3, ff3):

| figure | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---:|---:|---:|---:|---:|---:|
| largest up/dn mismatch, one-sided (<= 2 %) | 1.44 % | 1.02 % | 1.11 % | 0.63 % | 1.77 % | 1.23 % |
| 4 taps, 0.2-0.45 V, + / - side | -0.06 / -0.11 % | -0.26 / +0.12 % | -0.05 / -0.04 % | -0.58 / +0.55 % | +0.01 / -0.30 % | -0.33 / -0.19 % |
| 16 taps, 0.2-0.45 V, + / - side | -0.98 / +1.44 % | -0.48 / +1.02 % | -0.74 / +1.11 % | -0.35 / +0.63 % | -1.17 / +1.77 % | -0.69 / +1.23 % |
| 4 taps, UP and DN alternating at about +-0.4 V | -0.54 / +0.48 % | -1.97 / +1.76 % | -0.58 / +0.51 % | -2.09 / +1.86 % | -0.42 / +0.38 % | -2.18 / +1.97 % |
| least pulse current over the span (>= 90 %) | 97.5 % | 97.0 % | 98.0 % | 96.8 % | 96.6 % | 96.7 % |
| Icp at codes 3 / 7 / 15 (uA) | 171.2 / 87.4 / 40.9 | 178.4 / 91.7 / 44.1 | 166.5 / 85.6 / 40.1 | 173.8 / 90.5 / 43.5 | 174.5 / 88.9 / 41.5 | 181.6 / 93.1 / 44.7 |
| Icp against design, every code (+-15 %) | -4.9 to +2.2 % | -0.9 to +10.3 % | -7.5 to +0.4 % | -3.5 to +8.9 % | -3.1 to +3.7 % | +0.9 to +11.9 % |
| common mode at lock (+-20 mV) | -3.1 mV | +5.0 mV | -10.9 mV | -9.3 mV | +3.9 mV | +12.4 mV |
| cycles back within 20 mV of vcm after a 100 mV kick (<= 20) | 9 | 12 | 13 | 14 | 9 | 12 |
| loop capacitor (pF) | 2.00 | 2.00 | 2.24 | 2.24 | 1.77 | 1.77 |
| timepoints / Newton iterations | 200534 / 468671 | 200534 / 475924 | 200534 / 470128 | 200534 / 471493 | 200774 / 479476 | 200534 / 475583 |
| ngspice analysis time (s) | 136 | 139 | 135 | 136 | 141 | 140 |

The one-sided trains and the alternating pulses at 4 taps are the cases the 40 uA pump missed
(2.7-3.8 % at the crossings, design review V12); the figures at the crossings are in
doc/notes/crossings.md.

### Loop gain

The cells' gain was read from the taps bench (`signoff sim signoff/line.toml taps --corner C
--at temp=T`, the extracted line alone, eleven points over the span, branch pump, 2026-12-21,
run folders build/gain/C_T, about 0.4 CPU minutes each). K_k = k x dtd/dvd, with dtd/dvd the
slope between neighbouring points; the lock points are the span's centre, the band within half a
cell of it (the path's delay within td_c / 2 of the centre's, so the cell's within td_c / 2k), and
fallback's 16 taps at 250 MHz at the line bench's lock point (CI run 884a2bf, 86.8 / 89.1 /
85.1 % of the span at tt / ss / ff). β uses each code's measured Icp and the corner's loop
capacitor from the pump runs above.

| pair | cell gain at the centre (ps/mV) | within half a cell, 4 taps (ps/mV) | β at the centre, 4-16 taps | β within half a cell, 4-16 taps | β fallback, 16 taps |
|---|---:|---:|---:|---:|---:|
| tt, -40 C | 0.253 | 0.164-0.326 | 0.166-0.183 | 0.112-0.223 | 0.215 (vd -0.19 V) |
| tt, 125 C | 0.211 | 0.139-0.254 | 0.149-0.162 | 0.099-0.182 | 0.139 (vd -0.26 V) |
| ss, -40 C | 0.296 | 0.145-0.299 | 0.170-0.187 | 0.086-0.190 | 0.101 (vd -0.27 V) |
| ss, 125 C | 0.201 | 0.134-0.241 | 0.125-0.136 | 0.083-0.150 | 0.110 (vd -0.28 V) |
| ff, -40 C | 0.297 | 0.190-0.368 | 0.223-0.246 | 0.150-0.291 | 0.294 (vd -0.17 V) |
| ff, 125 C | 0.210 | 0.136-0.260 | 0.170-0.185 | 0.111-0.214 | 0.173 (vd -0.24 V) |

The least and the largest β both fall at 4 taps, at the two edges of the half-cell band, where
the cell's slope changes fastest: 0.083 at ss, 125 C and 0.291 at ff, -40 C, against 0.08 and
0.3; fallback at ff, -40 C reads 0.294. The loop capacitor's corner moves β by -11 % (ss) and
+13 % (ff). No choice of the constant 720 uA moves both ends inside the band by more than a few
per cent, so a sequencer that leaves FINE nearer the centre than half a cell at 4 taps is what
would widen the margin.

### What is open

- β's margin at 4 taps is 4 % (ss, 125 C) and 3 % (ff, -40 C) on the taps bench's gain; the
  model bench's own fit of K_k and Icp per code (`icp_by_taps`) is what the sequence rows read.
- Mismatch of the correction's 7.5 uA sources and sinks leaks into vd: 1 % of them is 75 nA,
  7.5 ps at 250 MHz and 40 uA. It belongs to the offset bench's mismatch row, which does not
  exist yet (spe_mismatch).
- The DC operating point with all four sources steered one way leaves the idle cascodes' source
  nodes floating; a plain operating point at code 7 found a false solution in a hand deck. The
  bench's own operating point (centred, code 3) and every transient found the right one.
- With UP and DN alternating at the span's ends at 125 C (vd about +-0.44-0.5 V, 4 taps) the
  mismatch reads 1.8-2.2 %; it is not a row (the loop at lock sees reset pulses, and the row's
  one-sided trains stay within 0.6 % at 4 taps), but it is the case the 40 uA pump also missed.
- The first one-sided train at 16 taps after a change of pulse pattern runs about 1.5 % off the
  later ones while the P trim follows (doc/notes/cp-master-settling.md); it is what the row's
  1.0-1.8 % at 16 taps reads.
- Not run: supply rejection, the pump driven by the real PD in the core at every code, and a
  layout.

## Bias mismatch

tt_mm by hand (device mismatch on, 12 samples, seeds 1-12, 1.80 V, 27 C, ib_cp into its
reference diode; deck from benches/bias_spread.py with MC_MM_SWITCH = 1, branch bias,
2026-12-20, schematic): mean 20.64 uA, sigma 0.97 uA (4.7 %). The constant-gm core in the same
run (same start-up) gave mean 20.72 uA, sigma 1.47 uA (7.1 %). The current rises about 2.2 %
for each 1 % of `xmn3`'s width, and about 4 % for each 1 mV of offset in the K = 4 pair (n UT
ln K is 44 mV), so these devices carry most of the spread; larger ones would cut it further.
Not rerun: the spread between the seven outputs of one sample (the mirrors are unchanged:
2.1-7.2 % before) and vcm (unchanged divider: sigma 7.9 mV).
