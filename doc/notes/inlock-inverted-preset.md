# Started-in-lock preset: the inverted path read from the wrong crossings

**Seen in.** The first mismatch samples of `spe` at tt (`signoff sim signoff/impasta.toml spe
--corner tt -j 2`, branch spe, 2026-12-21, schematic, 8 samples). With the codes the pre-run
chose (inverted, 4 or 5 taps), sample 3 started its main run 109 ps early against its preset,
pulled in slowly to -6.5 ps, and had not met the settling test at its 160-cycle limit (4.5 ps
between windows), so the bench failed. Sample 4 started 52 ps late and needed 128 cycles.
Without mismatch the start was 13 ps late.

**Cause.** The pre-run reads the line with the input not inverted. For the inverted path it
took `ext_clk`'s falling edge through the taps' falling crossings. With the input inverted,
that edge runs through the line as a rising crossing instead. Without mismatch the two agree
within 4 ps at 8 taps. Under mismatch every cell shifts its rising and falling crossings apart,
and at vd = 0 the pre-run read falling minus rising crossings of +118 ps at 4 taps in sample 3
and -60 ps at 5 taps in sample 4. These match the start errors above, less the 9 to 13 ps of
the line's warm-up.

**Fix.** With `inverted` (spe sets it), the pre-run reads the line once more at vd = 0 with the
input inverted, and `inlock.choose` takes the inverted path's delay from that reading, with
the rising path's slope in vd. The pre-run grows from 48.5 to 63.3 ns at 400 MHz. Samples 5 to
8 of the same tt run used it. The benches that do not set `inverted` (power, jitter, supply)
still take the falling crossings. They run without mismatch, where the difference is a few ps.
