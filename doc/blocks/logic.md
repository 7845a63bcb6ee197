# Logic: sequencer, lock detection, registers

The Impasta logic (architecture, section 4) in synthesisable SystemVerilog, on `clk_div`
(`ext_clk` / 8; 8 ns at the 1 GHz divider limit).

| file | module | what |
|---|---|---|
| `rtl/dll_logic.sv` | `dll_logic` | top: reset synchroniser, window synchronisers, MODE/TAP_OVR, read-back |
| `rtl/dll_seq.sv` | `dll_seq` | start-up sequencer, lock and loss-of-lock detection, fail codes |
| `rtl/dll_sync2.sv` | `dll_sync2` | two-flop synchroniser (early, late, lag, lead, alive come from int_clk flops) |
| `rtl/dll_reset_sync.sv` | `dll_reset_sync` | rst_n: asynchronous assert, synchronous release |
| `rtl/dll_logic_cosim.sv` | `dll_logic_cosim` | one input and one output vector for ngspice's d_cosim |
| `tb/dll_loop_model.sv` | `dll_loop_model` | behavioural loop for the bench (line, window samplers, pump) |
| `tb/tb_dll_logic.sv` | `tb_dll_logic` | self-checking Verilator bench |
| `tb/reset_x.sv` | `reset_x` | Icarus reset test |
| `logic.mk` | | `logic-lint`, `logic-bench`, `logic-reset`, `logic-figures`, `logic-cosim` |
| `benches/cosim_smoke.sp` | | d_cosim smoke deck |

## Ports

In: `clk_div rst_n early late lag lead alive reg_addr[1:0] reg_wdata[7:0] reg_we`.
Out: `inv sel[3:0] centre pd_en clr locked cal_fail reg_rdata[7:0]`. Every output except
`reg_rdata` is a flop output (no glitches into the analog blocks). `sel` = taps − 1.

- `rst_n` low clears every flop at once, clock or no clock; the release passes two flops on
  `clk_div`, so the logic leaves reset on the second `clk_div` edge after `rst_n` rises.
  A register write in those two cycles is lost.
- The five window inputs pass `dll_sync2` (two cycles of latency), each bit on its own: the
  sequencer acts only on several agreeing samples.
- The register port is synchronous to `clk_div`: a write takes place on the edge where
  `reg_we` = 1. `reg_rdata` follows `reg_addr` combinationally.

## State machine

Counts in `clk_div` cycles, as section 4 gives them; E0 is the edge that enters a state.

| state | outputs | what happens | exit |
|---|---|---|---|
| CENTRE (0) | centre 1, pd_en 0; taps/inv from the registers: wide taps 4, inv = MODE[2]; fallback taps 16, inv 0; TAP_OVR enabled: its taps (at least 4) and inv | 4 cycles | INVERT (wide); FINE (fallback or override) |
| INVERT (1) | clr in the first cycle | settle 2, synchroniser 2, then samples of `early` until 4 agree in a row (decision at E8 at the soonest) | inv ^= early → SEARCH |
| SEARCH (2) | clr in the first cycle of each tap count | settle 2, synchroniser 2, then (early, late) samples until 3 agree (7 cycles a count at the soonest) | (1,0) → FINE; (1,1) after a tap step → FAIL (too fast); else taps + 1; no (1,0) at 16 → FAIL (range) |
| FINE (3) | centre 0, pd_en 1; clr on entry and every 16 cycles | from the third cycle (synchroniser), counts cycles with lag = lead = 0 in a row | 32 in a row with late = 0 → LOCKED; with late = 1 → FAIL (too fast); 512 cycles → FAIL (lock) |
| LOCKED (4) | locked 1; clr every 16 cycles | counts cycles with lag or lead in a row | 4 → loss of lock: sticky flag, locked 0, CENTRE if MODE[1] (auto-relock) else LOST |
| LOST (5) | locked 0, pd_en 1 (loop keeps running) | waits | reset or a register write |
| FAIL (6) | cal_fail 1, centre 1, pd_en 0, code; taps and inv kept | waits | reset or a MODE or TAP_OVR write |

A MODE or TAP_OVR write (any value) enters CENTRE from any state on the write's own edge:
pd_en 0 and centre 1 at once, taps and inv from the new register values one cycle later. It
clears cal_fail, the code and the sticky loss-of-lock flag. An auto-relock enters CENTRE too
but keeps the sticky flag.

**alive and clr (R6).** Every decision needs alive = 1 read after a clr pulse. INVERT and
SEARCH pulse clr in the first cycle of each decision and read alive with the last sample,
at least 6 cycles later. FINE and LOCKED pulse clr on entry and every 16 cycles after, and
read alive 5 cycles after each pulse; FINE's lock decision needs one such read since entry.
alive = 0 at any read → FAIL (no int_clk).

**Worst lock time from reset** (wide, 16 taps): 2 (reset release) + 4 + 8 + 13 · 7 + 34 =
139 cycles = 1,112 reference cycles if the fine loop is clean at once (section 4's 1,096
plus the reset release's two cycles). Time the fine loop takes to bring the edge inside δ
comes on top (counted in the model's lock-time rows).

### Beyond the table of section 4

- **late at the lock decision.** At a true lock the edge lies within δ of `ext_clk`'s, where
  `late` = 1 only if W > T/2 − δ; the window's own budget (W ≤ 0.8 ns, δ = 140 ps) keeps
  `late` = 0 there up to 500 MHz. So `late` = 1 at the 32nd clean cycle ends in FAIL (too
  fast). Without it a clock too fast for the window went unflagged in 6 of 9 starts
  (`doc/notes/logic-too-fast-lock.md`).
- **A decision that never agrees.** If 32 samples pass without 4 (INVERT) or 3 (SEARCH)
  agreeing in a row, the sequencer ends in FAIL (lock) rather than hang.
- **LOST**, the state after a loss of lock without auto-relock, and the alive probes while
  LOCKED (a stopped int_clk while locked ends in FAIL (no int_clk) within about 20 cycles).

## Register map

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | MODE | r/w | [0] fallback (1 = fallback, 0 = wide); [1] auto-relock; [2] start inversion; [7:3] read 0 | 0x02 |
| 1 | TAP_OVR | r/w | [7] enable; [4] inv; [3:0] taps − 1 (below 3 used as 3); [6:5] read 0 | 0x00 |
| 2 | STATUS | read | [0] locked; [1] loss of lock (sticky); [2] cal_fail; [4:3] fail code (0 range, 1 too fast, 2 lock, 3 no int_clk; valid while cal_fail = 1); [5] inv; [7:6] (taps − 1)[3:2] | — |
| 3 | TAPS | read | [3:0] taps − 1; [6:4] state (numbers above); [7] inv | — |

Writes to 2 and 3 are ignored and do not restart.

## Self-checking bench (`make logic-bench`)

`tb/dll_loop_model.sv` stands in for the analog loop: `ext_clk` of period T; each edge comes
back as `int_clk` after D = d0 + taps · td(vd) + inv · T/2 (modulo T, ±3 ps seeded jitter);
td(vd) = td_c (0.6 + 0.8 x), x the span position (0 at vd = +0.3 V, shortest delay); the window
samplers act at each int↑ as architecture section 2 defines them (W = 1.35 td(vd), δ =
140 ps); alive is set by int↑ and cleared by clr; the pump moves vd by 2 Icp / C = 4e-5 V per
ps of edge error each cycle while pd_en = 1 (int late → vd up → delay down); centre = 1 holds
vd at 0. Corner-like sets: ff (td_c 190 ps, d0 400 ps), tt (300, 600), ss (520, 900).

| case | expected | checks |
|---|---|---|
| reset values, read-back | MODE 0x02, TAP_OVR 0x00, MODE/TAP_OVR read back, STATUS ignores writes | 5 |
| wide lock, ff/tt/ss × 250/400/500 MHz | locked, no cal_fail, within 1,500 reference cycles, no sooner than 34 cycles of FINE, one clr per decision and at FINE's start, STATUS right, lock held 64 cycles with the edge inside δ, clr every 16 cycles while locked | 9 each |
| wide, MODE start inversion | as above | 9 |
| fallback 250 MHz, ff/tt/ss | locked on 16 taps, inv 0, no search, held, probed | 6 each |
| too slow (ff, 100 MHz) | FAIL (range) at 16 taps, parked | 4 |
| too fast (ss, 1 GHz; W 702 ps ≥ T/2 500 ps), and at 8 path delays | FAIL (too fast), never locked, parked: sets `fast_clock_flagged` | 3 each |
| ss 714, 800, 900 MHz (W ≥ T/2 at the span centre only) | a true lock (edge inside δ) or FAIL (too fast); never a false lock. Last run: 714 and 800 locked truly, 900 flagged | 3, 3, 1 |
| dead pump (tt 400 MHz, Icp 0) | FAIL (lock) after 512 cycles of FINE | 4 |
| int_clk stopped from reset | FAIL (no int_clk) | 3 |
| int_clk stops while locked | FAIL (no int_clk) within 24 cycles | 3 |
| lag forced 3 cycles, then 4 (no auto-relock) | 3: still locked; 4: loss of lock, sticky, LOST | 2 |
| 400 → 250 MHz step, auto-relock | locked falls, sticky flag, relocks at 250 MHz, flag kept, held | 8 |
| 400 → 250 MHz step, no auto-relock | LOST, loop running, not failed; a MODE write restarts, clears the flag, relocks | 6 |
| MODE write during SEARCH | CENTRE, taps 4, pd_en 0; then locks | 10 |
| MODE write while locked (wide → fallback) | pd_en 0 at once, 16 taps inv 0 next cycle, locks in fallback | 7 |
| TAP_OVR write while locked (10 taps, inv) | restart, locks on the override without search; TAP_OVR off restarts and locks in wide | 18 |
| asynchronous reset while locked | outputs to reset values with no clock edge; relocks | 2 |

Each check prints `ok` or `FAIL` with its measured value; the lock cases also print taps, inv,
span position and lock time. The last three lines are `failures = N`,
`fast_clock_flagged = 1|0` and `N passed, N failed`. Last run: 214 passed, 0 failed,
`fast_clock_flagged = 1`; wide lock times 496-720 reference cycles, fallback 304-312.

Mutations run by hand on a copy of `dll_seq.sv` (not kept): no late rule → 18 failures and
`fast_clock_flagged = 0`; no alive check in INVERT/SEARCH → 1 failure (int_clk stopped ends in
FAIL (range)); lock after 8 clean cycles → 12 failures; no alive probe every 16 cycles in
FINE/LOCKED → 22 failures; loss of lock after 3 or 5 cycles → 1 failure each.

## Reset test (`make logic-reset`)

Icarus (`iverilog -g2012`). Every input driven from time 0, writes to all four addresses while
reset is held, window inputs changing each cycle, `clk_div` at 8 ns; reset released between
edges; all 18 output bits (reg_rdata at each address) sampled at both edges for 64 cycles.
Prints `unknown_outputs = N`, output bits seen x or z after the release. Last run: 0. (With
`sel`'s reset value removed by hand, it prints 10.)

`make -s logic-figures` prints only `failures`, `fast_clock_flagged` and `unknown_outputs`
(the signoff bench `logic`).

## Co-simulation (`make logic-cosim`)

`ngspice vlnggen` builds `build/logic/dll_logic_cosim.so` from `dll_logic_cosim` (vlnggen
names its output after the first `*.v` argument, so the Makefile passes an empty anchor
file `build/logic/dll_logic_cosim.v` and reads the sources from `rtl/`).

- `din[17:0]` = {reg_we, reg_wdata[7:0], reg_addr[1:0], alive, lead, lag, late, early, rst_n,
  clk_div}; `dout[17:0]` = {reg_rdata[7:0], cal_fail, locked, clr, pd_en, centre, sel[3:0],
  inv}. 1 + 8 + 2 + 5 + 2 = 18 input bits.
- In the instance line each vector is listed most significant bit first (vlnggen's shim
  maps the first port to the vector's top bit):

```
adut [d_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a1 d_a0
+ d_alive d_lead d_lag d_late d_early d_rst_n d_clk]
+ [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_cal_fail d_locked d_clr d_pd_en d_centre d_sel3 d_sel2 d_sel1 d_sel0 d_inv] dll_logic
.model dll_logic d_cosim(simulation="build/logic/dll_logic_cosim.so" delay=10p)
.model adc_vdd2 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model dac_vdd dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)
```

  d_cosim's own output `delay` also defaults to 1 ns: set it as well as the bridges'.
- `benches/cosim_smoke.sp` (from the repository root: `ngspice -b benches/cosim_smoke.sp`):
  alive high, the other samplers low, so the search runs through every tap count and ends
  in FAIL (range). Last run: taps 4 in reset, 6 at 300 ns, 12 at 600 ns, 16 at 1.2 µs with
  cal_fail = vdd and STATUS = 196 (0xc4); cal_fail rose at 866 ns; 14 clr pulses (INVERT,
  SEARCH, 12 steps); after a second reset (asserted at 1,300 ns, read at 1,305 ns with no
  clock edge between) taps 4 and cal_fail 0.

## Synthesis

Yosys (`read_slang`, generic `synth`, by hand): 72 flops, 512 cells in all, no warnings. The
ORFS flow and its timing at 8 ns are the flow script's (architecture, section 6, flow).
