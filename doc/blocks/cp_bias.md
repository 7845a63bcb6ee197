# Bias generator and charge pump: measured figures

Blocks `dll_bias` (spice/dll_bias.spice) and `dll_cp` (spice/dll_cp.spice). The bias has the
sign-off bench `bias` (benches/bias_startup.sp, run by `signoff sim signoff/impasta.toml bias
--corner CORNER`) and the by-hand sweep benches/bias_spread.py; the pump has the plain ngspice
deck benches/cp_char.sp (corner chosen by the marked lines at the top). Corners: tt 27 C 1.80 V;
ss 125 C 1.71 V, res and cap high; ff -40 C 1.89 V, res and cap low. Every figure below is
schematic (no layout), ngspice 45, one thread.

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
so the pump's ss and ff figures below, and those of other blocks taken with the old bias, had
about 12 % more (ss) and 9 % less (ff) current than they now get. One run is 7-9 s of CPU
(ngspice, the models' loading included); a corner's six runs took 43-75 CPU seconds through
signoff over several runs on a shared machine, at most about 3.5 CPU minutes for the three
corners.

The netlist before the fix in this bench (ss, -40 C, 1.71 V, `--at temp=-40 --at vdd=1.71`)
gives start_1us_ratio = start_100us_ratio = 0.038 (0.43 uA against 11.4 uA): the bench catches
the cold stick.

## dll_cp

Four cascoded 40 uA sources (P1, P2 lvt W16 L2 x 4; N1, N2 W16 L2 x 2), each steered between
its output and a dummy node that a unity follower holds at that output's voltage; CMFB from the
dummy nodes' midpoint (two 100 kohm xhigh_po) through an NMOS lvt pair whose vcm-side diode is
the PMOS sources' master; 2 x cap_mim_m3_1 30 x 33 um; centring by three lvt transmission
gates (p-n, p-vcm, n-vcm).

Trim (run cp2): the sinks' reference diode nb2 (`xmn2`) narrowed from W16 to W15, so the sinks
(W16 L2 x 2) run at 2 x 16/15 of its 20 uA; the CMFB tail and the PMOS cascode gate's branch
hang on nb2 as well and scale with it, so the sources' master keeps its ratio to the sinks.
Every figure below is from run cp2: `benches/cp_char.sp` unchanged but for the corner lines and
its includes pointed at the repository's `spice/` (decks /work/runs/cp2/cc_tt.sp, cc_ss.sp,
cc_ff.sp; netlist as run kept as /work/runs/cp2/dll_cp_w15.spice.used). Before the trim (run cp,
W16) the centre-band Icp was 37.35 / 42.06 / 36.92 uA at tt / ss / ff.

Pulsed figures (transient part of the bench): 400 MHz cycles, 500 ps pulses (40 ps edges) swept
vd 0 -> negative end -> positive end -> 0; Icp of a pulse = C dvd / (2 x 500 ps), C measured in
the same run. Bands of vd: centre |vd| < 0.1 V; outer span 0.2 < |vd| <= 0.4 V; range ends
0.4 < |vd| < 0.5 V. With 40 uA the bench's fixed pulse counts now carry vd to about +-0.55 V
(tt, ss) and +-0.62 V (ff); the bands above stop at 0.5 V, but the reset-drift and centring
rows start from a higher vd than before (given in the row).

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| loop capacitor (each), pF | 2.00 | 2.24 | 1.77 | 2 |
| Icp up / dn, centre band, uA | 39.80 / 39.77 | 44.78 / 44.73 | 39.40 / 39.38 | 40 (tt +-2 %) |
| Icp up / dn, vd +0.2..+0.4, uA | 39.52 / 39.74 | 44.22 / 44.76 | 39.16 / 39.44 | |
| Icp up / dn, vd -0.4..-0.2, uA | 39.76 / 39.54 | 44.66 / 44.06 | 39.49 / 39.26 | |
| up/dn mismatch, centre band | +0.09 % | +0.12 % | +0.05 % | <= 2 % |
| up/dn mismatch, outer span (+ / -) | -0.56 / +0.54 % | -1.22 / +1.35 % | -0.71 / +0.59 % | <= 2 % |
| up/dn mismatch, range ends 0.4..0.5 V (+ / -) | -1.79 / +1.76 % | -3.86 / +4.03 % | -0.25 / +0.31 % | |
| up/dn mismatch, 0.40 < abs(vd) <= 0.45 V (+ / -), from cp_pulses.dat (a) | -1.11 / +1.12 % | **-2.80 / +3.31 %** | -0.23 / +0.15 % | <= 2 % |
| least pulse current over the span, % of centre (up / dn) | 99.1 / 99.2 | 98.0 / 97.9 | 99.2 / 99.3 | >= 90 % |
| least pulse current over abs(vd) < 0.5 V, % (up / dn) | 98.8 / 98.9 | 96.7 / 96.8 | 99.1 / 99.3 | >= 90 % |
| reset-only cycles (100 ps up + dn) at vd ~ 0: drift, ps of a 40 uA pulse | +0.02 | +0.11 | -0.05 | |
| the same at vd = +0.48 V (ff +0.53 V) | -3.58 | -7.38 | -3.83 | |
| common-mode error after release, largest, mV | 2.03 | 7.98 | 3.65 | +-20 |
| centring time from vd = 0.47 V (ff 0.52 V) to abs(vd) < 4 mV, ns | 2.96 | 5.41 | 1.67 | 100 (aim) |
| CM after centring, mV | -0.00 | -0.12 | +0.01 | |

(a) The line's span is vd = -0.45..+0.45 V (doc/blocks/line.md), wider than the bench's
"span" (abs(vd) <= 0.4 V). Mean UP against mean DN pulse current over the pulses whose mid-point
lies in the band (2-3 pulses each way), computed by /work/runs/cp2/bands.py from the bench's
cp_pulses.dat. ss fails 2 % there (doc/notes/cp-span-end-mismatch.md); before the trim it was
-3.52 / +3.73 % in the same band (run cp data), so the trim did not cause it. The bench sweeps
with 28-56 pulses of one direction in a row, which leaves the dummy nodes 50-90 mV off their
outputs; with UP and DN pulses alternating at a held vd (as near lock; ss, run cp2, deck
/work/runs/cp2/alt_ss.sp) the mismatch is -1.38 % at vd = +0.43 V, +1.26 % at -0.43 V and
-0.03 % at 0 (Icp 44.0-44.6 uA).

DC figures (all four sources on their outputs, outputs held at vcm +- vd/2, a fresh operating
point every 50 mV of vd; currents read at the source devices; CMFB pair balanced, so the PMOS
sources sit at their untrimmed level):

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| Iup = Idn at vd = 0, uA | 41.38 | 45.93 | 41.25 | |
| least Iup / Idn over abs(vd) <= 0.4, % of vd = 0 | 99.99 / 99.99 | 99.98 / 99.98 | 99.88 / 99.88 | >= 90 % |
| least over abs(vd) <= 0.5, % | 99.99 / 99.99 | 99.98 / 99.98 | 99.88 / 99.88 | >= 90 % |
| worst up/dn mismatch over abs(vd) <= 0.4 | 0.27 % | 0.30 % | 0.28 % | <= 2 % |
| worst up/dn mismatch over abs(vd) <= 0.5 | 0.34 % | 0.42 % | 0.36 % | |
| untrimmed gap of the PMOS sources to the sinks (the CMFB removes it) | +1.2 % | -2.9 % | +2.4 % | |
| pump supply current (steered sources: the same idle, up or dn), uA | 236.2 | 264.2 | 240.8 | |

The DC current sits 2.6-4.7 % above the pulsed one (41.4 against 39.8 uA at tt): the pulses lose
that at their edges. The bench's cp_dc.dat holds only its first row (wrdata writes the length of
the current scale); the DC figures above are the ones the bench prints.

Mismatch (run cp, before the trim: tt_mm, device mismatch on, 12 samples, seeds 1-12; one pump,
ideal 20 uA ib, all four sources on, outputs held): up/dn mismatch at vd = 0 mean -0.45 %, sigma
1.10 % (3 sigma 3.3 %); at vd = -0.4 V mean -0.17 %, sigma 1.10 %; at +0.4 V mean -0.72 %, sigma
1.10 %. Icp over the samples 36.5-41.4 uA (the nb2 branch's mismatch, common to up and dn).
Deck: /work/runs/cp/mc/mc_cp.sp (run folder, not in the repository). Not rerun after the trim:
the narrower nb2 diode changes neither the up/dn pairs nor their ratio, but Icp's spread moves up
with its mean (about 6.7 %).

## What this means for the loop, and what is open

- Icp (pulsed, centre band) is 39.8 uA at tt (-0.5 %), 39.4 at ff, 44.8 at ss (+12 %, it follows
  ib: +12.2 % at ss), run cp2. The model fits Icp per corner from this bench.
- The reset pulse's net charge near the range's ends is worth 3.6-7.4 ps of a 40 uA pulse (at
  vd = 0.48-0.53 V, past the line's span): the static phase error budget's "pump mismatch x reset
  width" line is 15 ps.
- Up/dn mismatch meets 2 % over abs(vd) <= 0.4 V at every corner. Over the line's span
  (abs(vd) <= 0.45 V) it meets it at tt and ff but not at ss (-2.80 / +3.31 % for
  0.40 < abs(vd) <= 0.45 V), and at the range ends (0.4 < abs(vd) < 0.5 V) it reaches 4.0 % at
  ss, in the bench's one-sided pulse trains (dummy nodes 50-90 mV off their outputs, least
  headroom at the high output). With alternating pulses at +-0.43 V, ss, it is 1.4 %
  (doc/notes/cp-dummy-tracking.md, doc/notes/cp-span-end-mismatch.md). Open: the bench figure
  over the line's span at ss.
- A UP or DN pulse held much longer than ~1 ns (not produced by the PD in normal operation)
  lets the dummy node drift about 0.1 V/ns; the pump recovers over a few cycles.
- Supply: bias 0.32 mW (about 176 uA at 1.80 V, 27 C, from the bias bench's 173 and 178 uA at
  1.71 and 1.89 V) and pump 0.43 mW (236 uA) at tt leave ~0.35 mW of the architecture's 1.1 mW
  "CP + buffer + bias" line for dll_vctrl_buf.
- Not run: pump supply rejection, a transient with the real PD driving up/dn (ideal 40 ps
  edges here), a long hold at ss for leakage, the mismatch run after the trim.

## Bias mismatch

tt_mm by hand (device mismatch on, 12 samples, seeds 1-12, 1.80 V, 27 C, ib_cp into its
reference diode; deck from benches/bias_spread.py with MC_MM_SWITCH = 1, branch bias,
2026-12-20, schematic): mean 20.64 uA, sigma 0.97 uA (4.7 %). The constant-gm core in the same
run (same start-up) gave mean 20.72 uA, sigma 1.47 uA (7.1 %). The current rises about 2.2 %
for each 1 % of `xmn3`'s width, and about 4 % for each 1 mV of offset in the K = 4 pair (n UT
ln K is 44 mV), so these devices carry most of the spread; larger ones would cut it further.
Not rerun: the spread between the seven outputs of one sample (the mirrors are unchanged:
2.1-7.2 % before) and vcm (unchanged divider: sigma 7.9 mV).
