# Line bench: a sampler read across two sweeps switched twice

**Seen.** `signoff sim signoff/impasta.toml line --corner ff --at temp=-40` on branch seq,
2026-12-21 (the line extracted, every other block schematic), the first run with a third
sampler sweep around lag's threshold: the bench stopped with "sampler reads 1 at 126.5 ps and
0 at 132.8 ps: it does not switch once", so no line row had a value at ff, -40 C.

**Cause.** The sampler run sweeps `int_clk`'s edge across early's zero, then lag's threshold,
then W, and each sampler's switching point was read over every edge of the run. At ff, -40 C
the zero sweep ends 40 ps past its target, at 125 ps, where lag read 1; the lag sweep then read
0 at 131 ps. The same sampler decides a few ps differently depending on the edges that came
before it, so readings taken in different sweeps disagree near the threshold. The same run
read late 1 at 240.7 ps in the lag sweep and 0 at 240.9 ps in the window sweep. Read again
each on its own sweep, W at ff, 125 C moves from 264.7 to 252.5 ps.

**Fix.** Each sampler is read on its own sweep only (`benches/line.py`, `read_samplers`):
early on the zero sweep, lag on the lag sweep, late on the window sweep. The same waveforms
then give z 5.6 ps, lag 140.8 ps and W 249.5 ps at ff, -40 C.
