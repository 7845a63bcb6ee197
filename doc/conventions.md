# Impasta: electrical and file conventions

The architecture (blocks, ports, budgets) is the plan; this page fixes what the plan leaves to
the blocks' designers so that the blocks fit together. Every block and bench keeps to it.

## Supplies, levels, corners

- Supplies `vdd` (1.71 / 1.80 / 1.89 V at ss / tt / ff) and `vss` (0 V), last two ports of
  every subcircuit. Corners: tt 27 °C 1.80 V; ss 125 °C 1.71 V (res, cap high); ff -40 °C
  1.89 V (res, cap low).
- CMOS signals swing 0 to `vdd`.
- CML signals are differential pairs `*_p`/`*_n`, high level at `vdd`, 0.4 V single-ended swing
  (low level `vdd - 0.4 V`), so the common mode sits near `vdd - 0.2 V`. Every CML stage
  (receiver, delay cells, mux, window's converters) drives and accepts these levels.
- Every CML stage is non-inverting from `*_p` to `*_p` unless its port says otherwise.

## Bias

- `dll_bias` sources one 20 uA current (tt; ±15 % over corners) out of each `ib_*` port into
  the `ib` port of one block. A block's `ib` port is the drain and gate of a diode-connected
  `nfet_01v8` to `vss`, W = 2 um, L = 1 um (the reference device), from which the block
  mirrors what it needs. `ib` ports: `ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win`.
- The line's replica bias is the one exception: its `ib` takes the control buffer's `ib_rep`,
  20 uA from the pmos reference that sources Ibias, so the replica and the cells share one
  reference (L5). `ib_line` stays unconnected (its mirror sits at `vdd` and draws nothing).
- `vcm` (from `dll_bias`): the pump's common-mode reference, 0.80 V at tt.

## Delay cell and control (`dll_line`, `dll_vctrl_buf`)

- Cell current `Ibias = I1 + I2 = 100 uA` (tt, = 5 × ib). I2 runs the input pair, I1 the
  cross-coupled pair; more I1 means a longer delay.
- `vctrl` is the gate voltage of a diode-connected tail device carrying I2 in the buffer,
  `vctrlb` the same for I1, each of the same geometry as the cell's tail device for that current
  (stated in `spice/dll_line.spice`), so each cell's tails copy I2 and I1 1:1.
- `vd = vcp_p - vcp_n` is the loop's control voltage. Sign chain (architecture §1): `int_clk`
  late ⇒ UP ⇒ `vd` rises ⇒ I2 up, I1 down ⇒ delay falls.
- Span: the range of `vd` over which the buffer moves I1 between its clamp limits, about 0 and
  0.45 Ibias. Its ends are measured at each corner (`benches/span.py`, bench `vbuf`): on a DC
  sweep of `vd` at the pump's own common mode, the short end is where dI1/dvd, above the
  steepest point, has fallen to 10 % of its largest value, the long end the same below it.
  Span position in % is taken along the delay: 0 % = the short end (shortest delay), 100 % =
  the long end (longest delay), linear in `vd` between. `td_c` is one cell's delay at the centre
  of the span (`vd` = 0, which `centre` sets).
- Tap k (1..16) is the output of cell k; the mux selects tap `sel + 1` (`sel[3:0]` = taps − 1).

## Phase detector, pump

- PD: `ref` = `ext_clk`, `fb` = `int_clk`; `fb` late ⇒ `up` pulses as wide as the lag (plus the
  reset pulse common to both); `en` = 0 holds `up` = `dn` = 0. The PD arms only while `ref` and
  `fb` are both low, so it pairs the nearest rising edges.
- Pump: `up` raises `vcp_p` and lowers `vcp_n` by Icp = 40 uA into 2 pF each; `centre` = 1
  shorts both outputs to `vcm`.

## Window samplers (all clocked by `int_clk`↑ through the window's own converter)

- `early` = `ext` at int↑; `late` = extClkD at int↑; `lag` = `ext` delayed δ at int↑ (int late
  by more than δ); `lead` = 1 when `ext` is still low at int↑ delayed δ (int early by more than
  δ); `alive` set by int↑, cleared by `clr` = 1. δ = 140 ps ± 20 over corners (second review,
  case 3: above the 80 ps static-error limit plus half the jitter plus 20 ps sampler offset,
  below the least td_c of 190 ps).

## Logic

- Runs on `clk_div` (= `ext_clk` / 8) rising, `rst_n` asynchronous assert.
- In ngspice through `d_cosim`; analog to digital with `adc_bridge` (threshold `vdd/2`),
  digital to analog with `dac_bridge` (0 / `vdd`), bridge delays set explicitly.

## Files and runs

- One block a file in `spice/`, subcircuit named as the file, ports in the architecture's order
  then `vdd vss`. `dll_delay_cell` and `dll_replica_bias` are defined in `spice/dll_line.spice`
  (they are drawn with it). No behavioural source in `spice/`.
- Benches in `benches/`, waveforms written with `wrdata` (`set wr_singlescale`,
  `set wr_vecnames`: one header line of names, then one time column and one column a vector).
- Measurement code: `benches/measure.py`; its tests in `tests/`.
- Design runs by hand: a run folder outside the repository, `set num_threads=1`, models by
  `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>`, `.temp`, and the
  corner's `vdd`. `method=trap`.
