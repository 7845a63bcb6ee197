# path_char bench: two taps' falling delays read 470 ps too long

**Failure.** In the first runs of benches/path_char.sp, sel 8 and sel 13 at 400 MHz (sel 13
at 500 MHz) showed a falling-edge mux delay of 584 ps against 115 ps on every other path,
and the output buffer on the mux a duty up to 68.8 %.

**Cause.** The bench, not the mux: the read window started 1.6 (first 2.6) periods into a
sel interval and took the next tap crossing, up to one period later; the falling edge half a
period after that fell into the next sel value, so the output followed the next tap
(3/16 of a period later: 469 ps at 400 MHz, 375 ps at 500 MHz).

**Fix.** The window starts 1.2 periods into the interval, so the rising and falling edges
read both lie inside the third period of the three that each sel value holds.

**Run.** /work/runs/path, pc_tt.log and dbg_ (output and tap waveforms).
