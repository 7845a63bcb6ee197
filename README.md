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
that corner. Figures are from `.ci/run` on a clean clone of commit 884a2bf (2026-12-21, "CI run
884a2bf"), read from its `signoff run` of each configuration, unless the row names another run.
The full table is `doc/datasheet.md`; what is open is in `signoff/pending`. The line rows are
read at -40 and 125 °C at each corner; the table gives the worst of the two.

CI run 884a2bf ended **SIGNOFF FAIL** on `signoff/impasta.toml` on one item that was not yet on
the pending list: the supply bench's loop did not settle to 1 ps within its 160 cycles at tt,
so `sij_400` had no value (7.65 ps read unsettled, against 25 ps). On the extracted line the
400 MHz lock point sits at 5 taps inverted, where the loop's gain is low; the same cause keeps
two long rows from settling at ss and the two-run sign check from passing at ss and ff
(`doc/design_review.rst`, D9). The row is now pending with that reason; every other row of the
run was met or was already pending. `signoff/line.toml` ended **SIGNOFF PASS**.

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| lock at 400 MHz from reset, whole transistor loop with its logic (locked = 1) | locked, 492 cycles, start 201.7° | two-run form: locked, 184.0°, flag at 516 cycles; count 1, **sign 0** (2) | two-run form: locked, 216.8°, 548 cycles; count 1, **sign 0** (2) | tt met; ss, ff in `make long-rows`, sign missed, pending (1) |
| fallback pull-in at 250 MHz, transistors (locked = 1) | locked, -17.6 ps | locked, -18.7 ps | locked, -13.8 ps | met |
| wide range, lowest / highest frequency (≤ 250 / ≥ 500 MHz) | 165.7 / 1841 MHz | 164.1 / 1717 MHz | 170.7 / 2224 MHz | met |
| locked Vctrl over 250-500 MHz (20-80 %) | 29.7-55.7 % | 26.0-55.2 % | 29.0-54.5 % | met |
| tap-count overlap (≥ 0) | 224 ps | 199 ps | 257 ps | met |
| fallback lock point inside the span at 250 MHz (≥ 0 %) | 13.2 % | 10.9 % | 14.9 % | met |
| fallback locking range, 16 taps | 232-382 MHz | 242-364 MHz | 230-402 MHz | project figure |
| lock time from reset, worst of 16 phases, 250 / 500 MHz (≤ 1,500 cycles), model | 720 / 720 | 664 / 664 | 832 / 496 | met |
| largest loop bandwidth / f_ref (≤ 0.1), model | 0.036 | 0.024 | 0.042 | met |
| power at 500 MHz at lock (≤ 20 mW) | 11.6 mW | | | met |
| supply-induced jitter at 400 MHz (≤ 25 ps) | **no value**: 7.65 ps read unsettled | | | pending |
| deterministic jitter at 400 MHz (≤ 12 ps) | 0.35 ps (3) | **no value** (3) | 0.21 ps (3) | `make long-rows`, pending (1) |
| static phase error, 8 mismatch samples (±80 ps, mean ± 3σ) | -33.5 ps (3) | -57.6 ps (3) | 2 of 8 samples (3) | `make long-rows`, pending (1) |
| model against transistors, 100 ps step on the PD's ref (≤ 20 %) | 4.9 % (3) | **no value** (3) | 4.4 % (3) | `make long-rows`, pending (1) |
| line's random jitter, 10 kHz-200 MHz at 400 MHz (≤ 3 ps, stretch), model estimate | 3.7 ps | 2.7 ps | 3.5 ps | missed at tt and ff (stretch) |
| drawn line alone, tap 16's least swing at 500 MHz (≥ 0.36 V), extracted, with the taps' route to the mux | 0.402 V | 0.380 V | 0.407 V | met (4) |
| window W / td_c (1.25-1.5, project row) | 1.449 | 1.429 | 1.450 | met |
| early's zero against the PD's (±20 ps), lag / lead thresholds (120-160 ps) | 9.7 ps, 128 / 139 ps | 6.8 ps, 132 / 147 ps | 16.0 ps, 133 / 134 ps | met |
| control buffer: common-mode over vd response (≤ 0.1), leaves its old dead state (1), project rows | 0.040, 1 | 0.061, 1 | 0.039, 1 | met |
| sign chain (sign_ok, project row) | 1 | 1 | 1 | met |
| bias start-up on 1 µs and 100 µs ramps, -40 / 27 / 125 °C, 1.71 / 1.89 V (≥ 0.9) | 1.00 | 1.00 | 1.00 | met |
| bias output current over temperature and supply (17-23 µA) | 19.7-21.9 µA over all corners | | | met |
| logic bench failures (0), too-fast clock flagged (1), unknown outputs with reset asserted (0) | 0, 1, 0 | | | met (runs once) |
| the logic's stock OpenROAD flow at 8 ns: routing violations (0), setup / hold slack with a 5 % derate (≥ 0) | 0; 0.700 / 0.123 ns at the slow / fast corner | | | met |

(1) These benches do not fit CI's 360 CPU minutes a landing beside the rest; they run in
`make long-rows` (`sweeps/rows.toml`), and their rows stay in `signoff/pending`. (2) `signoff sim
sweeps/rows.toml tworun400` on branch rows5 (commit b871a6a, 2026-12-21, extracted line). (3)
`signoff sim sweeps/rows.toml` jitter, spe (`--samples 8`) and compare on branch rows5, the same
commit; at ss jitter and compare did not settle within their cycle limits (D9), and spe at ff
was stopped after two samples (`doc/notes/sim-budget.md`). (4) `signoff run signoff/line.toml
-j 2` (branch line, 2026-12-21), with 0.5 fF on each tap for its route from the line's edge to
the mux (`doc/blocks/line.md`); CI run 884a2bf passed the same row on the first drawing.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and
passives against transistors both ways) were run once with `make crossings`' configuration
(`doc/notes/crossings.md`, branch cross5). The two-run lock, the bias and the PD meet every
row at all four, and so does the pump with Icp set by the tap code (branch pump); the divider
at 100 MHz, the window, the control buffer's common-mode ratio and the line bench miss at some
of them, each listed in `signoff/pending`.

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

CI run 884a2bf took 3,936 s (66 minutes) of wall time on 8 cores with nothing else running;
the whole of `.ci/run` used 358 CPU minutes (user and system time of the run), at the 360 a
landing may take and well above the 240 it aims at (`doc/notes/sim-budget.md` lists each
bench).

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
the whole sign-off, `make lock-corners` the whole transistor lock at every corner (`sweeps/lock.toml`,
outside CI), `make long-rows` the rows that CI cannot hold (`sweeps/rows.toml`), `make crossings` every
block's shortest bench, the line bench and the two-run lock at the four crossings
(`sweeps/crossings.toml`), `make pending` prints the open items. `.ci/run` is what CI runs: it installs what it uses, builds the logic
and the line's layout from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Layout of the repository

`spice/` blocks · `rtl/` logic · `tb/` logic benches · `benches/` decks, command benches,
measurement code and the behavioural loop reference (`benches/behav/`) · `model/` the
phase-domain model · `layout/` the line's Magic script · `flow/` the logic's OpenROAD flow · `signoff/` configuration and pending list · `sweeps/` runs outside CI · `tests/` pytest and its cases · `doc/` datasheet, review
table (`doc/design_review.rst`), design-failure notes (`doc/notes/`), block pages (`doc/blocks/`),
plots.
