# Logic: a clock too fast for the window locked instead of failing

**Seen.** Logic bench, ss-like model (td_c 520 ps, W = 1.35 td = 702 ps at the span centre),
`ext_clk` at 1 GHz (T/2 = 500 ps < W), nine starting path delays. With section 4's rule
alone ((1,1) after a tap step → FAIL (too fast)), six of the nine starts ended locked, with
no failure flagged: 18 failed checks, `fast_clock_flagged = 0`.

**Cause.** With W ≥ T/2 the (early, late) regions along the edge time run (1,1), (1,0), (0,0),
(0,1) instead of (1,0), (1,1), (0,1), (0,0). A tap step that crosses T lands in (1,1) only if
it falls within W − T/2 of the edge; otherwise it lands on (1,0), which SEARCH takes as
"inside the window", and FINE then pulls the edge in and locks. The (1,1) rule catches only
the first kind of landing (R8 assumed every crossing lands on (1,1)).

**Fix.** At a true lock the edge lies within δ of `ext_clk`'s, where `late` = 1 only if
W > T/2 − δ. The window's budget (W ≤ 0.8 ns, δ = 140 ps) keeps `late` = 0 at lock up to
500 MHz, so FINE now requires `late` = 0 at its 32nd clean cycle and ends in FAIL (too fast)
otherwise (`rtl/dll_seq.sv`). After the fix all nine starts end in FAIL (too fast); the bench
passes 214 checks, 0 failed, `fast_clock_flagged = 1`.

Between about 700 and 900 MHz at ss, W ≥ T/2 holds at the span centre only; W follows the
control, and the loop may lock where W < T/2. The bench accepts either a flagged failure or
a true lock there (the edge within δ over 64 cycles), never a false lock.
