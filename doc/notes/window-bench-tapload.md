# Window bench: the tap load's drains floated, so td_c read 12 ps high

**Block:** `dll_window`, bench benches/window_char.sp (its td_c chain). **Seen:** tt, 27 C,
1.80 V, centre of the span, a td_c check deck in the designer's run folder (window2) with two
line-like chains of the line's `dll_delay_cell` side by side, one with each version of the tap
load.

**Symptom.** td_c = 169.3 ps with the bench's tap load as first written, 156.9 ps with the same
load's drains on the supply. The first cut's W / td_c (1.37 at tt) was read against the high
figure; against 156.9 ps its W of 233 ps was 1.49, at the edge of the 1.25..1.5 band.

**Cause.** The tap load (one unselected mux input pair, subcircuit `wc_tapload`) named its
drains `vdd` without having `vdd` as a port. Inside a subcircuit ngspice keeps such a node
local, so the pair's drains floated instead of sitting on the supply, and the load each tap saw
was not the mux's.

**Fix.** `wc_tapload` takes `vdd` as a port and every instance passes it. The bench's td_c is
now measured on the line's own cell under the line's own replica bias (spice/dll_line.spice),
and the window was sized against that figure: W / td_c 1.34..1.42 over tt, ss, ff at 400 and
500 MHz (doc/blocks/window.md).
