# Clock path around the delay line: dll_rx, dll_mux16, dll_cml2cmos

Three blocks carry the clock into and out of the line: the receiver (`ext_clk` CMOS to CML,
with selectable inversion), the 16:1 tap mux, and the CML-to-CMOS output buffer that drives
`int_clk`. Each takes its 20 uA `ib` into the conventions' reference diode (nfet_01v8
W = 2, L = 1) and mirrors its tails with L = 1 um. Every device now carries its junction
areas and perimeters (ad = as = 0.29 W, pd = ps = 2 (W + 0.29), design review L1).

The tables under "Measured figures" were measured before the junction areas were added, with
`benches/path_char.sp` (schematic; decks named "run folder" are hand decks in /work/runs/path,
not in the repository), and are kept as the first cut's record. The figures with junction
areas come from the line bench, which reads the mux and output buffer inside `dll_core` on the
line's own tap 16 ("With junction areas" below).

## Circuits

- **dll_rx** (`spice/dll_rx.spice`): an lvt nfet pair compares `clk` with vref = 0.66 vdd
  (xhigh-poly divider 12:23, 200 fF MIM decoupling), 140 uA into 2.85 kohm poly loads. Then a
  polarity mux: a straight pair and a crossed pair on the same 2.0 kohm loads, with `inv`
  steering the 200 uA tail to one of them. Both polarities pass twin devices.
- **dll_mux16** (`spice/dll_mux16.spice`): a binary tree of 15 identical 2:1 CML muxes
  (`dll_mux16_m2`). Each has two lvt input pairs W = 4 um, two select switches at the rails,
  a 140 uA tail (7 x ib) and 2.65 kohm high-poly loads. `sel0` steers level 1 and `sel3`
  level 4. Every tap drives exactly one input pair. Wire estimates: 3 / 5 / 10 fF a side on
  level 1 / 2 / 3 outputs and 3 fF on the output.
- **dll_cml2cmos** (`spice/dll_cml2cmos.spice`): lvt source followers (W = 12 um, 60 uA
  each) shift the common mode down by one Vgs. Then a five-transistor amplifier (lvt pair
  W = 8 um, 480 uA tail, pfet diode with a 1:1 copy), whose in_p-side drain swings rail to
  rail, and one inverter (12/6 um) into 80 fF.

## Measured figures

Delays are in ps: from the input's 50 % point (or CML crossing) to the output's CML crossing
(or vdd/2). Each cell gives the 400 MHz / 500 MHz figures. Currents are each block's supply
current including its 20 uA ib. Corners use the kit's `.lib` sections (nominal poly and MIM)
at the conventions' temperature and supply. The two rows marked "res/cap" use the
conventions' poly/MIM extremes (run-folder header lib_ss_rc.spice / lib_ff_rc.spice, the
same bench).

### dll_rx (load 20 fF a side; clk 50 ps edges) — budget: ≤ 150 ps, inv 0/1 within 10 ps, about 0.5 mA

| corner | inv=0 rise | inv=0 fall | inv=1 rise | inv=1 fall | inv diff (rise) | swing mV | current uA |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.80 V | 56.1 / 56.1 | 56.7 / 56.6 | 55.9 / 55.9 | 56.9 / 56.9 | 0.22 / 0.27 | 402 / 401 | 361 |
| ss 125 C 1.71 V | 60.5 / 60.5 | 64.7 / 64.7 | 60.2 / 60.3 | 65.0 / 65.0 | 0.25 / 0.20 | 411 / 410 | 354 |
| ff -40 C 1.89 V | 53.4 / 53.4 | 53.1 / 53.0 | 53.1 / 53.1 | 53.2 / 53.2 | 0.29 / 0.26 | 399 / 398 | 366 |
| ss, res/cap high | 66.3 / 66.3 | 71.6 / 71.6 | 66.1 / 66.1 | 71.9 / 71.9 | 0.21 / 0.22 | 468 / 468 | 353 |
| ff, res/cap low | 48.1 / 48.1 | 46.7 / 46.7 | 47.8 / 47.8 | 46.9 / 46.9 | 0.29 / 0.27 | 341 / 341 | 367 |

"inv=1 rise" is clk rising to out_p falling. The current (0.36 mA) is under the 0.5 mA budget.
The output's high level sits 3-9 mV above vdd (kick through the pairs' Cgd).

### dll_mux16 (taps ideal CML, 80 ps edges; output loaded by a dll_cml2cmos) — budget: ≤ 250 ps, tap paths within 5 ps, 2.3 mA

| corner | rise mean | rise max | fall max | spread rise | spread fall | swing mV | current uA |
|---|---|---|---|---|---|---|---|
| tt | 109.1 / 109.0 | 109.3 / 109.3 | 110.0 / 110.0 | 0.36 / 0.39 | 0.32 / 0.37 | 399 / 400 | 2091 / 2090 |
| ss | 121.2 / 121.2 | 121.5 / 121.5 | 122.2 / 122.2 | 0.49 / 0.53 | 0.43 / 0.49 | 402 / 402 | 2057 / 2055 |
| ff | 101.8 / 101.8 | 102.0 / 101.9 | 102.6 / 102.5 | 0.30 / 0.32 | 0.31 / 0.28 | 401 / 401 | 2116 / 2115 |
| ss, res/cap high | 133.2 / 133.1 | 133.5 / 133.5 | 134.3 / 134.3 | 0.46 / 0.54 | 0.45 / 0.52 | 463 / 463 | 2057 / 2055 |
| ff, res/cap low | 91.0 / 91.0 | 91.1 / 91.1 | 91.6 / 91.5 | 0.29 / 0.33 | 0.28 / 0.29 | 340 / 340 | 2116 / 2115 |

The spread is max - min over all 16 sel values (sel = 0 selects t1, sel = 15 selects t16),
with the taps spread in phase as a line drives them. The per-sel figures are in the bench
output (`mux_selK`).

### dll_cml2cmos (80 fF) — budget: ≤ 200 ps, duty 50 ± 3 % at 250-500 MHz, about 0.6 mA

Alone, on an ideal 50 % CML clock (80 ps edges):

| corner | rise 400 / 500 | fall 400 / 500 | duty % 400 / 500 | duty % 250 | current uA 400 / 500 |
|---|---|---|---|---|---|
| tt | 140.4 / 140.4 | 142.0 / 142.4 | 50.06 / 50.10 | 50.01 | 535 / 554 |
| ss | 182.7 / 182.7 | 186.1 / 186.4 | 50.14 / 50.18 | 50.07 | 413 / 432 |
| ff | 124.4 / 124.3 | 111.0 / 111.1 | 49.46 / 49.34 | 49.64 | 644 / 661 |

The 250 MHz column comes from the run-folder deck c2c_250.sp (same block, same load); at
250 MHz the current is 507 / 384 / 618 uA (tt / ss / ff). The res/cap rows give the same
figures: the block has no poly and no MIM.

On the mux output (the real input edges):

| corner | rise 400 / 500 | fall 400 / 500 | duty % over the 16 sel (400 / 500) |
|---|---|---|---|
| tt | 147.3 / 147.2 | 148.2 / 148.5 | 50.06-50.08 / 50.09-50.11 |
| ss | 193.4 / 193.4 | 195.5 / 195.7 | 50.11-50.12 / 50.14-50.16 |
| ff | 127.9 / 127.8 | 115.9 / 116.0 | 49.54-49.55 / 49.43-49.45 |
| ss, res/cap high | 193.0 / 193.1 | 195.3 / 195.5 | 50.11-50.13 / 50.15-50.17 |
| ff, res/cap low | 128.8 / 128.7 | 116.3 / 116.4 | 49.52 / 49.40-49.41 |

Bias sensitivity, run-folder deck c2c_ss_ib17.sp: at ss with ib 15 % low (17 uA, the bias
block's tolerance) the buffer alone at 500 MHz gives 190.3 ps rise, 193.5 ps fall and 50.16 %
duty.

### Path total

tt, 500 MHz: receiver 56 + mux 109 + buffer on the mux 147 = 312 ps, excluding the line.
Supply current at 500 MHz, tt: 0.36 + 2.09 + 0.55 = 3.00 mA = 5.4 mW. The architecture's
estimate was 6.1 mW (receiver 0.9, mux 4.1, buffer and port 1.1).

### With junction areas (line bench)

The line bench reads the mux and output buffer on tap 16 in `dll_core`, with the real port,
PD and window loads on `int_clk` (schematic, junction areas on every device, the bias
branch's `dll_bias`; previews before the merge, 2026-12-20):

| run | output buffer alone (ps) | mux and buffer (ps) |
|---|---|---|
| ff, 125 C (`signoff sim ... line --corner ff --at temp=125 --out build/prevA`) | 157.8-160.0 | 286.0-290.3 |
| ss, -40 C (`... --corner ss --at temp=-40 --out build/prevB`, 20 of 22 runs) | 232.8-241.2 | 378.2-386.0 |

The buffer misses its 200 ps budget at ss, -40 C (doc/notes/path-c2c-cold.md). The line
bench prints both figures at every corner and temperature end (`c2c_max_ps`,
`mux_c2c_max_ps`).

## Limits and open points

- **Output buffer at ss.** Without junction areas it took 193-196 ps on the mux's edges at
  ss, 125 C; with them and the core's loads it takes 233-241 ps at ss, -40 C, over its 200 ps
  budget (doc/notes/path-c2c-cold.md). Ways to buy margin: a larger tail, which raises ff's
  current further above 0.6 mA, or faster mux output edges.
- **Swing tracks the poly corner.** Resistive loads with a constant ib give 0.40 V at the
  nominal-poly corners, 0.46-0.47 V with res high and 0.34 V with res low. A bias current
  that tracks the poly would narrow this. At 0.34 V the line's first cell still has to steer
  fully; not yet checked with the real cell.
- **Receiver edge balance.** The 0.66 vdd vref balances rising and falling delays for
  50 ps `ext_clk` edges (within 5 ps at the nominal corners). Slower edges shift the two
  crossings apart (not run).
- **sel changes.** When the sel bits switch, the mux output moves. In the one case read
  (sel 13 to 14, 500 MHz, tt) the differential output dipped from 0.40 to 0.21 V with no
  crossing. A sel change near a tap edge can still make a runt edge on `int_clk`, so the
  sequencer's two settling cycles after a tap step are needed.
- Not measured here: duty under mismatch (the stretch row's bench is the line plus output
  buffer), supply sensitivity in ps/mV (R9), and the real delay cell as the receiver's load
  (20 fF a side was used).

## Design failures (doc/notes)

- path-c2c-cold.md: with junction areas the output buffer takes 233-241 ps at ss, -40 C
  (open).
- path-c2c-headroom.md: an nfet pair at the CML common mode has no room under pfet diodes.
  Followers fixed it, then wider followers fixed the ss tail starving.
- path-c2c-speed.md: the first buffer (rail-to-rail OTA, duty corrector, two inverters)
  took 245-263 ps at tt. A five-transistor amplifier and one inverter take 140 ps.
- path-rx-vref.md: vref at vdd/2 starved the tail and slowed the falling edge (45 vs 78 ps).
  Moving vref to 0.66 vdd fixed it.
- path-bench-window.md: a bench read window crossed into the next sel value (the mux itself
  was correct).
