# Behavioural loop at 400 MHz: the loop's reference

`benches/loop_behav.sp` closes the Impasta loop at 400 MHz with every analog block of
`spice/dll_core.spice` as a behavioural model (`benches/behav/<block>.spice`) and the real
logic (`rtl/`, `dll_logic_cosim`) running in ngspice through d_cosim. It is the reference into
which the transistor blocks are swapped one at a time: each behavioural file has the product
block's subcircuit name and port order, so a deck swaps a block by including
`spice/<block>.spice` instead (plus the kit's `.lib` line and `.temp`, which this deck does
not need). The behavioural models are for benches only and never go into `spice/`.

All figures below are behavioural, typical only (1.80 V, 27 °C, nominal td_c); none of them
is a transistor or a sign-off figure.

## The behavioural blocks (measured in the run folder, tt, vd = 0 unless stated)

| block | model | measured |
|---|---|---|
| `dll_bias` | ideal 20 µA into each `ib_*`; vcm 0.80 V behind 100 Ω | — |
| `dll_rx` | CMOS in (vdd/2) XOR `inv`, ramp delay, CML out (vdd / vdd − 0.4 V) | 106 ps |
| `dll_line` | 16 ramp cells; td = td_c · f(vd_eq), vd_eq from vctrl/vctrlb through square-law fits of the product's tail devices (vt 0.57 V, 110 µA/V² per µm, W 4 / 2 µm) | cell 165.0 / 300.1 / 450.1 ps at vd = +0.4 / 0 / −0.4 V (0.55 / 1.00 / 1.50 td_c); 0.00 ps pk-pk open loop |
| `dll_mux16` | tree of 15 ideal 2:1 (sel0 first), ramp delay | 214 ps (209-220 over the span) |
| `dll_cml2cmos` | switch at the pair's crossing, ramp delay, 100 Ω rail-to-rail driver | 166 ps into 65 fF, duty 50.00 % |
| `dll_pd` | XSPICE three-state PFD: arms only while ref and fb are both low; reset = UP·DN delayed 100 ps; en = 0 clears | — |
| `dll_cp` | ±Icp into 2 pF each side, Icp from the tap code as in the product (180 µA × 4 / k, 40 µA at 16 taps), compliance taper, 10 µS CMFB, centre = 1 kΩ to vcm | — |
| `dll_vctrl_buf` | I1 = clamp(0.25 − vd/1.6, 0, 0.5) · 100 µA, I2 = rest; vctrl/vctrlb = diode gate voltages of the tail geometry; 2 kΩ / 0.5 pF pole | vctrl 0.983 V, vctrlb 0.907 V at vd = 0 |
| `dll_window` | XSPICE samplers on int↑; extClkD through a ramp of W = 1.35 td(vd); δ = 140 ps; alive flop cleared by clr | W 405.0 ps = 1.350 td (1.365 td at +0.4 V, 1.338 td at −0.4 V) |
| `dll_div8` | XSPICE d_fdiv ÷8, 50 % duty | 20.00 ns period |

Path at 4 taps, vd = 0: `ext_clk`↑ to `int_clk`↑ 1678.6 ps. Delay gain of one cell at the
centre: −1.1875 td_c per volt of vd = −356 ps/V; the loop's correction per cycle
β = 2 Icp K_k / C = 0.0142 k (0.10 at 7 taps).

Every delay is a ramp integrator (B-source into 1 pF) rather than XSPICE's `delay` model, which
counts its delay in calls rather than time (design note "Behavioural blocks: XSPICE `delay`
gave wrong, wandering delays"); the inputs are shaped over several time steps so that edge
times are not snapped to the step (design note "Behavioural loop: edge times snapped to the
5 ps time step").

## The run

From the repository root, after `make -f logic.mk logic-cosim`:

```
ngspice -b -D outdir=<run folder> benches/loop_behav.sp
```

ngspice-45, one thread, `.tran 1p 2.5u 0 5p`, method trap; logic from
`build/logic/dll_logic_cosim.so` as built by `logic.mk` (Verilator 5.046 through vlnggen,
20 Dec 2026 15:18, from the rtl/ of that time; md5 20ae6dc1ec4fd6cb76e73843347e2eec).
ext_clk 400 MHz, 50 ps edges, first rise at 1 ns; rst_n low until 30 ns; 50 fF on int_clk;
register port idle (reg_we = 0), reg_addr = 3 so that `reg_rdata` carries the TAPS register
({inv, state, sel}) into the waveform file. The figures below come from the waveform file with
a short NumPy script in the run folder (edges at vdd/2 by linear interpolation; error = the
nearest int_clk edge minus each ext_clk edge, int late positive).

Bridges and d_cosim, as in the deck:

```
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dll_logic d_cosim simulation="build/logic/dll_logic_cosim.so" delay=300p
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
alogic [d_reg_we d_wd7 .. d_wd0 d_a1 d_a0 d_alive d_lead d_lag d_late d_early d_rst_n d_clk_div]
+ [d_rd7 .. d_rd0 d_cal_fail d_locked d_clr d_pd_en d_centre d_sel3 d_sel2 d_sel1 d_sel0 d_inv] dll_logic
```

(most significant bit first: `din[17:0]`, `dout[17:0]`). d_cosim's own output delay defaults
to 1 ns; it is set to 300 ps.

CPU: 247 to 269 s user (4.1 to 4.5 min; the deck's `rusage time` printed 265 s of analysis
in the last run), 317 MB, for 2.5 µs (1,000 reference cycles); the MODE-write run 273 s. On a
shared 8-core machine, one thread; two runs of the committed deck gave identical waveform
figures.

## What it shows

### Register port idle (`start_inv = 0`, the deck as committed)

| state | from (ns) | taps, inv | lasts | divided cycles |
|---|---|---|---|---|
| CENTRE (reset, then 2 synchroniser cycles) | 30.0 (rst_n ↑) | 4, 0 | 111.4 ns | 5.57 (1.57 + 4) |
| INVERT | 141.4 | 4, 0 | 160 ns | 8 |
| SEARCH | 301.4 | 4, 0 | 140 ns | 7 |
| SEARCH | 441.4 | 5, 0 | 140 ns | 7 |
| SEARCH | 581.4 | 6, 0 | 140 ns | 7 |
| SEARCH | 721.4 | 7, 0 | 140 ns | 7 |
| FINE | 861.4 | 7, 0 | 680 ns | 34 (2 + 32 clean) |
| LOCKED | 1541.4 | 7, 0 | to the end (958.6 ns) | |

- Error at 4 taps, inv 0: int_clk 821.4 ps early, so 821 ps (118°) of delay still needed:
  below π, INVERT keeps inv = 0 (early = 0).
- SEARCH: (early, late) = (0,0) at 4, 5 and 6 taps (edge at 1679, 1979, 2279 ps after
  ext_clk), (1,0) at 7 taps (78.5 ps late): FINE.
- FINE: error 78.6 ps at entry, 28.7 ps after 10 cycles, 9.4 ps after 20 (about 0.9 a cycle,
  β ≈ 0.1 as designed), within 2 ps after 30.
- **Lock time: `locked` rises 604.5 reference cycles after rst_n's release** (616.5 from
  t = 0). The architecture's section 4 count for this path, 2 + 4 + 8 + 4 × 7 + 34 = 76 divided cycles = 608,
  agrees.
- Final error over the last 64 cycles (locked = 1 throughout): mean **+1.93 ps** (int_clk
  late), 1.85 to 2.15 ps (0.30 ps pk-pk); vd = +30.8 mV. The +2 ps is the behavioural PD's
  event timing (adc_bridge fires at the first time point after a crossing; ext_clk's
  crossings fall on the step grid), not a loop offset.
- cal_fail stays 0.

### MODE's start inversion written (`start_inv = 1`: the loop400 form at this corner)

The error at 4 taps is below π here, so the lock bench sets MODE's start inversion. The deck
writes MODE = 0x06 on the clk_div edge at 81.4 ns (reg_we high 70-90 ns, reg_addr 0).

| state | from (ns) | taps, inv | lasts |
|---|---|---|---|
| CENTRE | 30.0 | 4, 0 | 71.4 ns (reset, synchroniser, the write) |
| CENTRE (restarted by the write) | 101.4 | 4, 1 | 60 ns (4 cycles from the write) |
| INVERT | 161.4 | 4, 1 | 160 ns |
| SEARCH ×4 | 321.4 | 4..7, 0 | 4 × 140 ns |
| FINE | 881.4 | 7, 0 | 680 ns |
| LOCKED | 1561.4 | 7, 0 | to the end |

- Start error with inv = 1 at 4 taps: int_clk 428.5 ps late, 2072 ps (298°) of delay still
  needed: above π. INVERT sees early = 1 and clears inv; the rest is the idle run's sequence
  shifted by 20 ns.
- Lock 612.5 reference cycles after rst_n's release (624.5 from t = 0); final error
  +1.93 ps (1.85 to 2.15 ps over the last 64 cycles, locked throughout). Same files, with
  only `start_inv` set to 1.

### The logic

Did what the architecture (section 4) and the logic's block page say, in both runs: 2 cycles of reset
synchroniser, 4 in CENTRE, 8 in INVERT (clr, settle, synchroniser, 4 samples), 7 a tap count
in SEARCH, 34 in FINE (2 synchroniser + 32 clean), clr pulses at each decision and every 16
cycles in FINE/LOCKED with alive read back high, the MODE write restarting CENTRE. Nothing
wrong seen in the sequence.

One co-simulation effect, not an rtl fault: with rst_n low from t = 0 there is no falling edge
of rst_n for Verilator's two-state model, so the asynchronous reset acts only at the first
clk_div edge; until then (1.37 ns here: the edge at 1.05 ns plus the bridge and d_cosim
delays) the outputs sit at 0 (taps 1, centre 0) instead of their reset values. A bench that
needs the reset values from t = 0 (for instance with no ext_clk) should start rst_n high and
pull it low after a few ps.

## Limits of this reference

- One corner-like set of numbers (tt); no supply, temperature or noise dependence; bias
  currents ideal; the pump has no mismatch, leakage or charge injection, so the static error
  and jitter here say nothing about the product's.
- Edge times resolve to a fraction of a ps except at the XSPICE PD and samplers, which act
  at time points (5 ps max step): +2 ps static error.
- `start_inv` changes only by editing the deck (a .param); the lock bench sets it.

## From the behavioural loop to transistors

The ten transistor blocks were designed side by side and arrived together, so they went into
the loop together rather than one at a time; the loop400 bench (`benches/loop400.py`) runs the
same sequence as `benches/loop_behav.sp` with the blocks of `spice/`. Run on the behavioural
blocks through the same bench (a configuration naming `benches/behav/{cell}.spice` as the
schematic, tt, this session), it locked 628 reference cycles after reset with a 296° start.
On transistors it locked at tt and ss in CI run e278a33 (740 and 772 cycles; README). No
block broke lock on the way; what failed were two benches' simulation budgets and an
ngspice error at the operating point, each with a note (doc/notes/loop400-first-run-budget.md,
doc/notes/bench-op-gmin.md).
