# layout: the line on an RC extraction, once

The sign-off extracts capacitance only, which hides the rails' drop (design review V5: on the
first drawing 37.6 mV on vdd and 42.5 mV on vss under the far cells). The drawing with metal 4
straps was run once on a resistive extraction: a scratch copy of `signoff/line.toml` with
`parasitics = "rc"` (not committed), `signoff extract` on it, then its taps bench at ss, -40 C
(`signoff sim <scratch>/line_rc.toml taps --corner ss --at temp=-40`, branch line, 2026-12-21,
commit f9f296c's layout, 14.0 CPU minutes; 9,849 resistors in the netlist). A copy of the
bench's deck, rerun by hand at the span's two ends, saved the vdd and vss nodes at a load's
source and at the I2 tail's source in cells 1, 4, 8, 12 and 16 and in the replica. The extracted
netlist has one node for each port, at its label on the left end of each strap, so the block is
fed from one end here; in the core it is fed from both.

| figure | C only | RC |
|---|---:|---:|
| td_c (ps) | 166.6 | 177.6 |
| tap 16's least swing over the span (V) | 0.380 | 0.367 |
| cell delay, short / long end (ps) | 120.1 / 235.4 | 128.2 / 249.4 |

At the long end (I1 0.444 Ibias) the taps swing, from tap 1 to tap 16:
0.402, 0.377, 0.367, 0.366, 0.367, 0.367, 0.366, 0.365, 0.367, 0.366, 0.367, 0.366, 0.367, 0.367,
0.366 and 0.367 V. The swing no longer falls along the line; the first drawing's RC run fell to
0.274 V at tap 16.

Mean drop from the supply over the last two periods, in mV:

| point | cell 1, vdd / vss | cell 8 | cell 16 | replica |
|---|---:|---:|---:|---:|
| short end (I2 = Ibias) | 6.09 / 4.18 | 7.49 / 5.39 | 8.19 / 6.03 | 13.11 / 7.32 |
| long end (I1 0.444 Ibias) | 6.14 / 2.72 | 7.54 / 4.00 | 8.27 / 4.69 | 13.13 / 7.41 |

From cell 1 to cell 16 the rails drop 2.1 mV on vdd and 1.9-2.0 mV on vss, fed from one end;
that is the straps' share. The rest is each device's own contacts: a DC solve of the vdd net's
resistors alone gives 218 ohm from the port to a load's source terminal at cell 1 and 220 ohm at
cell 16, and 36.7 and 38.5 ohm to an I2 tail's source. The replica's load conducts all the time
and a cell's load half of it, so the replica's source reads about twice a cell's mean drop; at
the low level, which sets the swing, the two see the same.

The wire resistance costs 6.6 % of td_c and 13 mV of the least swing at this pair. CI stays
capacitance-only, so its line_swing (0.380 V here) reads high by about that much; the margin to
0.36 V on the RC extraction is 7 mV.
