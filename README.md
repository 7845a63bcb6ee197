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

| row (limit) | tt | ss | ff | state |
|---|---|---|---|---|
| lock at 400 MHz from reset, whole transistor loop with its logic (locked = 1) | locked, 500 cycles, start 185.7°, taps 5, inv 1 (1) | two-run form not built; whole loop in `make lock-corners`: locked, 344°, 740 cycles | two-run form not built; `make lock-corners` unfinished | tt met (1); ss, ff pending |
| edge error over the last 64 cycles at lock, tt | -14.7 ps mean, 1.6 ps pk-pk | | | inside ±80 ps: part of the lock test (1) |
| fallback pull-in at 250 MHz, transistors (locked = 1) | locked, 111 cycles, -14.9 ps | locked, 111 cycles, -14.0 ps | locked, 127 cycles, -11.9 ps | met |
| wide range, lowest / highest frequency (≤ 250 / ≥ 500 MHz), -40 and 125 °C | 125 °C: 130-2054 MHz; -40 °C: no figure | -40 °C: 147-1823 MHz; 125 °C: no figure | -40 °C: 146-1954; 125 °C: 136-2159 MHz | pending (two runs gave no figure) |
| locked Vctrl over 250-500 MHz (20-80 %) | 41.6-58.5 % (125 °C) | 40.7-56.2 % (-40 °C) | 44.3-58.8 / 42.2-58.7 % | pending, as above |
| tap-count overlap (≥ 0) | 441 ps (125 °C) | 419 ps (-40 °C) | 495 / 460 ps | pending, as above |
| fallback lock point inside the span at 250 MHz (≥ 0 %) | 38.2 % (125 °C) | 30.5 % (-40 °C) | 30.0 / 35.4 % | pending, as above |
| lock time from reset, worst of 16 phases, 250 / 500 MHz (≤ 1,500 cycles), model | 664 / 664 | 664 / 664 | no figure | pending (ff) |
| largest loop bandwidth / f_ref (≤ 0.1), model | 0.051 | 0.029 | no figure | pending (ff) |
| power at 500 MHz at lock (≤ 20 mW) | 11.4 mW | | | met |
| static phase error, deterministic and supply jitter, model step | | | | benches written, not in CI yet: pending |
| window W / td_c (1.25-1.5, project row) | 1.31 | 1.44 | 1.20 | pending (ff) |
| early's zero against the PD's (±20 ps), lag / lead thresholds (120-160 ps) | 7.4 ps, 146 / 146 ps | 10.3 ps, 137 / 154 ps | -16.4 ps, 121 / 144 ps | met |
| control buffer: common-mode over vd response (≤ 0.1, project row) | 0.039 | 0.054 | 0.038 | met |
| sign chain (sign_ok, project row) | 1 (2) | 1 | 1 | met |
| bias start-up on 1 µs and 100 µs ramps, -40 / 27 / 125 °C, 1.71 / 1.89 V (≥ 0.9) | 1.00 | 1.00 | 1.00 | met |
| bias output current over temperature and supply (17-23 µA) | 19.7-21.9 µA over all corners | | | met |
| logic bench failures (0), too-fast clock flagged (1), unknown outputs with reset asserted (0) | 0, 1, 0 | | | met (runs once) |
| the logic's stock OpenROAD flow | | | | not built: pending |

(1) CI run 628669c's loop400 simulation locked, but its evaluation stopped on a programming
error before it printed its figures; the figures above are that run's waveform read by the
corrected evaluation (commit after 628669c), and `lock_400_tt` counts as missed in CI run
628669c. (2) CI run 628669c lost `sign` at tt to an operating-point error in dynamic gmin
stepping; `signoff sim signoff/impasta.toml sign --corner tt` with true gmin stepping (the
corrected `benches/deck.py`) gives sign_ok = 1, vd +193 mV, path -917 ps.

The lock transient at tt (`doc/plots/lock_tt.png`, drawn by `benches/plot_lock.py` from the
waveform of CI run 628669c's loop400; `make loop` draws it anew) shows the start inversion at
cycle 120, the tap search from 4 to 5 taps and the fine loop, which settles by cycle 300; the
logic raises `locked` at cycle 512. The tuning curves at tt, 125 °C
(`doc/plots/tuning_tt.png`, drawn by `benches/plot_tuning.py` from the line bench's table of a
`signoff sim signoff/impasta.toml line --corner tt --at temp=125` run on the merged circuits)
show the delay from `ext_clk` to `int_clk` for 4 to 16 taps over the control span.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt, 125 C](doc/plots/tuning_tt.png)

CI run 628669c took 3,928 s (65 minutes) of wall time on 8 cores, shared with the `make lock-corners` sweep;
its benches used about 365 CPU minutes (`doc/notes/sim-budget.md` lists each bench), over the
360-minute budget.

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
