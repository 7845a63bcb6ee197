# Logic: sequencer, lock detection, registers

The logic runs on `clk_div` (`ext_clk` / 8, 8 ns at the divider's 1 GHz limit). From reset or a
register write it centres the control, picks the inversion from `early`, steps the tap count
until the window reads (1,0), takes one tap back if `lag` reads 1 there, and then runs the fine
loop until `lag` and `lead` have stayed clear for 32 cycles in a row. A loss of lock returns to
the fine loop with taps, inversion and control kept; only a fine loop that then times out starts
the calibration again, and only with auto-relock set. Every output comes from a flop with an
asynchronous reset, except `reg_rdata`, which is a multiplexer of such flops.

| file | module | what |
|---|---|---|
| `rtl/dll_logic.sv` | `dll_logic` | top: reset and input synchronisers, write strobe, MODE and TAP_OVR, read-back |
| `rtl/dll_seq.sv` | `dll_seq` | sequencer, lock and loss-of-lock detection, fail codes |
| `rtl/dll_sync2.sv` | `dll_sync2` | two-flop synchroniser for the window's samplers |
| `rtl/dll_reset_sync.sv` | `dll_reset_sync` | `rst_n`: asynchronous assert, release on a `clk_div` edge |
| `rtl/dll_logic_cosim.sv` | `dll_logic_cosim` | one input and one output vector for ngspice's `d_cosim` |
| `tb/dll_loop_model.sv` | `dll_loop_model` | behavioural loop for the bench |
| `tb/tb_dll_logic.sv` | `tb_dll_logic` | self-checking Verilator bench |
| `tb/dll_counts.svh` | | the bench's copy of `model/sequencer_counts.json` (made by `model/gen_counts_svh.py`) |
| `tb/reset_x.sv` | `reset_x` | Icarus reset test |

## Ports

| port | dir | width | reset | function |
|---|---|---|---|---|
| `clk_div` | in | 1 | | `ext_clk` / 8 |
| `rst_n` | in | 1 | | asynchronous reset, active low |
| `early late lag lead alive` | in | 1 each | | window samplers (int_clk domain), two-flop synchronised |
| `reg_addr` | in | 2 | | register address |
| `reg_wdata` | in | 8 | | write data |
| `reg_we` | in | 1 | | write strobe, asynchronous to `clk_div` |
| `inv` | out | 1 | 0 | receiver inversion |
| `sel` | out | 4 | 3 | taps − 1 |
| `centre` | out | 1 | 1 | pump outputs shorted to `vcm` |
| `pd_en` | out | 1 | 0 | phase detector enable |
| `clr` | out | 1 | 0 | clears `alive` |
| `locked` | out | 1 | 0 | lock flag |
| `cal_fail` | out | 1 | 0 | calibration failed (code in STATUS) |
| `reg_rdata` | out | 8 | register at `reg_addr` | read data, combinational from `reg_addr` |

`rst_n` low puts every output at its reset value at once, clock or no clock. The logic leaves
reset on the second `clk_div` edge after `rst_n` rises.

**Writes.** `reg_we` passes two flops and an edge detector, so a strobe writes once however long
it stays high, on the third `clk_div` edge after it rises (the fourth if the first flop resolves
late). The host holds `reg_we` high for at least one `clk_div` cycle and keeps `reg_addr` and
`reg_wdata` steady from the strobe's rise for four cycles. STATUS[7:6] count the writes taken,
modulo 4, and serve as the acknowledge: a host reads them before and after a write. The
strobe's flops leave reset with `rst_n` itself, two edges before the rest, so a strobe raised in
the first two cycles after reset is taken on the first edge out of reset.

## Registers

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | MODE | r/w | [0] fallback (1) or wide (0); [1] auto-relock; [2] start inversion; [7:3] read 0 | 0x02 |
| 1 | TAP_OVR | r/w | [7] enable; [4] inv; [3:0] taps − 1 (below 3 used as 3); [6:5] read 0 | 0x00 |
| 2 | STATUS | read | [0] locked; [1] loss of lock, sticky; [2] cal_fail; [4:3] fail code (0 range, 1 too fast, 2 lock, 3 no int_clk); [5] inv; [7:6] writes taken, modulo 4 | 0x00 |
| 3 | TAPS | read | [3:0] taps − 1; [6:4] state (numbers below); [7] inv | 0x03 |

A write to MODE or TAP_OVR, of any value, enters CENTRE from any state on the edge that takes
it, with pd_en 0 and centre 1 at once and the new taps and inversion one cycle later. It clears
cal_fail, the fail code and the sticky loss-of-lock flag. Writes to STATUS and TAPS are counted
and otherwise ignored.

## Sequence

Counts in `clk_div` cycles, from the edge that enters a state to the edge that decides. Each
count is in `model/sequencer_counts.json`, which the phase-domain model and the bench share.

| state | outputs | what happens | exit |
|---|---|---|---|
| CENTRE (0) | centre 1, pd_en 0; taps and inv from the registers (wide 4 taps, inv = MODE[2]; fallback 16 taps, inv 0; TAP_OVR enabled: its taps and inv) | 4 cycles | INVERT (wide); FINE (fallback or override) |
| INVERT (1) | clr in the first cycle | settle 2, synchroniser 2, then `early` samples until 4 agree in a row (8 cycles at the soonest); after 32 samples, the majority | inv ^= early → SEARCH |
| SEARCH (2) | clr in the first cycle of each tap count | settle 2, synchroniser 2, then (early, late, lag) samples until 3 agree (7 cycles a count at the soonest); after 32 samples, the majority of each bit; lag counts only in a (1,0) sample | (1,0) → FINE, one tap back when lag = 1 above 4 taps; (1,1) after a tap step → FAIL (too fast); else one tap more; no (1,0) at 16 taps → FAIL (range) |
| FINE (3) | centre 0, pd_en 1 | from the third cycle (synchroniser), counts cycles with lag = lead = 0 in a row | 32 in a row → LOCKED (FAIL (too fast) if late = 1 then); 512 cycles → FAIL (lock), or CENTRE after a loss of lock with auto-relock |
| LOCKED (4) | locked 1 | counts cycles with lag or lead in a row | 4 → loss of lock: sticky flag, locked 0, back to FINE with taps, inv and Vctrl kept |
| FAIL (5) | cal_fail 1, centre 1, pd_en 0; taps and inv kept | waits | reset or a MODE or TAP_OVR write |

Worst lock time from reset in wide mode, the fine loop clean at once: 2 (reset release) + 4 +
8 + 13 · 7 + 34 = 139 cycles, 1,112 reference cycles (1,096 plus the release). The fine loop's
pull-in comes on top. A decision that takes the majority costs 28 cycles more (INVERT) or 29
(a SEARCH count).

**The step back.** At the first (1,0) the edge lies in [0, td_c) after `ext_clk`'s, since the
count before read outside the window. Left there, the fine loop would have to absorb up to a
whole cell, and it would settle far from the span's centre. When `lag` reads 1 (the edge more
than δ = 140 ps late) the search instead enters FINE one tap back, on the same edge and with
no extra cycle, so FINE starts with the edge in [δ − td_c, δ]: 160 ps early to 140 ps late at
td_c = 300 ps. Every sampler stays on `int_clk`↑, so the window's rows, the inversion at π and
the too-fast flag are unchanged. `lag` passes the same synchronisers as `early` and `late` and
joins the search's agreeing samples, but only in a (1,0) sample; elsewhere it reads as 0, so
it cannot lengthen a decision that does not end the search. The search never steps below
4 taps: a first count that reads (1,0) with `lag` = 1 enters FINE there.

**alive and clr.** Every INVERT and SEARCH decision pulses clr in its first cycle and reads
alive with its last sample, at least 6 cycles later. FINE and LOCKED pulse clr on entering FINE
from CENTRE or the search and every 16 cycles after, through any loss of lock, and read alive 5 cycles
after each pulse; FINE's lock decision needs one such read. alive = 0 at a read ends in FAIL (no
int_clk).

**Beyond the table of the plan.**
- `late` = 1 at the 32nd clean cycle ends in FAIL (too fast). At a true lock the edge lies
  within δ of `ext_clk`'s, where `late` = 1 only if W > T/2 − δ; without the rule a clock too
  fast for the window went unflagged (`doc/notes/logic-too-fast-lock.md`).
- SEARCH takes the majority too when 32 samples pass without 3 agreeing, where the earlier
  logic ended in FAIL (lock). A tap count whose edge sits on a region's boundary then cannot
  fail a healthy part (`doc/notes/logic-invert-at-pi.md`).

## Self-checking bench (`make -f logic.mk logic-bench`)

`tb/dll_loop_model.sv` stands in for the loop. Each `ext_clk` edge comes back as an `int_clk`
edge D = d0 + taps · td(vd) + inv · T/2 later (modulo T), with ±3 ps of seeded random jitter
and, where a case sets them, periodic jitter and a static offset at which the pump balances.
td(vd) = td_c (0.6 + 0.8 x), x the span position (0 at vd = +0.3 V, the shortest delay). For
m = ceil(D/T) cycles after a tap or inversion change the samplers read random values (the
line's latency). The samplers otherwise act at each int↑ as the architecture defines them
(W = 1.35 td(vd), δ = 140 ps); the pump moves vd by 4e-5 V per ps of edge error each cycle
while pd_en = 1; centre = 1 holds vd at 0. Corner-like sets: ff (td_c 190 ps, d0 400 ps), tt
(300, 600), ss (520, 900).

A decision checker replays every decision from the synchronised samples the sequencer saw
(lag included, and counted in a (1,0) sample only) and the counts of `tb/dll_counts.svh`, and
compares its length, its outcome, the taps after any step back, inversion and fail code with
the logic's; a state that outstays its longest decision (CENTRE
4, INVERT and SEARCH 36, FINE 512 cycles) is an error too. Each case reports its decisions as one check, and
the run ends with the shortest and longest length of each kind against the counts.

| case | expected |
|---|---|
| reset values, read-back | MODE 0x02, TAP_OVR 0x00, STATUS 0x00, TAPS 0x03; read-back; STATUS counts writes |
| wide lock, ff/tt/ss × 250/400/500 MHz; MODE start inversion | locked within 1,500 reference cycles, one clr a decision, FINE started in [δ − td_c, δ] of lock, held 64 cycles inside δ, probed every 16 |
| a path delay whose first (1,0) reads lag = 1, and one that reads lag = 0 (tt, 400 MHz) | FINE one tap back at the predicted count, or at the (1,0) count itself |
| the path moved after INVERT so that 4 taps read (1,0) 250 ps late | FINE and lock at 4 taps, no step below 4 |
| fallback 250 MHz, ff/tt/ss | locked on 16 taps, inv 0, no search |
| too slow (ff, 100 MHz) | FAIL (range) at 16 taps |
| too fast (ss, 1 GHz, W ≥ T/2), at 8 path delays | FAIL (too fast), never locked: sets `fast_clock_flagged` |
| too fast, a path delay whose search reads (1,1) after a step | FAIL (too fast) from SEARCH at the predicted tap count, FINE never entered |
| ss 714, 800, 900 MHz (W ≥ T/2 at the span centre only) | a true lock or FAIL (too fast), never a false lock |
| dead pump, ss 400 MHz, a path delay whose FINE starts 310 ps early | FAIL (lock) after 512 cycles of FINE |
| pump offset −200 ps (lead) and +200 ps (lag) | FAIL (lock), edge settled outside δ |
| offset ±80 ps with 12 ps pk-pk periodic jitter | locked and held 1,024 cycles, no loss of lock |
| int_clk stopped from reset, while locked, in FINE after a loss | FAIL (no int_clk), within 24 cycles once running |
| lag for 3 cycles, in bursts of 3 with one clean cycle between, then 4 | locked through the bursts; 4: loss of lock, FINE with taps, inv and Vctrl kept, relocked without recentring |
| lead for 3 cycles, then 4 | as for lag |
| lag every 20 cycles in FINE | never 32 clean in a row: FAIL (lock) after 512 cycles |
| phase step +500 ps while locked (slow loop) | loss of lock, relocked in FINE, no recentring |
| dead pump after a +300 ps step, with and without auto-relock | FINE gives up after 512 cycles; CENTRE and a new lock, or FAIL (lock) |
| frequency step 400 → 250 MHz | loss of lock, sticky flag, relocked at 250 MHz |
| MODE write in SEARCH, while locked; TAP_OVR on and off while locked | CENTRE at once, then locks as written |
| 24 writes at random phases, strobes 1 to 8 cycles long | each taken once: 24 restarts, write count right |
| a write 0, 1 and 2 cycles after reset | taken once |
| 400 starts at π (edge within ±2 ps of T/2 at 4 taps) | none ends in FAIL |
| asynchronous reset while locked | outputs at reset values with no clock edge; relocks |

The dead-pump case needs a start outside δ. With the step back most starts lie inside it, and
a dead pump there reads as locked, which is the lock flag's meaning (the edge within δ), so the
case takes the lead side after a step back at ss, where [δ − td_c, −δ) is 240 ps wide
(`doc/notes/logic-step-back-dead-pump.md`).

The last three lines are `failures = N`, `fast_clock_flagged = 1|0` and `N passed, N failed`.
Last run (`make -f logic.mk logic-bench`, branch seq, 2026-12-21, model): 358 passed, 0 failed,
`fast_clock_flagged = 1`; 3,270 decisions matched; lengths CENTRE 4, INVERT 8..36, SEARCH 7..32,
FINE 34..512, loss of lock 4; the search stepped back at 404 of its first (1,0) reads; wide lock
in 496-719 reference cycles at 37-62 % of the span, FINE started from 250 ps early to 110 ps
late; fallback in 296-304; 18 of the 400 starts at π decided INVERT by majority, none failed.
The bench and the reset test take 0.46 CPU minutes with the Verilator build (`make -s -f
logic.mk logic-figures` from a clean `build/logic`, branch seq), 0.4 s to run.

## Reset test (`make -f logic.mk logic-reset`)

Icarus (`iverilog -g2012`). `rst_n` falls at power-up with no clock, then eight times with the
clock stopped (high or low): once locked on an override with every register written, once in
FAIL (no int_clk), and six times after random inputs and writes. Each time every output, and
`reg_rdata` at each address, is compared with its reset value at once, 50 ns later, and for four
clock cycles with `rst_n` still low; after each release every output is checked known for 32
cycles. `unknown_outputs` counts the output bits (42: ten pins and four read-back bytes) ever
wrong or unknown. Last run (branch logic, 2026-12-20): 594 checks, `unknown_outputs = 0`.

## Planted faults

Each patch in `tests/faults/` is a slip a designer could make; signoff applies it to a copy and
the row must fail. Results from applying each patch with `patch -p1` to a copy and running
`make -s -f logic.mk logic-figures` (branch seq, 2026-12-21):

| fault | slip | row | result |
|---|---|---|---|
| `logic_lock_count` | lock after 8 clean cycles | logic_bench | 49 failures |
| `logic_lock_lead` | FINE's clean count ignores lead | logic_bench | 15 failures |
| `logic_clean_in_row` | a lag or lead cycle holds the clean count instead of clearing it | logic_bench | 6 failures |
| `logic_loss_count` | a clean cycle in LOCKED does not clear the loss count | logic_bench | 5 failures |
| `logic_search_samples` | SEARCH on 2 agreeing samples | logic_bench | 52 failures |
| `logic_settle` | no settle time before INVERT and SEARCH samples | logic_bench | 53 failures |
| `logic_fast_step` | (1,1) after a tap step taken as one more step | logic_bench | 7 failures, `fast_clock_flagged = 0` |
| `logic_step_back` | the search enters FINE at its first (1,0) without the step back | logic_bench | 43 failures |
| `logic_reset_async` | the reset synchroniser asserts on a clock edge only | logic_reset_x | `unknown_outputs = 35` |
| `logic_reset_state` | the sequencer's state left out of reset | logic_reset_x | `unknown_outputs = 3` |

## Co-simulation (`make -f logic.mk logic-cosim`)

`ngspice vlnggen` builds `build/logic/dll_logic_cosim.so` from `dll_logic_cosim`; vlnggen names
its output after the first `*.v` argument, so the make file passes an empty anchor file and
reads the sources from `rtl/`. The vectors, each listed most significant bit first in the
instance line (`benches/deck.py`, `LOGIC_IN` and `LOGIC_OUT`):

| vector | bits |
|---|---|
| `din[17:0]` | {reg_we, reg_wdata[7:0], reg_addr[1:0], alive, lead, lag, late, early, rst_n, clk_div} |
| `dout[17:0]` | {reg_rdata[7:0], cal_fail, locked, clr, pd_en, centre, sel[3:0], inv} |

d_cosim's own output `delay` defaults to 1 ns, an eighth of the logic's clock: set it as well
as the bridges'. `benches/cosim_smoke.sp` holds alive high and the other samplers low, so the
search runs through every tap count and ends in FAIL (range). Last run (a copy under
`build/cosim_smoke/`, branch logic, 2026-12-20): taps 4 in reset, 6 at 300 ns, 12 at 600 ns,
16 at 1.2 µs with cal_fail high and STATUS 0x04; cal_fail rose at 866 ns; 14 clr pulses; after
a second reset with no clock edge, taps 4 and cal_fail 0. The run took 1 s.

With the step back, the whole transistor loop at 400 MHz (`signoff sim signoff/impasta.toml
loop400 --corner tt`, branch seq, 2026-12-21, the line extracted, every other block schematic,
18.7 CPU minutes, 45,787 timepoints, 239,226 Newton iterations) locked as in CI run 884a2bf:
start 201.7°, flag at 492 cycles, 5 taps inverted, vd +57.7 mV, error -14.2 ps. At tt the
first (1,0) at 400 MHz reads lag = 0, so this run does not step back; no transistor run has
stepped back yet.

## Synthesis

Yosys (`read_slang`, generic `synth`, by hand, branch seq, 2026-12-21): 97 flops, all with an
asynchronous reset or set, 653 cells, no warnings from the reader (the step back's lag sample
and count added 7 flops and 65 cells to branch logic's 90 and 588). The ORFS flow and its
timing at 8 ns are the flow script's.

## Flow (`make flow`, bench `flow`)

`flow/flow.tcl` runs the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform sky130hd)
on `dll_logic` from the RTL to the GDS, in a fresh folder under `build/` (`build/flow`, or
`orfs/` in the bench's run folder under signoff). Yosys reads the RTL through its built-in
`read_slang`. The script then loads the final design with its extracted parasitics into
OpenROAD through the flow's own `run` target, applies the 5 % derate again, and writes
`7_derated_timing.rpt` (the clock's period and, for each corner, the worst setup and hold
slack of each path group). The figures come from that report and the detailed router's log.
A missing report, a line of the timing report that is not one of its known forms, a corner
without slacks, a report without the derate, or a router log that does not end its routing
after its last count stops the script with an error, never a figure. `tests/test_flow.py`
holds the reading to extracts in `tests/cases/flow/`.

The flow repairs and times two corners. The kit has no view at the supply's ends, so each end
takes the next view outside the range.

| corner | Liberty (`sky130_fd_sc_hd__*.lib`) | binds |
|---|---|---|
| slow | `ss_100C_1v60` | setup and recovery |
| fast | `ff_n40C_1v95` | hold and removal |

Every check is made at both corners, and each figure is the worse of the two.

**Constraints** (`flow/dll_logic.sdc`). `clk_div` has an 8 ns period, the divided clock of a
1 GHz input. Every other input has 1.6 ns (a fifth of the cycle) as its latest and 0 as its
earliest delay on `clk_div`, driven by an `inv_2`, and every output 1.6 ns and 0 into 20 fF.
The window's samplers, `reg_we` and `rst_n` are asynchronous and `reg_addr` and `reg_wdata`
are steady for four cycles, so only setup matters on them. Their hold is checked all the
same, which costs 14 delay cells (`dlygate4sd3_1`) on the inputs against the clock tree's
latency. Recovery and removal of the asynchronous resets count as setup and hold. The derate (0.95 early, 1.05 late, on cells and
wires, data and clock) is in the SDC, so the flow's repairs see it, with margins of 0.2 ns
(setup) and 0.1 ns (hold).

**Floorplan** (`flow/config.mk`). 40 % utilisation, placement density 0.55, and two sites of
padding on each cell in global placement and one in detailed placement. Without the padding
the detailed router once never finished (`doc/notes/flow-route-hang.md`). ABC maps for a
2.7 ns target at the typical view (`doc/notes/flow-setup-margin.md`).

| figure | value | where |
|---|---|---|
| `period_ns` | 8.00 | `clk_div` in the final SDC |
| `router_violations` | 0 | after the 4th iteration |
| `setup_slack_ns` | 0.453 | slow, `clk_div` |
| `hold_slack_ns` | 0.160 | fast, removal at an asynchronous reset |
| die | 122.9 µm square | 618 cells out of synthesis, 97 flops |
| CPU minutes | 3.28 | 2.59 wall minutes, 2 threads |

Run: `signoff sim signoff/impasta.toml flow`, branch seq, 2026-12-21, with the step back's 7
flops; the slack without the derate was not read again. Before it (branch flow4, 2026-12-21, 90
flops, 628 cells with the 14 delay cells, 117.6 µm square) the setup slack was 0.700 ns (1.062
without the derate) and the hold slack 0.123 ns (0.155), in 8.28 CPU minutes. The rest of this
paragraph is from that run: routed layout with parasitics from OpenRCX; the figures without the
derate come from the same design with the derate set to 1. `make flow` on the same sources gave
the same figures in 6.68 CPU minutes (branch flow4, 2026-12-21). The detailed router takes about
200 s of a run, and global routing with its timing repair about 100 s.

**LVS.** The flow's `make lvs` fails as installed. KLayout's netlist reader stops in the
platform's `sky130hd.cdl` at `sky130_fd_sc_hd__conb_1`, whose two resistors have the value
`short` ("Can't find a value for a R, C or L device"). No workaround is used, so the logic's
layout has no LVS from the flow.
