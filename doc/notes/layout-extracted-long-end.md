# layout: the extracted line stops switching at the long end of the span

**Seen in.** `signoff run signoff/line.toml -j 2` (branch layout4, 2026-12-21, extracted, C
only), bench `taps`: tap 16 swings under 0.36 V over the last 10-20 % of the span at ss, -40 C
(0.299 V), ss, 125 C (0.343 V), tt, -40 C and ff, -40 C, and at the last two the read edge is
lost on the way at the long end itself (I1 = 0.53 Ibias). The row line_swing (0.36 V) is met at
tt, 125 C (0.362 V) and ff, 125 C (0.374 V) only. The short end and the centre are fine
(0.39-0.46 V).

**Cause.** The drawn wiring. Each tap carries about 13 fF of extracted wire capacitance (metal 2
and 3 over substrate and well, and coupling to s1, s2 and the control lines), each cell's s1
and s2 another 5-7 fF. The cell delay at vd = 0 (td_c) matches the schematic with the old
10 fF estimate on each tap within 1 % (198.0 against 198.4 ps at tt, -40 C, on the taps bench,
which then added the 10 fF to the schematic's taps), so the estimate was right for the delay. The long end is where the cross-coupled pair
carries most of Ibias and the cell settles slowest: there the added capacitance on s1 and s2
and the coupling cost the swing. The bare schematic (no wire at all) keeps a least swing of 0.41-0.46 V
over the span at the six pairs and runs 26 % faster (td_c 147.6 ps at tt, -40 C; the extracted line 198.0 ps).

**Attempts** (each `signoff extract signoff/line.toml dll_line`, then the taps bench or the
whole configuration, branch layout4, 2026-12-21):

1. Rows facing apart, every drain out to its own channel, outputs at the cell's right edge:
   15.9 fF on each tap, 4.6 fF of it between t_p and t_n (their tracks ran side by side in three
   channels and two columns). The line lost its pulse from I1 = 0.43 Ibias at tt, -40 C
   (with 10 fF more on each tap in the bench, since dropped).
2. Rows facing each other, so that the drains meet between them; out_p's loads on the left half
   of the pmos row and out_n's on the right; output tracks split by s1, s2 and the control
   lines: 13.0 fF on each tap, 0.63 fF between t_p and t_n, td_c 198.9 ps at tt, -40 C. Least
   swing 0.353 V (tt, 125 C),
   0.332 V (ss, 125 C), 0.279 V (ss, -40 C), 0.369 V (ff, 125 C); pulse lost at the long end at
   tt, -40 C and ff, -40 C.
3. Attempt 2 with wider gaps around the output tracks and the output columns midway between
   the tails' and the pairs' drains: 12.7 fF on each tap, s1 6.7 fF, s2 4.5 fF. Least swing
   0.362 V (tt, 125 C), 0.343 V (ss, 125 C), 0.299 V (ss, -40 C), 0.374 V (ff, 125 C); pulse lost
   at the long end at tt, -40 C and ff, -40 C (0.295 and 0.319 V at 90 % of the span). This is
   the layout signed off; its figures are in the block page.
4. The pairs' gates taken up into channel B beside their drains, so that no output needs
   channel A or a column through the nmos row: 11.0 fF on t_p and 12.9 fF on t_n, because
   the input gates' drops now ran beside the output columns (1.7 fF from t7_n to t8_p), and a
   well notch at the replica failed DRC. Not kept.

A hand run of the taps deck on the schematic at ss, -40 C with 13 fF added on each tap alone
read 0.309 V at the long end (the extracted line 0.299 V), and with the extracted s1 and s2
capacitance alone 0.421 V (the bare schematic 0.408 V): the taps' wiring is what costs the
swing, about 7.6 mV for each fF there.

**Fix.** Not found in the layout: what is left is mostly the length of metal that each output
needs to reach both rows, its cross-coupled gate and the next cell, about 30 um. Meeting
0.36 V at ss, -40 C needs about 6 fF on each tap. The long end of the span
needs either less capacitance on the outputs than these four drawings gave, or a lower clamp of
I1 in the control buffer: tap 16 keeps 0.36 V at every pair up to about 0.45 Ibias (0.372 V at
0.434 Ibias, 0.353 V at 0.474 Ibias at ss, -40 C), where the span now ends at 0.51-0.53 Ibias.
