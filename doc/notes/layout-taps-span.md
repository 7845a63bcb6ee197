# layout: the first taps bench read a span that no buffer gives

**Seen in.** `signoff sim signoff/line.toml taps --corner tt --schematic` (branch layout4,
2026-12-21): with I1 and I2 from ideal currents and the span's long end at I1 = 0.54 Ibias, the
schematic line swung 0.319 V at tt, -40 C, where the line bench on the whole core reads 0.391 V.

**Cause.** The swing falls steeply near the long end (0.396 V at 0.486 Ibias, 0.319 V at 0.54),
so the end's place decides the row. The span ends where I1's slope against vd has fallen to
10 % of its largest value, a little short of the clamp's asymptote, and that point moves with
corner and temperature. The bench also added the core's 10 fF tap estimate on top of the
extracted wiring that it stands for.

**Fix.** The bench drives the line from the control buffer itself, the pump's outputs held at
0.8 V +- vd/2, measures the span's ends on a slow vd ramp as the line bench does
(`benches/span.py`), and reads the taps at eleven points between them. Each tap carries the
mux's first-level input only. On the schematic with the 10 fF estimate the bench then reads
0.341 V at tt, -40 C (the least of both sides; 0.392 V on t16_p alone, as the line bench reads).
