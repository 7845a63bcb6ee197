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
a clean clone of commit 628669c (2026-12-21, "CI run 628669c"), read from its
`signoff run signoff/impasta.toml`, unless the row names another run. The full table is
`doc/datasheet.md`; what is open is in `signoff/pending`.

RESULTS_TABLE

The lock transient at tt (`doc/plots/lock_tt.png`, drawn by `benches/plot_lock.py` from the
waveform of CI run e278a33, the first loop; `make loop` draws it anew) shows the start
inversion, the tap search and the fine loop. The tuning curves at tt, 125 °C
(`doc/plots/tuning_tt.png`, drawn by `benches/plot_tuning.py` from the line bench's table of a
`signoff sim signoff/impasta.toml line --corner tt --at temp=125` run on the merged circuits)
show the delay from `ext_clk` to `int_clk` for 4 to 16 taps over the control span.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt, 125 C](doc/plots/tuning_tt.png)

CI run 628669c took CI_WALL of wall time and CI_CPU CPU minutes on 8 cores
(`doc/notes/sim-budget.md` lists each bench).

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
                  # writes doc/plots/lock_tt.png (about 46 CPU minutes, one thread)
    make test     # measurement-code tests, the logic's lint, self-checking bench and reset test

`make line` runs the delay-line bench at tt and draws the tuning curves, `make signoff` the whole
sign-off, `make lock-corners` the whole transistor lock at every corner (`sweeps/lock.toml`,
outside CI), `make pending` prints the open items. `.ci/run` is what CI runs: it installs what it uses, builds the logic
from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Layout of the repository

`spice/` blocks · `rtl/` logic · `tb/` logic benches · `benches/` decks, command benches,
measurement code and the behavioural loop reference (`benches/behav/`) · `model/` the
phase-domain model · `signoff/` configuration and pending list · `sweeps/` runs outside CI · `tests/` pytest and its cases · `doc/` datasheet, review
table (`doc/design_review.rst`), design-failure notes (`doc/notes/`), block pages (`doc/blocks/`),
plots.
