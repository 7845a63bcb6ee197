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

All figures below are **schematic** (transistor schematics with junction areas and estimated
wire capacitors) or **model** (the phase-domain model fitted at that corner), from `.ci/run` on
a clean clone of commit 2a9a1a9 (2026-12-21, "CI run 2a9a1a9"), read from its
`signoff run signoff/impasta.toml`, unless the row names another run. The full table is
`doc/datasheet.md`; what is open is in `signoff/pending`. The line rows are read at -40 and
125 °C at each corner; the table gives the worst of the two.

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| lock at 400 MHz from reset, whole transistor loop with its logic (locked = 1) | locked, 500 cycles, start 185.6°, taps 5, inv 1, -13.2 ps | whole loop in `make lock-corners`: locked, 344°, 740 cycles (1) | whole loop run alone from `sweeps/lock.toml`: locked, 200.5°, 492 cycles (1) | tt met; ss, ff: the two-run form is in `make long-rows`, pending (2) |
| fallback pull-in at 250 MHz, transistors (locked = 1) | locked, 111 cycles, -13.5 ps | locked, 111 cycles, -9.0 ps | locked, 111 cycles, -16.4 ps | met |
| wide range, lowest / highest frequency (≤ 250 / ≥ 500 MHz) | 145.6 / 1878 MHz | 145.6 / 1586 MHz | 145.6 / 1787 MHz | met |
| locked Vctrl over 250-500 MHz (20-80 %) | 41.0-61.1 % | 42.1-60.1 % | 41.9-60.2 % | met |
| tap-count overlap (≥ 0) | 433 ps | 405 ps | 456 ps | met |
| fallback lock point inside the span at 250 MHz (≥ 0 %) | 28.7 % | 30.7 % | 30.0 % | met |
| lock time from reset, worst of 16 phases, 250 / 500 MHz (≤ 1,500 cycles), model | 664 / 664 | 608 / 608 | 720 / 720 | met |
| largest loop bandwidth / f_ref (≤ 0.1), model | 0.050 | 0.029 | 0.084 | met |
| power at 500 MHz at lock (≤ 20 mW) | 11.7 mW | | | met |
| supply-induced jitter at 400 MHz (≤ 25 ps) | 10.1 ps (0.73 ps without ripple, -0.25 ps/mV) | | | met |
| deterministic jitter at 400 MHz (≤ 12 ps) | 0.30 ps (4) | 0.07 ps (4) | 0.10 ps (4) | `make long-rows`, pending (2) |
| static phase error, 8 mismatch samples (±80 ps, mean ± 3σ) | -49.0 ps at -3σ (3) | -12.8 ps, 2 samples (3) | not run | `make long-rows`, pending (2) |
| model against transistors, 100 ps step on the PD's ref (≤ 20 %) | 11.5 % (4) | 15.8 % (3) | over 30 CPU minutes, unfinished (4) | `make long-rows`, pending (2) |
| window W / td_c (1.25-1.5, project row) | 1.437 | 1.424 | 1.411 | met |
| early's zero against the PD's (±20 ps), lag / lead thresholds (120-160 ps) | 16.7 ps, 133 / 157 ps | 11.2 ps, 138 / 152 ps | 9.9 ps, 124 / 140 ps | met |
| control buffer: common-mode over vd response (≤ 0.1, project row) | 0.039 | 0.054 | 0.038 | met |
| sign chain (sign_ok, project row) | 1 | 1 | 1 | met |
| bias start-up on 1 µs and 100 µs ramps, -40 / 27 / 125 °C, 1.71 / 1.89 V (≥ 0.9) | 1.00 | 1.00 | 1.00 | met |
| bias output current over temperature and supply (17-23 µA) | 19.7-21.9 µA over all corners | | | met |
| logic bench failures (0), too-fast clock flagged (1), unknown outputs with reset asserted (0) | 0, 1, 0 | | | met (runs once) |
| the logic's stock OpenROAD flow | | | | not built: pending |

(1) Recorded in `doc/notes/sim-budget.md`. (2) These benches do not fit CI's 360 CPU minutes
a landing beside the rest; they run in `make long-rows` (`sweeps/rows.toml`), and their rows
stay in `signoff/pending`. (3) `signoff sim` runs of 2026-12-21 on the helpers' branches,
before the window's converter buffers were merged, named in `signoff/pending` and
`doc/blocks/lock.md`; spe at tt counts 8 samples of which 3 had not settled. (4) A part run of
`make long-rows` on commit 8bb45a7 after CI run 2a9a1a9 (`doc/notes/sim-budget.md`).

The lock transient at tt (`doc/plots/lock_tt.png`, drawn by `benches/plot_lock.py` from the
waveform of CI run 628669c's loop400; `make loop` draws it anew) shows the start inversion at
cycle 120, the tap search from 4 to 5 taps and the fine loop, which settles by cycle 300; the
logic raises `locked` at cycle 512. The tuning curves at tt, 125 °C
(`doc/plots/tuning_tt.png`, drawn by `benches/plot_tuning.py` from the line bench's table of a
`signoff sim signoff/impasta.toml line --corner tt --at temp=125` run on the merged circuits)
show the delay from `ext_clk` to `int_clk` for 4 to 16 taps over the control span.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt, 125 C](doc/plots/tuning_tt.png)

CI run 2a9a1a9 took about 3,380 s (56 minutes) of wall time on 8 cores with nothing else
running; its benches and faults used about 310 CPU minutes (`doc/notes/sim-budget.md` lists
each bench), under the 360 a landing may take and above the 240 it aims at.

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

`make line` runs the delay-line bench at tt and draws the tuning curves, `make signoff` the whole
sign-off, `make lock-corners` the whole transistor lock at every corner (`sweeps/lock.toml`,
outside CI), `make long-rows` the rows that CI cannot hold (`sweeps/rows.toml`), `make pending` prints the open items. `.ci/run` is what CI runs: it installs what it uses, builds the logic
from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Layout of the repository

`spice/` blocks · `rtl/` logic · `tb/` logic benches · `benches/` decks, command benches,
measurement code and the behavioural loop reference (`benches/behav/`) · `model/` the
phase-domain model · `signoff/` configuration and pending list · `sweeps/` runs outside CI · `tests/` pytest and its cases · `doc/` datasheet, review
table (`doc/design_review.rst`), design-failure notes (`doc/notes/`), block pages (`doc/blocks/`),
plots.
