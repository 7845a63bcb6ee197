# layout: the taps' route to the mux was left out of the drawn line's load

**Seen in.** Design review V4: with the first drawing the taps ended as pins spread over 156 um
of the line's channel A, and neither the layout nor `dll_core` carried the route from them to
the mux. With the earlier 10 fF a tap put back at ss, -40 C, td_c rose 23 % (205.7 ps) and tap
16's least swing fell to 0.274 V against 0.36 V.

**Cause.** The drawn line dropped the 10 fF estimate because its extraction holds the taps'
wiring inside the block, but the route to one mux at the end of a 156 um row is as long again.

**Fix.** A floorplan that keeps each route short. The mux's first level is a row of 2:1 cells
along the line's bottom edge, one under each pair of line cells, and every tap now leaves the
line at that edge on metal 2 (drawn, so the extraction holds it up to the pin). What is left to
the mux input is about 5.5 um of metal 2, estimated at 0.5 fF in `spice/dll_core.spice` on
every tap, and the taps bench (`benches/taps.py`) reads the same capacitors from the core so
that both carry the same load. The longer routes between the mux's levels stay as wire
estimates inside `dll_mux16`. Taken alone on the first drawing, 1.4 fF a tap cost 3 % of td_c
and 7.7 mV of swing at ss, -40 C (0.3600 V, against 0.3677 V without it; `signoff sim
signoff/line.toml taps --corner ss --at temp=-40`, branch line, 2026-12-21, extracted), which
left no margin; the balance of the taps (doc/notes/layout-tap-balance.md) and the cross-coupled
pair at W = 5 restored it.

**Result.** `signoff run signoff/line.toml -j 2` (branch line, 2026-12-21, extracted, C only)
reads a least swing of 0.380 V at ss, -40 C and 0.389-0.430 V at the other five pairs, with
td_c within 1 % of the first drawing's at every pair.
