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
 BIAS ──► every analog block (constant-gm reference with start-up)
```

Sign chain: `int_clk` late ⇒ UP ⇒ `vcp_p - vcp_n` rises ⇒ more current in the cells' input
pairs ⇒ shorter delay. Blocks, ports and budgets: `doc/conventions.md` and
`doc/blocks/`; the plan it follows is the project's architecture.

## Results

All figures below are **schematic** (transistor schematics with estimated wire capacitors)
from `.ci/run` on a clean clone of commit e278a33 (2026-12-20, "CI run e278a33"), read from its
`signoff run signoff/impasta.toml`; the full table with every block is `doc/datasheet.md`.

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| lock at 400 MHz from centred Vctrl, start above π (locked = 1) | locked, 740 cycles | locked, 772 cycles | locked, 676 cycles | met |
| start phase error (> 180°) | 344° | 180.5° | 335° | met |
| edge error over the last 64 cycles at lock | -21.9 ps mean, 9.1 ps pk-pk | -24.8 ps mean, 11.2 ps pk-pk | -17.0 ps mean, 10.9 ps pk-pk | within ±80 ps: part of the lock test |
| wide range (250-500 MHz with Vctrl in 20-80 %) | 150-798 MHz | 150-798 MHz | 150-798 MHz | met |
| locked Vctrl over 250-500 MHz (20-80 %) | 33.8-50.4 % | 32.6-50.0 % | 33.5-50.2 % | met |
| tap-count overlap (≥ 0) | 467 ps | 316 ps | 510 ps | met |
| fallback at 250 MHz (inside the span) | 41 % | 44 % | 35 % | met |
| sign chain (sign_ok, project row) | 1 | 1 | 1 | met |
| window W / td_c (1.25-1.5, project row) | 1.36 | 1.47 | 1.32 | met |
| lag / lead thresholds (120-160 ps, project rows) | 133 / 143 ps | 128 / 133 ps | 128 / 143 ps | met |
| logic bench failures (0), too-fast clock flagged (1), unknown outputs after reset (0) | 0, 1, 0 | | | met (runs once) |
| static phase error, jitter, supply jitter, power, lock time and bandwidth (model), flow | | | | not built: `signoff/pending` |

The lock transient at tt (`doc/plots/lock_tt.png`, drawn by `benches/plot_lock.py` from CI run
e278a33's waveform; `make loop` draws it anew): the start inversion, the tap search from 4 to
9 taps, then the fine loop.

![lock at tt](doc/plots/lock_tt.png)

Every figure names the run that made it. "schematic" means transistor schematics with
estimated wire capacitors; nothing is drawn or extracted yet, and no model row is built.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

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

    python3 -m pip install pytest numpy matplotlib
    make loop     # the 400 MHz lock at tt: transistors + logic; prints the lock figures and
                  # writes doc/plots/lock_tt.png (about 45 CPU minutes, one thread)
    make test     # measurement-code tests, the logic's self-checking bench and reset test

`make line` runs the delay-line bench at tt, `make signoff` the whole sign-off, `make pending`
prints the open items. `.ci/run` is what CI runs: it installs what it uses, builds the logic
from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Layout of the repository

`spice/` blocks · `rtl/` logic · `tb/` logic benches · `benches/` decks, command benches,
measurement code and the behavioural loop reference (`benches/behav/`) · `signoff/`
configuration and pending list · `tests/` pytest and its cases · `doc/` datasheet, review
table (`doc/design_review.rst`), design-failure notes (`doc/notes/`), block pages (`doc/blocks/`),
plots.
