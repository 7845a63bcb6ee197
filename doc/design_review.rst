Impasta design review
=====================

The plan was reviewed before any circuit existed (findings R1-R11), again by a second reader
(cases S1-S3), on the first closed loop (L1-L17), and on the plan as revised after that loop
(P1-P4); the extracted loop (V1-V15) and the plan revised after it (P5-P9) follow. Failures that our own runs found on the way, in the layout among them, follow as
D1-D18. Each finding is a case worked through the plan or the circuits, with the run or
planted slip that showed it. Severity: **high** stops a binding row or the lock, **medium**
costs margin on a row or hides a fault from a test, **low** is a record or cost matter. The
last column names the test or run that covers the finding now, and its state. "CI run e278a33"
is ``.ci/run`` on a clean clone of commit e278a33; later runs are named where they appear (CI run c3f50d6 is the latest).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, state
   * - R1
     - ss, 500 MHz, td_c 520 ps: extClkD through CMOS-CML-CMOS conversion gives W of about 1.0 ns, so ``late`` = 1 at lock and FINE ends in FAIL (lock)
     - high
     - ext, extClkD and the sampler clock each pass one identical converter pair; W = 1.25-1.5 td_c and at most 0.8 ns; ``early``'s zero within ±20 ps of the PD's
     - ``window`` bench, rows ``window_width``, ``window_max``, ``early_zero`` at tt, ss, ff. W / td_c was 1.20 at ff in CI run 628669c: the CML-to-CMOS converters' delay followed their inputs' slope. Two CML buffers ahead of each converter: 1.437 / 1.424 / 1.411 at tt / ss / ff (``signoff sim window``, branch window, 2026-12-21)
   * - R2
     - 400 MHz, 100 ps step, m = 1 (tt) or 2 (ss): a model without latency decays at once and differs from the transistors by about 100 %
     - high
     - the model carries m = ceil(D/T); ``compare`` prints m and a frequency step
     - ``compare`` bench, row ``model_step``, the transistor loop settled by inlock's test before the step: 8.86 / 19.86 / 11.05 % at tt / ss / ff, m = 1 at each (``signoff sim sweeps/rows.toml compare``, branch compare4, 2026-12-21). In ``make long-rows``, not CI: 20.1 / 17.1 / 43.9 CPU minutes, ff over the 30 a run may take (pending)
   * - R3
     - jitter bench at ss with pd_en high from t = 0 and an empty line: UP held about 5 ns, up to 1.5 ns of delay kick; the walk to the loop's own offset fills the window
     - high
     - pd_en low for m + 2 cycles; run until two successive 32-cycle means agree within 1 ps; print ``settle_ps``
     - ``benches/inlock.py``: settling needs three agreeing 32-cycle windows, since two agreed across an overshoot once; every started-in-lock bench prints ``settle_ps`` (jitter 135 / 119 / 111 cycles, supply 143). spe's warm start runs the main run on in the pre-run's process and trims vd to the loop's own zero: its 24 samples settled at 96-144 cycles (branch inlock4, 2026-12-21)
   * - R4
     - pump current 0: the lag stays up to td_c while ``late`` = 0, so a window-wide timer locks at six times the static limit
     - high
     - narrow ``lag`` and ``lead`` samplers at ±δ; lock after 32 clean cycles, loss after 4; writes restart
     - logic bench dead-pump case (FAIL lock), row ``logic_bench``; thresholds in the ``window`` bench (lag 133 / 138 / 124 ps, lead 157 / 152 / 140 ps at tt / ss / ff, CI run 2a9a1a9)
   * - R5
     - UP wired to a longer delay (the PLL habit) gives positive feedback: the lag grows to W and FINE fails, while a model fitted with its own sign agrees with itself
     - high
     - the sign chain: int late, UP, vd up, more I2, shorter delay
     - ``sign`` bench, row ``sign_ok``: met at tt, ss and ff in CI run 2a9a1a9; fault ``circuit_sign`` (the buffer's inputs swapped) caught there
   * - R6
     - ss, 800 MHz: the line stops passing the clock and frozen samplers keep (1,0), so the sequencer locks with no output clock; likewise a bias that never starts
     - high
     - an ``alive`` flop set by int and cleared by ``clr`` before each decision; FAIL (no int_clk) without it
     - logic bench int_clk-stopped case; ``window`` bench ``alive_ok``; ``bias`` bench ramps
   * - R7
     - span as the buffer's 5-95 % of Ibias: past I1 of about 0.58 Ibias at 1.71 V the input pair cannot overpower the latch, and the line stops switching
     - high
     - the buffer steers a clamped share (about 0 to 0.5 Ibias) into I1; every cell must switch at full swing over that span
     - ``line`` bench prints tap 16's least swing and the span ends; row ``line_swing`` with the drawn line. On the drawn line (``signoff/line.toml``, bench ``taps``, extracted) the long end lost its swing until the buffer's clamp came down to about 0.45 Ibias (D2): least 0.368 V at ss, -40 °C (branch clamp4, 2026-12-21). The largest swing on the schematic, 0.486 V at ff, -40 °C, is still 22 % over 0.4 V (pending ``line_swing_r7``)
   * - R8
     - ss, 625-754 MHz with W at least T/2: SEARCH reads (1,1) as "add a tap" and FAIL (lock) comes much later with the wrong code
     - medium
     - (1,1) after a tap step is FAIL (too fast); divider to 1 GHz; logic closed at 8 ns
     - logic bench too-fast case, row ``logic_fast_clock``; flow rows
   * - R9
     - tt: 0.5 ps/mV times 36 mV plus 12 ps deterministic is 30 ps against 25
     - high
     - delay path at most 0.3 ps/mV: tails of 1 µm or longer, or cascoded
     - ``supply`` bench, row ``sij_400``: 10.4 ps, no-ripple 0.51 ps, static -0.243 ps/mV at tt (``signoff sim supply --corner tt``, branch jitter, 2026-12-21)
   * - R10
     - about 250 points a cycle and 880 cycles: the lock run is 25-37 minutes a corner
     - medium
     - one transient per (inv, control point); benches print their CPU minutes; the two-run form where a corner exceeds 30 minutes
     - ``doc/notes/sim-budget.md``: CI run 2a9a1a9 took about 310 CPU minutes and 56 minutes of wall time, with jitter, compare, tworun400 and spe in ``make long-rows``
   * - R11
     - the search evaluates 13 tap counts and FINE adds two synchroniser cycles: 1,096 reference cycles, not 1,024
     - low
     - arithmetic corrected in the plan
     - ``model`` bench, rows ``lock_time_250``, ``lock_time_500``: 664 cycles at tt and ss (CI run 628669c), 720 at ff (``signoff sim model --corner ff``, branch model, 2026-12-21)
   * - S1
     - a phase step applied at the receiver's input moves both PD inputs, so the model step row barely exercises the loop
     - medium
     - delay only the PD's ``ref`` by 100 ps, in the model and the transistors
     - ``compare`` bench delays only the PD's ref (a copy of dll_core with the PD's ref on a port of its own): met at tt, ss and ff (R2); in ``make long-rows`` (pending)
   * - S2
     - fallback, 250 MHz: a PD that pairs the wrong edges at start drives away from the only lock point
     - high
     - the PD arms only at the start of an interval where ref and fb are both low
     - ``benches/pd_char.sp`` (0 wrong-sign starts of 20 at tt, ss, ff); ``pullin250fb`` bench, row ``fallback_lock``: locked at tt, ss and ff in CI run 2a9a1a9
   * - S3
     - δ = 100 ± 20 ps reaches 80 ps, inside the static-error limit plus jitter, so a good lock can be lost
     - medium
     - δ = 140 ± 20 ps
     - ``window`` bench, rows ``lag_threshold``, ``lead_threshold``
   * - L1
     - the kit's wrappers default ad, as, pd, ps to 0: with 0.29 W areas the cell delay rises 6.5-9.8 % and tap 16's swing at ss falls to 0.345 V
     - high
     - areas and perimeters on every device, then retune
     - every device in ``spice/`` has ad, as, pd, ps; the line retuned (cross-coupled pair 8 to 6 µm, new swing reference); the ``line`` bench's figures after the change
   * - L2
     - -40 °C on a 1 µs or 100 µs ramp to 1.71 V: the bias sticks at 0.4-0.9 µA instead of 20 µA
     - high
     - a start-up that injects into one node with a stronger start device
     - ``bias`` bench (rows ``bias_start_1us``, ``bias_start_100us``) at -40, 27, 125 °C and 1.71, 1.89 V at every corner: ratio 1.000 everywhere
   * - L3
     - tt, nominal resistors: 14.7 / 20.0 / 30.6 µA at -40 / 27 / 125 °C; 11.7 µA at ss, res high, -40 °C
     - medium
     - a resistorless reference (near-weak-inversion pair over a triode nfet, cascoded) replaces the constant-gm core: 19.7-21.9 µA over process, resistor corner, temperature and supply
     - ``bias`` bench row ``bias_current`` (17-23 µA) at every temperature and supply; crossings sweep
   * - L4
     - tt: I1 moves +71 µA/V with the pump's common mode and -43 µA/V with vd; at lock vd drifts 60 to 0 mV over 250 cycles
     - high
     - tails in saturation or a pair whose common-mode response cancels; common-mode gain at most a tenth of the vd gain
     - level-shift followers and cascoded tails: ``vbuf`` bench, row ``vbuf_cm``, 0.039 / 0.054 / 0.038 at tt / ss / ff (CI run 2a9a1a9); ``settle_ps`` in the started-in-lock benches
   * - L5
     - the replica runs on ``ib_line`` while the cells' Ibias comes from ``ib_buf``: 2-7 % apart within one mismatch sample
     - medium
     - the replica fed from the control buffer's Ibias mirror
     - the buffer's ``ib_rep`` port feeds the replica (``spice/dll_core.spice``); ``duty`` bench samples (not built)
   * - L6
     - loop400 took 44.9 / 40.9 / 75.4 CPU minutes at tt / ss / ff
     - medium
     - loop400 in CI at tt; the two-run form at ss and ff; a transistor pull-in for fallback; loop400 at every corner as a recorded sweep
     - row ``lock_400_tt`` (loop400 at tt: locked, 500 cycles, 38.8 CPU minutes in CI run 2a9a1a9); ``pullin250fb`` locked at tt, ss, ff; ``make lock-corners``: tt and ss locked in the sweep, ff locked when run again alone (200.5°, 492 cycles, 88.9 CPU minutes; ``doc/notes/sim-budget.md``); ``tworun400`` meets its four rows at ss and ff (``signoff sim sweeps/rows.toml tworun400``, branch tworun4, 2026-12-21) but costs 36.0 / 62.5 CPU minutes there, so it runs in ``make long-rows`` (pending)
   * - L7
     - ss starts 180.5° from lock against 180°; 19 of 400 logic-bench starts within ±2 ps of T/2 ended in FAIL (lock)
     - high
     - INVERT decides by majority when its samples run out; the two-run bench prints its inversion
     - logic bench: 400 starts at π, 14 decided by majority, none failed
   * - L8
     - synthetic runs with one int_clk pulse missing or an extra pulse each cycle gave locked = 1
     - medium
     - exactly one int_clk rising edge per ext_clk cycle over the hold window, final vd inside the span
     - ``tests/test_loop400.py``: missing pulse, extra pulse, vd outside the span
   * - L9
     - the loose charge tolerance was compared only while the loop was open
     - low
     - compare over locked cycles, or keep the default tolerance
     - ``benches/tolerance.py``: over 200 locked cycles single edges differ by up to 12.9 ps and the mean by 1.5 ps, inside ±80 ps, so loop400 keeps the loose tolerance for its lock verdict only (``doc/notes/sim-budget.md``)
   * - L10
     - 150-798 MHz at every corner is the frequency grid, not a limit
     - medium
     - widen the grid until both ends fail; a figure on the grid's end is an error
     - ``tests/test_coarse.py``: a table that locks everywhere raises an error; grid 50 MHz-5 GHz since the 18 µA clamp (D2) shortened td_c and the range's top came within two steps of 2.5 GHz
   * - L11
     - ext_clk from a zero-impedance source; the sampler sweep's int_clk ideal; the line bench leaves out dll_core's wire loads
     - medium
     - ext_clk through a real driver, int_clk from the output buffer, dll_core in every deck with more than one block
     - ``deck.DRIVER`` in every deck; int_clk from the output buffer; ``tests/test_line.py`` checks the decks
   * - L12
     - ±0.45 V is printed as the span at every corner although it moves with corner and common mode
     - medium
     - the span's ends measured where I1 meets its clamp limits, at each corner
     - ``benches/span.py`` (a ramp up and back at the pump's common mode); ``vbuf`` and ``line`` benches print the span ends. The model bench's reversal at ff's fast end is its taps deck reading the buffer 12-20 ns after a step that needs 35-60 ns past the short end; settled, the delay is flat there (hand runs, branch vbuf4; pending ``span_fast_end_ff``)
   * - L13
     - planted slips that passed all 214 checks: lock ignoring lead, clean cycles not in a row, loss counter not cleared, fewer search samples, no settle time, (1,1) after a step ignored
     - high
     - directed cases, loop-model latency m, decision lengths checked
     - each slip a ``[[fault]]`` on row ``logic_bench`` (5-50 failures each, patch applied to a copy)
   * - L14
     - a reset with its asynchronous assertion removed, or a state left out of reset, reported 0 unknown outputs
     - medium
     - assert reset with no clock; every output known and at its reset value
     - both slips as ``[[fault]]`` entries on row ``logic_reset_x`` (35 and 3 unknown outputs)
   * - L15
     - with auto-relock any 4-cycle excursion recentres Vctrl and searches again: a phase jump on a DRAM clock
     - high
     - LOCKED returns to FINE with taps, inversion and Vctrl kept; recalibrate only when FINE times out
     - logic bench excursion and relock cases
   * - L16
     - a write in the first two cycles after reset is lost; a long strobe writes twice
     - medium
     - the write strobe synchronised into ``clk_div`` and acknowledged
     - logic bench: 24 writes at random phases and widths, writes 0-2 cycles after reset; STATUS[7:6] counts writes
   * - L17
     - four planted slips passed the 100 measurement tests; the line bench's readers had none
     - medium
     - unequal tables for the two inversions; synthetic waveforms for each reader
     - ``tests/test_line.py``, ``tests/test_coarse.py``: each planted slip fails a test
   * - P1
     - the two-run form's transistor run with pd_en high from t = 0: UP held at least 2.5 ns moves the edge 75 ps, so a -40 ps start reads ``lead`` on a good loop
     - high
     - pd_en low for m + 2 cycles; starts at the settled vd ± the vd worth 40 ps; the sign is right when each start moves toward the settled edge by more than three times the solver's error
     - ``tworun400`` rows ``lock_400_count``, ``lock_400_sign``: the starts are now aimed at the transistor loop's own lock point from the tuning table (the hybrid's vd aimed them 27 ps off). Count 1 and sign 1 at ss and ff: moves +27.6 / -12.1 ps at ss and +23.3 / -23.6 ps at ff against three solver errors of 11.0 and 15.9 ps (branch tworun4, 2026-12-21); in ``make long-rows`` (pending)
   * - P2
     - ff at 125 °C with 1.35 times CI's ff current gives td_c 141 ps, and 11 × 141 ps < 2.0 ns: wide mode fails near 250 MHz, a corner CI never ran
     - high
     - the line rows are read at -40 and 125 °C at every corner
     - ``line`` bench at six temperature-corner pairs; the resistorless bias no longer rises with temperature
   * - P3
     - each two-run corner repeating the line bench and a settle from reset: CI at 60-110 minutes
     - medium
     - the settling run fits from a few transients of its own; two-run at ss and ff only; 360 CPU minutes a landing
     - ``doc/notes/sim-budget.md``; tworun400's settling run takes 26.3 / 40.3 CPU minutes at ss / ff, so it, compare, jitter and spe run in ``make long-rows`` and CI holds the rest under 360 CPU minutes (pending)
   * - P4
     - the plan still said δ = 100 ± 20 ps
     - low
     - δ = 140 ± 20 ps in the plan, as built
     - logic-bench case with an 80 ps offset and 12 ps of periodic jitter that holds lock
   * - D1
     - tt, 125 °C: the core's DC solution held the control buffer dead (vctrl 1.09 V at every vd), with the steering resistor's node at 37.5 V; later the bias's vcm divider at 2.59 V
     - medium
     - the kit's xhigh_po body model turns negative past about 16 V across it, so gmin stepping can find such states; the buffer's steering resistor and the vcm divider moved to high_po, whose model is linear. The line's replica still has two xhigh_po resistors
     - ``vbuf`` bench starts the core in the old dead state: row ``vbuf_dead_exit`` met at tt, ss, ff (branch vbuf4, 2026-12-21); ``doc/notes/vbuf-dead-state.md``
   * - D2
     - the drawn line, extracted, at the span's long end (I1 0.53 Ibias): tap 16 swings 0.30 V at ss, -40 °C, and the pulse is lost at tt and ff, -40 °C
     - high
     - 12.7 fF of wiring on each tap after four floorplans; the buffer's Ioff from 10 to 18 µA clamps I1 at about 0.45 Ibias (20 µA lost fallback at ss, -40 °C)
     - ``signoff/line.toml``, row ``line_swing``: least 0.368 V at ss, -40 °C, every pair met; the loop's line rows met at the six pairs (branch clamp4, 2026-12-21; ``doc/notes/layout-extracted-long-end.md``, ``doc/notes/clamp-long-end.md``)
   * - D3
     - tworun400's transistor starts aimed from the hybrid's settled vd began 14 ps early instead of 40, so the sign judgement read 0 on a good loop
     - high
     - aim at the transistor loop's own lock point: the tuning table's path shifted through one short transistor reading at the settled vd and common mode, and the two detectors' skews
     - ``tworun400`` at ss and ff (P1); ``doc/notes/tworun-start-aim.md``
   * - D4
     - the started-in-lock settling check saw only 95 edges at its first check, so no run could settle before 111 cycles
     - low
     - fixed for the warm start (spe); the cold-start benches keep the old check until they are run again
     - ``tests/test_inlock.py``; ``doc/notes/inlock-first-check.md``
   * - D5
     - the line's random jitter estimate (ISF from charge kicks, ``.noise`` at the cycle's bias points): 4.0 / 8.7 / 4.8 ps rms at tt / ss / ff against the stretch row's 3 ps
     - medium
     - the bias and control noise common to every cell adds coherently, about 64 % of it from the replica's vbp at tt; a capacitor on vbp and on the buffer's outputs is the next step
     - ``model`` bench, row ``rj_line`` (stretch; branch rj4, 2026-12-21, ff read from a run that stopped after its noise part); ``doc/notes/rj-line-over-budget.md``
   * - D6
     - after the long-end clamp (D2) shortened td_c by 12-14 %, CI run a31f1d7 read early's zero 21.8 ps after the PD's at ff (±20 ps) and lead's threshold 160.3 ps at ss (≤ 160 ps)
     - medium
     - e0's dummy gates 5.1 / 9.1 µm and lead's delta element at 2.8 µm; the bench reads early's band at 5 ps a cycle, since at 10 ps its midpoint reading hid moves under 10 ps (at ff early's reading stayed at +5.8 ps through two circuit changes)
     - ``window`` bench at tt, ss, ff (branch win7, 2026-12-21): early's zero 11.2 / 7.6 / 15.0 ps, lag 133 / 133 / 131 ps, lead 141 / 149 / 135 ps, all met; no CI run yet (``doc/notes/window-after-clamp.md``)
   * - D7
     - the loop was designed on the schematic line with estimated wiring (10 fF a tap, 40 fF on each control line); the extracted line could have moved the gain, the search and the window by the 0.45-0.8 speed ratio a bare schematic gives
     - high
     - ``dll_line`` gets its layout key in every configuration and the estimates leave the core; the extracted line is 1.31-1.35 times slower than its bare schematic but within 1.1 % of the estimate at tt, so Icp, the loop capacitors, W, delta and the search stay; benches find the line's tail devices and noise groups by their nets in the flat extraction
     - taps bench with and without ``--schematic`` at every corner and both temperature ends, line bench at tt (branch ext5, 2026-12-21); CI run 884a2bf on the extracted line: every CI row met except ``sij_400`` (D9); the long rows in ``make long-rows`` (D9) (``doc/blocks/line.md``, "The extracted line in the loop")
   * - D8
     - CI on commit 9562f83: ``pullin250fb`` at ff did not finish in its 40 minutes, so ``fallback_lock`` had no value; at reltol = 2e-3 the edge error scattered by 7.8 ps a cycle and took kicks of up to +702 ps, and the 1 ps settling test of 32-cycle means could pass only by chance
     - high
     - the bench runs at the default tolerances with KLU: 2.7 ps of scatter, no kick, settled at 111 cycles in 17.3 CPU minutes at ff; the detector alone, replayed with the run's own inputs over the first kick, gave ordinary pulses
     - ``pullin250fb`` at tt, ss, ff (branch ext5, 2026-12-21) and in CI run 884a2bf: locked at all three, 8.1 / 7.4 / 17.1 CPU minutes; ``doc/notes/pullin-ff-solver-noise.md``
   * - D9
     - the long rows on the extracted line (branch rows5): at ss the 400 MHz loop now locks at 5 taps inverted at vd +210 to +350 mV, where the path moves 0.65-0.86 ps/mV and beta is 0.024-0.034, so tworun400's sign check moves the edges by +4.6 / -1.3 ps against 10.2 ps, and jitter and compare do not settle to 1 ps within their cycle limits; at ff the sign check misses by 0.3 ps (6 taps, 1.39 ps/mV); in CI run 884a2bf the supply bench at tt (5 taps inverted, 1.06 ps/mV, beta 0.043) did not settle to 1 ps in 160 cycles (1.38 ps), so ``sij_400`` had no value
     - high
     - none yet: the line is 11-15 % faster at vd = 0 than when these rows were met, through the control buffer's clamp (D2) and the blocks merged with it, not through the extraction (hand runs on the schematic line with the old estimates read within 1.5 %); the search could prefer the lock point nearest the span's centre (10 taps without inversion near vd = -25 mV at ss), or the line's ss delay could come back near 225 ps
     - ``make long-rows`` parts (branch rows5, 2026-12-21): ``lock_400_sign`` missed at ss and ff, ``dj_400`` and ``model_step`` without a value at ss; CI run 884a2bf, ``sij_400`` without a value at tt; all in ``signoff/pending``; ``doc/notes/ss-400-fast-end.md``, ``doc/notes/supply-tt-settle.md``, ``doc/notes/tworun-sign-ff-extracted.md``
   * - D10
     - the crossings (ss_cold, ff_hot, ss_rc_low, ff_rc_high): the pump's mismatch over 2 % near the span's ends at three of them, the divider dividing by 4 at 100 MHz at ff_hot, the window's W / td_c, lag and early's zero outside their budgets at three, the control buffer's common-mode ratio at 1.081 at ss_cold and 0.136 at ff_hot, and the line bench stopping on its own 1 mV check at ff_hot and ss_rc_low
     - medium
     - none yet, each listed in ``signoff/pending`` with its figure; the two-run lock, the bias, the pump's current and the PD meet every row at all four, and the line rows are met at ss_cold and ff_rc_high
     - ``make crossings`` parts, bench by bench (branch cross5, 2026-12-21); ``doc/notes/crossings.md``
   * - V3
     - ss, 1.71 V, -40 °C: the lvt followers lifted vcp by 0.73 V, XP1 sat in triode for vd ≤ -0.1 V and the follower source left saturation above +0.2 V, so the buffer's common-mode response read 0.56 of its vd response at -0.2 V and 1.08 at -0.33 V (1.081 at the crossing ss_cold, 0.136 at ff_hot, 0.107 at ff, 125 °C)
     - high
     - the followers are gone: a native 3.3 V nmos pair takes vcp_p and vcp_n directly, its tails cascoded and joined by a resistor, and the I1 side is folded through a pmos cascode, with both clamps set by ratios of the reference so the common mode cannot move them; the fold's source is mirrored from nb, since from pb the fallback margin at ff, -40 °C fell to 6.1 % (``doc/notes/vbuf-cold-low-supply.md``, ``vbuf-fold-short-end-hot.md``, ``vbuf-clamp-supply.md``)
     - ``vbuf`` rows now read at both temperature ends of every corner in CI; ``signoff sim vbuf`` at the six pairs (branch vbuf, 2026-12-21): worst 0.030, ``vbuf_dead_exit`` 1 at all six; crossings ss_cold / ff_hot / ss_rc_low / ff_rc_high 0.013 / 0.029 / 0.017 / 0.016; line rows met at all six pairs on the same branch
   * - V4
     - ss, -40 °C, 10 fF added to each tap for the route to the mux: td_c +23 %, tap 16's least swing 0.274 V against 0.36 V
     - high
     - the taps leave the line's bottom edge, where the mux's first level of 2:1 cells sits in a row; the core carries 0.5 fF on each of the 32 tap nets (5.5 µm of metal 2 at 0.079 fF/µm from a Magic extraction of a test wire) and the mux its level-to-level routes; the taps bench loads every tap the same way and fails where a tap has none; the cross-coupled pair went from W = 6 to 5 to bring td_c back within 1 % (``doc/notes/layout-tap-route.md``)
     - ``signoff run signoff/line.toml -j 2`` (branch line, 2026-12-21): SIGNOFF PASS, ``line_swing`` least 0.380 V at ss, -40 °C; line bench in the core met every row at tt, ss and ff, -40 °C (ff, 125 °C: see D12)
   * - V5
     - the line's 1.8 mA on 0.6 µm of metal 1 fed from one end, about 37 Ω: the far cells 40 mV short of the supply, tap 16's swing 0.274 V on an RC extraction at ss, -40 °C
     - high
     - metal 4 straps 3 µm wide on both rails from end to end, via stacks in every cell and every 5 µm of the replica, the replica fed from the same straps (``doc/notes/layout-rails-rc.md``)
     - once, a scratch configuration with RC extraction, taps bench at ss, -40 °C (branch line, 2026-12-21, 14.0 CPU minutes): rails drop 2.1 mV (vdd) and 2.0 mV (vss) from cell 1 to cell 16 fed from one end, swing flat at 0.365-0.367 V from tap 3 to 16, td_c 177.6 ps against 166.6 ps capacitance only; CI stays capacitance-only
   * - V7
     - the started-in-lock preset fitted the lock through vd = 0 and +0.1 V and took beta from the pre-run's slope: supply at tt guessed +29.1 mV at 1.06 ps/mV where the lock lies at +46.2 mV at 1.19 ps/mV; jitter at ss guessed +228 mV where it lies at +289.6 mV with half the slope
     - medium
     - the pre-run sets the chosen codes and moves vd by charge pulses until two readings bracket the lock and a third lies beside them; the lock is the root of the quadratic through them, never extrapolated, and beta its slope there; windows of 5/(3 beta) cycles, longer where the solver scatters the edges, and the pump's common mode settled to under 2 mV of travel (``doc/notes/inlock-preset-extrapolated.md``, ``inlock-short-windows-cm.md``); the presets take the search's step back
     - ``benches/inlock.py`` tests; supply, pullin250fb, power, jitter, spe and compare at tt (branch inlock, 2026-12-21): every bench prints ``settle_cycles``; none settles within 60 cycles yet (144-188 at tt), which needs the loop gain of V1 and the pump's continuous common-mode feedback (V2)
   * - V13
     - the drawn line had no guard ring and no end dummies, and t_p carried 12.72 fF on every tap against 11.50 fF on t_n
     - medium
     - a p+ substrate ring round the block, a dummy cell tied off before cell 1 (the dummy load after tap 16 was there already), t_n's route folded once under the vss strap: 13.40 / 13.27 fF; the schematic carries the dummy, so LVS matches
     - ``signoff run signoff/line.toml -j 2`` (branch line, 2026-12-21): DRC clean, LVS match, the layout fault caught; CI runs it
   * - P5
     - ss, 400 MHz: the search stopped at the first (1,0) at 5 taps inverted and left the fine loop at 72 % of the span, where beta is 0.024-0.034; moving the window's samplers to centre it would break lag, lead and early's zero
     - high
     - every sampler stays on int_clk's rising edge; at the first (1,0) with lag = 1 the search steps back one tap (never below 4) and enters FINE on the same edge, in the RTL, the logic bench's loop model, the model's sequence, the line bench's coarse lock and the started-in-lock presets alike
     - logic bench directed cases (steps back with lag = 1, not with lag = 0, not below 4 taps) and fault ``logic_step_back`` (43 failures); line bench at the six pairs (branch seq, 2026-12-21): lock points 36.8-62.7 % of the span hot, against 27.9-55.2 % without the step back
   * - D11
     - with the taps' route in, t16_n swung 0.360 V and t16_p 0.393 V at ss, -40 °C: the two outputs coupled unequally to the tail nodes
     - medium
     - both tails turned to the vss side, the tail tracks across the whole cell, one shared track channel for out_p and out_n (``doc/notes/layout-tap-balance.md``)
     - taps bench at the six pairs (branch line, 2026-12-21)
   * - D12
     - the line bench at ff, 125 °C on branch line (follower buffer): the deck's starting point had the pump driving about 129 µA against the bench's held control sources, vcm at 891 mV instead of 840 mV, and the stairs check stopped the run
     - medium
     - none needed on the merged design: with the folded buffer the same point starts at vcm 0.840 V and meets every line row (``doc/notes/line-bench-ff-hot-pump-state.md``)
     - ``signoff sim signoff/impasta.toml line --corner ff --at temp=125`` on main after merging the line, buffer and started-in-lock branches (2026-12-21): every row met, 4.6 CPU minutes
   * - D13
     - after the step back the logic bench's dead-pump case (tt, 400 MHz) started FINE 100 ps early, inside delta, so a dead pump read as a true lock
     - medium
     - the case aims at an ss path whose FINE starts 310 ps early, where a dead pump must end in FAIL (lock); the lock flag still never rises with the edge outside ±delta (``doc/notes/logic-step-back-dead-pump.md``)
     - logic bench (branch seq, 2026-12-21): 358 checks passed, 0 failed
   * - D14
     - the line bench at ff, -40 °C stopped on "sampler does not switch once": readings of different samplers across one sweep disagreed by a few ps
     - low
     - each sampler is read on its own sweep (``doc/notes/line-bench-sampler-sweeps-apart.md``)
     - line bench at the six pairs (branch seq, 2026-12-21)
   * - V1
     - beta = 2 Icp K_k / C ran 0.006-0.55 over tap counts and span positions with one fixed Icp; at ss, 400 MHz the loop locked at 5 taps inverted near the span's fast end with beta 0.024-0.034, so the started-in-lock benches did not settle in 152-160 cycles
     - high
     - the pump decodes ``sel[3:0]`` itself, Icp = 720 µA / k (180 µA at 4 taps, 40 µA at 16), so every bench that holds the codes gets the right current; the search steps back one tap (P5), leaving the lock near the span's centre; the model fits Icp per code from a codes deck and prints ``beta_min`` and ``beta_max`` over every lock point the sequence reaches, with project rows at 0.08 and 0.3
     - pump bench row ``pump_icp_code`` at tt, ss, ff, both temperature ends (branch pump, 2026-12-21: every code within -7.5 to +11.9 % of its design value); from the line's own taps bench gain, beta 0.083-0.291 within half a cell of the centre and 0.101-0.294 in fallback; model rows ``beta_min`` / ``beta_max`` in CI (see the datasheet for the run)
   * - V2
     - tt, reset pulses of 220 ps overlapping: the pump's common mode was corrected only during pulses, a time constant of 54 reference cycles, and sat 20-40 mV low at lock at every corner
     - high
     - small cascoded sources and sinks on each output correct the common mode continuously, a slow trim of the P sources takes up the rest, the masters are cascoded and decoupled (``doc/notes/cp-cmfb-ringing.md``, ``cp-cm-pulse-imbalance.md``, ``cp-master-settling.md``)
     - pump bench rows ``pump_cm_offset`` (±20 mV) and ``pump_cm_settle`` (20 cycles after a ±100 mV kick) at both temperature ends of every corner in CI; branch pump, 2026-12-21: -10.9 to +12.4 mV, 9-14 cycles
   * - V6
     - tworun400's count check aimed its transistor starts at a lock point it computed on transistors, so a loop with its sign reversed read count 1 at beta ≤ 0.056
     - high
     - the two-run form is dropped: it cost about as much as the whole loop it stood for, and the locked limits now hold ``lock_400`` and ``lock_400_start`` on loop400 at every corner in CI
     - loop400 at tt, ss, ff in CI; the whole loop locked at ff (548 cycles, 33.2 CPU minutes) and ss (836 cycles, 23.6 CPU minutes) on commit 75f6a7e (``doc/notes/loop400-ff-cost.md``)
   * - V12
     - the dummy-node followers' tails equalled Icp, so a one-sided train took all of it and the dummy node drifted 50-90 mV: 2.7-3.8 % of mismatch near the span's ends at three crossings
     - medium
     - follower tails of about 2.4 Icp, the steering switches moved under the cascodes (on the outputs they gave 7 % at vd = 0.4 V at 180 µA, ``doc/notes/cp-switch-charge.md``), the P cascode's bias following the code (2.94 % at ff_hot, 16 taps before, ``doc/notes/cp-cascode-bias-ff-hot.md``)
     - pump bench row ``pump_mismatch`` at both temperature ends of every corner in CI (branch pump, 2026-12-21: 0.63-1.77 %); crossings ss_cold / ff_hot / ss_rc_low / ff_rc_high 1.11 / 1.41 / 1.02 / 1.37 %; alternating pulses at 4 taps past ±0.46 V still read 3.0-3.9 % at ff_hot and ss_rc_low (listed in ``signoff/pending``)
   * - P6
     - a continuous common-mode correction can leak differential charge, an offset (ΔI + g vd) T / Icp(k): ff, 250 MHz, 9 taps, vd 0.15 V, 1 µS a side gives 27 ps
     - medium
     - the correction acts on the common mode alone through cascoded sources, about 35 nA of differential current at vd = 0.4 V (DC); the fallback pull-in prints its settled offset
     - ``pullin250fb`` at tt on the new pump (branch pump, 2026-12-21): locked, -17.1 ps; the offset bench at the corner's largest T/Icp (``spe_mismatch``) is not built yet
   * - P7
     - the two-run sign check as written depended on the behavioural fit: at ss, beta 0.08, a sound loop's near start moved 10.6 ps, under three solver errors
     - medium
     - resolved with V6: the two-run form is dropped
     - loop400 at every corner in CI
   * - P8
     - the pump-current code had no wire: benches that hold the logic's outputs would run the pump at one code
     - high
     - ``dll_cp`` takes ``sel0``-``sel3`` from the core and decodes them; ``dll_core`` wires them; the model fits Icp per code
     - pump bench ``pump_icp_code`` reads every code; model bench ``icp_k4_ua``, ``icp_k8_ua``, ``icp_k16_ua`` (branch pump, tt: 161.9 / 82.7 / 39.4 µA)
   * - D15
     - the model bench at tt on main after the pump's merge stopped at the taps deck's first transient point: with centre = 1 the pump tied vcp_p and vcp_n to vcm, its continuous common-mode loop then sensed its own reference, and its left-over current pulled the bias's vcm from 0.80 to 1.02 V; the deck's held sources did the same
     - high
     - centring shorts vcp_p to vcp_n only and the common-mode loop sets their level; held decks hold vcp about a buffered copy of vcm (``doc/notes/cp-centre-vcm.md``)
     - ``signoff sim signoff/impasta.toml model --corner tt`` after the fix (2026-12-21): every model row met, ``beta_min`` 0.115, ``beta_max`` 0.174; the window and the fallback pull-in at tt met (pull-in settled at 90 cycles)
   * - D16
     - the line bench at ff, 125 °C after the pump's merge stopped in its stairs run: the inversion flip moved the pump's open steering nodes (n1o, n2o) by over 1 mV
     - low
     - those four nodes float between an open switch and a cascode that passes nothing, so the flip check passes them and still holds every other node of the line, buffer and pump to 1 mV (``doc/notes/line-bench-pump-steering-nodes.md``)
     - ``tests/test_line.py``; ``signoff sim signoff/impasta.toml line --corner ff --at temp=125`` after the fix (2026-12-21): every line row met
   * - D17
     - CI run c3f50d6: the line bench at ss, 125 °C stopped on its flip check and the vbuf bench read a common-mode ratio of 3.93 there; the held decks' copy of vcm returned the held outputs' current into the bias's vcm, which the pump's continuous common-mode correction now fills (vcm read 0.50-0.78 V)
     - high
     - the copy of vcm stands on the offset's ideal source (``doc/notes/span-hold-vcm-loading.md``)
     - ``tests/test_span.py``; ``signoff sim`` vbuf at tt, ss, ff (both temperature ends) and line at ss, 125 °C on the final benches (2026-12-21): every row met; CI after this session
   * - D18
     - CI run c3f50d6: the supply bench at tt stopped at its main run's first transient point; dynamic gmin stepping had left the pump's sense node at -9.7e14 V
     - high
     - such a run is repeated once with true gmin stepping, as an overflow already was (``doc/notes/cp-false-operating-point.md``)
     - ``tests/test_deck.py``, ``tests/test_inlock.py``; ``signoff sim signoff/impasta.toml supply --corner tt`` on the final benches (2026-12-21): settled at 133 cycles, ``sij_400`` 6.30 ps
