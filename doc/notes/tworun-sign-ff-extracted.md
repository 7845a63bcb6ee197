# tworun400 at ff: the sign check missed by 0.3 ps on the extracted line

**Seen.** `signoff sim sweeps/rows.toml tworun400 --corner ff --out build/rows/tworun400_ff`
(commit b871a6a, branch rows5, 2026-12-21, extracted line) locked in the settling run and held
the count on transistors, but read `transistor_sign_ok` = 0. The early start moved from -59.7 to
-42.8 ps (+16.9 ps) and the late start from +23.4 to +7.6 ps (-15.9 ps) in ten cycles, against
three solver errors of 16.2 ps (5.39 ps each). On the schematic (branch tworun4, commit
230a11a) the moves were +23.3 and -23.6 ps against 15.9 ps.

**Cause.** The line at ff, -40 °C is faster at vd = 0 than in the schematic run: 169.4 ps a cell
against 199.7 ps. The extraction adds only 1.4 ps of it. The same tuning deck run by hand with
the schematic line and the core's old wire estimates on today's other blocks reads 168.0 ps
(`build/hand/ff_line`, branch rows5, 2026-12-21), so the change came with the blocks merged
since (among them the control buffer's clamp and the bias's divider), as at ss
(doc/notes/ss-400-fast-end.md). The loop now locks at 6 taps, inv 1, vd +59 mV, where the path
moves 1.39 ps/mV, against 5 taps at +43.5 mV and 1.97 ps/mV before, so the loop corrects about
30 % less a cycle. The late start also drifts 2.4 ps later over its first three cycles
before it turns. With a solver error of 5.4 ps the check's margin was thin before, and now it
is gone.

**Fix.** Not made: these runs change neither the design nor the bench. The margin would come
back with more loop gain at 400 MHz (a lock point at a higher tap count, or more pump current),
or with a smaller solver error in the bench's reference run.
