# Line: the delay rises again at the span's fast end at ff

**Seen.** The model bench's taps deck at ff (`signoff sim signoff/impasta.toml model --corner
ff`, branch model, 2026-12-21, schematic) reads every tap's delay falling with vd up to
+0.3 V and then rising again towards the span's end at +0.45 V: D_16 is 2,123 ps at +0.3 V and
2,145 ps at +0.45 V, 1.3 ps a cell. Runs with 12 and 20 ns of settling before each reading
gave the same.

**Cause.** The control buffer had not settled, and the cells are not at fault. The taps deck
steps vd from 0 to +0.45 V, then to +0.30 V. Past the span's short end (+0.374 V at ff, -40 C)
the I1 mirror is off and I1 runs below 1 uA, where the mirror's gate node and the vctrlb diode
take tens of ns to move. A hand transient of the whole core with the same steps (ff, -40 C,
500 MHz, tap 16 read at every edge, schematic, design folder) shows it:

| time after the step | vd (V) | I1 (uA) | delay to tap 16 (ps) |
|---|---:|---:|---:|
| 20 ns | +0.45 | 0.98 | 1887 |
| 40 ns | +0.45 | 0.40 | 1871 |
| 13 ns | +0.30 | 0.40 | 1866 |
| 39 ns | +0.30 | 5.39 | 1966 |
| 60 to 100 ns | +0.30 | 5.42 | 1966-1969 |

After leaving +0.45 V, I1 keeps falling for 10 ns before the mirror turns on again, and it takes
about 35 ns to reach its value at +0.30 V. The deck therefore reads +0.45 V about 57 ps long and
+0.30 V about 100 ps short, which looks like a 20 ps reversal. Operating points at each vd,
read on the fourth edge at 500 MHz, give a delay to tap 16 of 1956, 1831, 1830 and 1830 ps at
+0.30, +0.374, +0.45 and +0.55 V (ff, -40 C). It stops falling at
the span's end and stays flat beyond it. Hand operating points at ff, 125 C (2348, 2189, 2108,
2093 and 2093 ps from +0.30 to +0.70 V) and tt, 125 C (2303, 2188 and 2174 ps at +0.40, +0.513
and +0.60 V) show the same on the buffer with the linear steering resistor.

**Fix.** The span already ends where the delay stops falling, so the buffer's clamp stays as it
is. Beyond the short end the loop's gain is zero, never reversed. A bench that reads the delay
near or past the short end must wait about 60 ns after a step there, or read inside the
measured span (`benches/span.py`). The model bench's fixed points at +-0.45 V lie outside the
span at ff.
