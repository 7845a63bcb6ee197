# Warm start: the trim read cycles in which the detector had not armed

**Seen in.** The first warm-start spe run with the trim at tt (`signoff sim` of a copy of
sweeps/rows.toml holding only the spe bench, `spe --corner tt --samples 0`, branch inlock4,
2026-12-21, schematic). Over the eight closed cycles of the trim the edge error fell from +9.3
to +0.3 ps, but the vd steps of the first two were 0.007 and 0.003 mV where the others were
1.1 to 1.5 mV. The fitted pump slope then fell outside its bounds, the nominal slope was used
with those two cycles in the mean, and the trim put the loop's zero at -18.9 ps. The loop
settled at -14.65 ps, 111 cycles after it closed for good.

**Cause.** The detector holds its flops in reset until it sees both inputs low after pd_en
rises, and its outputs follow one cycle later, so it pumps from the third ext_clk edge after
pd_en rises. It also pumps one or two edges after pd_en falls.

**Fix.** `inlock.loop_zero` leaves out the first `ARMING_CYCLES` (2) edges after pd_en rises,
the trim closes the loop for 10 cycles so that 8 are read, and the vd pulses wait three cycles
after pd_en falls. A test builds a loop that does not pump on its first two edges and fails
without the skip. Read again with the skip, the same waveform gives a pump slope of 1.48 times
the nominal and the zero at -17.5 ps, still 2.9 ps from where the loop settled: in its first
closed cycles the pump's common mode falls 0.7 mV a cycle and the dummy followers' offsets
move by 5 mV, so the zero itself moves while the trim reads it.
