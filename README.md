# Impasta

Impasta is a wide-range analog delay-locked loop for the clock and strobe timing of a DRAM
interface, in SKY130 at 1.8 V ± 5 % from -40 to 125 °C. It aligns its output clock `int_clk`
to the external clock `ext_clk` from 250 to 500 MHz. A plain analog DLL locks only as far as
its delay line tunes; Impasta first inverts the input when the phase error exceeds π, then
raises the number of delay cells from 4 toward 16 until `int_clk`'s edge falls inside a window
after `ext_clk`'s, and only then lets a self-initialising three-state phase detector and a
differential charge pump lock the phase (after Yoo, "Analog Delay Locked Loop with Wide
Locking Range", sections II.A-II.C). A fallback mode keeps 16 cells and no inversion.

Every analog block is hand-written SPICE at transistor level (`spice/`); the start-up
sequencer, lock detection and registers are synthesisable SystemVerilog (`rtl/`) that runs in
ngspice through `d_cosim` in the closed-loop benches.

## Block diagram

```
            ┌──────────── RX (CMOS→CML, inv mux) ──► LINE: 16 × delay cell, replica bias ──taps 1..16──► MUX16 ──► CML2CMOS ──┬──► int_clk
            │                  ▲ inv                       ▲ vctrl, vctrlb (I1+I2 = Ibias)   ▲ sel[3:0]                     │
 ext_clk ───┼──► PD (self-initialising, 3-state) ◄─────────┼─────────────────────────────────┼─────────────────────────────┤
            │      │ up/upb/dn/dnb        ◄ pd_en          │                                 │                             │
            │      ▼                                       │                                 │                             │
            │    CP (differential, CMFB, 2 × cap_mim_m3_1) ──vcp_p/vcp_n──► VBUF ────────────┘ (◄ centre)                  │
            ├──► WINDOW (extClkD via replica cell; early, late, lock samplers, alive; all on int_clk↑) ◄──────────────────┘
            │      │ early, late, lag, lead, alive   ◄ clr
            └──► DIV8 (TSPC) ──► clk_div ──► LOGIC (SystemVerilog): sequencer, lock / loss of lock, registers
 BIAS ──► every analog block (resistorless current reference with start-up)
```

Sign chain: `int_clk` late ⇒ UP ⇒ `vcp_p - vcp_n` rises ⇒ more current in the cells' input
pairs ⇒ shorter delay. Blocks, ports and budgets: `doc/conventions.md` and
`doc/blocks/`; the plan it follows is the project's architecture.

## Results

The line is simulated **extracted** in every bench (the drawn line, C extraction), every other
block as its **schematic** (transistor schematics with junction areas and estimated wire
capacitors on the core's long nets); **model** rows come from the phase-domain model fitted at
that corner. Figures are from `.ci/run` on a clean clone of commit c3f50d6 (2026-12-21, "CI run
c3f50d6"), read from its `signoff run` of each configuration, unless the row names another run.
The full table is `doc/datasheet.md`; what is open is in `signoff/pending`. The line rows are
read at -40 and 125 °C at each corner; the table gives the worst of the two.

In this design the pump's current follows the tap code (Icp = 720 µA / k), its common mode is
corrected continuously, and the search steps back one tap at the first (1,0) when `lag` reads
1, so the loop locks near the span's centre with a per-cycle gain beta of 0.09-0.23 at every
lock point the model finds. The control buffer is folded on a native input pair, and the drawn
line has metal 4 rails, a substrate ring, end dummies and its taps' route to the mux.

CI run c3f50d6 ended **SIGNOFF FAIL** on `signoff/impasta.toml` on three benches that its
commit's held decks and operating point broke: the line bench and the vbuf bench at ss, 125 °C
(the held decks' copy of vcm took the pump's common-mode current, D17) and the supply bench at
tt (a false operating point, D18). Both are mended on the final commit, where those benches
were run again one at a time (1). `signoff/line.toml` ended **SIGNOFF PASS**, and all eleven
faults were caught. CI run 4938b20, on the code of the final commit (only records changed
after it), ended **SIGNOFF OPEN** on `signoff/impasta.toml`: 39 of 43 rows met, the four
others (`spe_loop`, `spe_mismatch`, `dj_400`, `model_step`) pending because their benches
are not in CI's configuration yet; every fault caught; `signoff/line.toml` SIGNOFF PASS. Its
figures match the table (loop400 locked at every corner as above, `sij_400` 6.30 ps, the
vbuf rows 0.013-0.030, line at ss, 125 °C as in (1)).

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| lock at 400 MHz from reset, whole transistor loop with its logic (locked = 1, start above 180°) | locked, flag at 492 cycles, start 201.7°, 5 taps inverted | locked, flag at 796 cycles, start 356.5°, 10 taps, vd +3.7 mV | locked, flag at 548 cycles, start 219.3°, 6 taps inverted | met |
| fallback pull-in at 250 MHz, transistors (locked = 1) | locked, -16.9 ps, 90 cycles | locked, -19.1 ps, 120 cycles | locked, -14.4 ps, 108 cycles | met |
| wide range, lowest / highest frequency (≤ 250 / ≥ 500 MHz) | 169.0 / 1823 MHz | 165.7 / 1700 MHz (1) | 170.7 / 2202 MHz | met |
| locked Vctrl over 250-500 MHz (20-80 %) | 32.6-65.6 % | 26.2-65.8 % (1) | 40.2-67.5 % | met |
| tap-count overlap (≥ 0) | 192 ps | 171 ps | 207 ps | met |
| fallback lock point inside the span at 250 MHz (≥ 0 %) | 7.2 % | 7.2 % | 6.9 % | met |
| fallback locking range, 16 taps | 242-386 MHz | 242-367 MHz (1) | 242-402 MHz | project figure |
| lock time from reset, worst of 16 phases, 250 / 500 MHz (≤ 1,500 cycles), model | 720 / 720 | 664 / 664 | 832 / 496 | met |
| largest loop bandwidth / f_ref (≤ 0.1), model | 0.029 | 0.024 | 0.036 | met |
| loop gain beta over every reachable lock point (0.08-0.3, project rows), model | 0.115-0.174 | 0.090-0.147 | 0.154-0.226 | met |
| power at 500 MHz at lock (≤ 20 mW) | 12.9 mW | | | met |
| supply-induced jitter at 400 MHz (≤ 25 ps) | 6.30 ps (1) | | | met on the final commit |
| deterministic jitter at 400 MHz (≤ 12 ps) | | 2.75 ps (2) | | not in CI yet, pending |
| static phase error: the loop's own (±40 ps); mismatch σ (≤ 13.3 ps) | | -14.3 ps (2); no bench yet | | pending |
| model against transistors, 100 ps step on the PD's ref (≤ 20 %) | not rerun | not rerun | not rerun | not in CI yet, pending |
| line's random jitter, 10 kHz-200 MHz at 400 MHz (≤ 3 ps, stretch), model estimate | 3.65 ps | 8.52 ps | 3.37 ps | missed (stretch) |
| drawn line alone, tap 16's least swing at 500 MHz (≥ 0.36 V), extracted, with the taps' route to the mux | 0.402 V | 0.379 V | 0.409 V | met |
| window W / td_c (1.25-1.5, project row) | 1.395 | 1.418 | 1.385 | met |
| early's zero against the PD's (±20 ps), lag / lead thresholds (120-160 ps) | 11.5 ps, 128 / 138 ps | 6.7 ps, 132 / 147 ps | 15.9 ps, 132 / 135 ps | met |
| pump: up/dn mismatch (≤ 2 %), Icp against its code (±15 %), common mode at lock (±20 mV) and back after a kick (≤ 20 cycles), both temperature ends, project rows | 1.40 %, 12.9 %, +5.0 mV, 12 | 1.06 %, 12.0 %, -10.9 mV, 14 | 1.73 %, 14.1 %, +12.5 mV, 12 | met |
| control buffer: common-mode over vd response (≤ 0.1), leaves its old dead state (1), both temperature ends, project rows | 0.025, 1 (1) | 0.030, 1 (1) | 0.023, 1 (1) | met on the final commit |
| sign chain (sign_ok, project row) | 1 | 1 | 1 | met |
| bias start-up on 1 µs and 100 µs ramps, -40 / 27 / 125 °C, 1.71 / 1.89 V (≥ 0.9) | 1.00 | 1.00 | 1.00 | met |
| bias output current over temperature and supply (17-23 µA) | 19.7-21.8 µA over all corners | | | met |
| logic bench failures (0), too-fast clock flagged (1), unknown outputs with reset asserted (0) | 0, 1, 0 | | | met (runs once) |
| the logic's stock OpenROAD flow at 8 ns: routing violations (0), setup / hold slack with a 5 % derate (≥ 0) | 0; 0.453 / 0.160 ns at the slow / fast corner | | | met |

(1) On the final benches, one bench at one corner each (`signoff sim signoff/impasta.toml
BENCH --corner X`, 2026-12-21, run folders `/work/runs/m6` and `/work/runs/m7`): the line bench
at ss, 125 °C, the vbuf bench at every corner and both temperature ends, and the supply bench
at tt (settled at 133 cycles). (2) `signoff sim sweeps/rows.toml jitter --corner ss` on commit
c3f50d6 (settled at 80 cycles, extracted line); the jitter and compare benches are still
outside `signoff/impasta.toml`, and the offset bench of the mismatch row is not built.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and
passives against transistors both ways) were run once with `make crossings`' configuration
(`doc/notes/crossings.md`, branch cross5, before this design's pump, buffer and line; they
have not run again whole since). The two-run lock, the bias and the PD met every row at all
four; the divider at 100 MHz, the window and the line bench missed at some of them, each listed
in `signoff/pending`. The pump with Icp set by the tap code (branch pump) and the folded control
buffer (branch vbuf) were run again at all four and meet their rows there.

The line is drawn in Magic by `layout/dll_line.tcl` (`make layout`, 8,264 µm², 921 fF of
wiring, with a substrate ring, metal 4 supply straps and a dummy cell at each end) and passes DRC and LVS (`doc/plots/line_layout.png`, `doc/blocks/line.md`). Every
bench simulates it as Magic extracts it, with every other block as its schematic. The
extracted line is 1.31-1.35 times slower than its bare schematic but within 1.1 % of the wire
estimates the loop was designed with (`doc/plots/tuning_extracted_tt.png`).

The lock transient at tt (`doc/plots/lock_tt.png`, drawn by `benches/plot_lock.py` from the
waveform of CI run 628669c's loop400; `make loop` draws it anew) shows the start inversion at
cycle 120, the tap search from 4 to 5 taps and the fine loop, which settles by cycle 300; the
logic raises `locked` at cycle 512. The tuning curves at tt, 125 °C
(`doc/plots/tuning_tt.png`, drawn by `benches/plot_tuning.py` from the line bench's table of a
`signoff sim signoff/impasta.toml line --corner tt` run on the extracted line, branch ext5)
show the delay from `ext_clk` to `int_clk` for 4 to 16 taps over the control span, and
`doc/plots/tuning_extracted_tt.png` draws them against the bare schematic line's
(`make line-compare`). The line's
phase noise by source at tt (`doc/plots/phase_noise_by_source.png`, from the model bench on
branch rj4) is an estimate from the impulse sensitivity and `.noise`.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt, 125 C](doc/plots/tuning_tt.png)

![tuning at tt, 125 C, extracted against schematic](doc/plots/tuning_extracted_tt.png)

![line layout](doc/plots/line_layout.png)

CI run 4938b20 took 3,761 s (63 minutes) of wall time on 8 cores with nothing else running,
and 289 CPU minutes (17,191 s user, 171 s system); loop400 at ff, the longest run, took 47.9
CPU minutes and set the spec phase's 3,255 s. CI run c3f50d6, with up to six hand runs
beside it, took 3,944 s and 317 CPU minutes (`doc/notes/sim-budget.md` lists each bench).

## Sign-off

The project needs the `signoff` command (the project's tested sign-off tool, installed on the
design machines). `signoff run signoff/impasta.toml` runs every bench at the typical, slow and
fast corners and holds each figure to the specification's limits
(`signoff/impasta.limits.toml`, locked). Only its last line **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, which is not a
sign-off.

## Set-up and use

On a fresh machine of the project's kind (SKY130 kit under `$PDK_ROOT`, ngspice 45 with
d_cosim, Verilator, Icarus Verilog, the `signoff` command), from the repository root:

    python3 -m pip install pytest numpy scipy matplotlib
    make loop     # the 400 MHz lock at tt: transistors + logic; prints the lock figures and
                  # writes doc/plots/lock_tt.png (about 39-46 CPU minutes, one thread)
    make test     # measurement-code tests, the logic's lint, self-checking bench and reset test

`make line` runs the delay-line bench at tt and draws the tuning curves, `make line-compare`
draws them for the extracted line against its bare schematic, `make layout` draws
the line in Magic, `make flow` runs the logic through the stock OpenROAD flow, `make signoff`
the whole sign-off, `make long-rows` the jitter, comparison and whole-loop mismatch benches, which are
not in CI's configuration yet (`sweeps/rows.toml`), `make crossings` every
block's shortest bench, the line bench and loop400 at the four crossings
(`sweeps/crossings.toml`), `make pending` prints the open items. `.ci/run` is what CI runs: it installs what it uses, builds the logic
and the line's layout from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Layout of the repository

`spice/` blocks · `rtl/` logic · `tb/` logic benches · `benches/` decks, command benches,
measurement code and the behavioural loop reference (`benches/behav/`) · `model/` the
phase-domain model · `layout/` the line's Magic script · `flow/` the logic's OpenROAD flow · `signoff/` configuration and pending list · `sweeps/` runs outside CI · `tests/` pytest and its cases · `doc/` datasheet, review
table (`doc/design_review.rst`), design-failure notes (`doc/notes/`), block pages (`doc/blocks/`),
plots.
