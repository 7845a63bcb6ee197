# Behavioural loop: edge times snapped to the 5 ps time step

**Seen.** Behavioural loop at 400 MHz, tt, 5 ps maximum step: in FINE the edge error fell in
jumps of about 5 ps (54, 45, 40, 39, 30, 30, 20, 15, 15, 10, then 0.5 ps held for good), and
an open-loop run with vd ramping slowly (path delay falling 1.6 ps a cycle on average) showed
per-cycle changes of 0, -2.2, -2.8, -0.1, -4.4 ... ps: a staircase with ±2.5 ps steps. The loop
sat in a dead band of about ±2.5 ps, so the reference could not show a small error or drift.

**Cause.** The first integrator cells switched their ramp current within one step (input
shaped by tanh(v/20 mV), a few ps wide); trapezoidal integration then places the switch at
mid-step whatever the true crossing, and the charge error (about 8 fC) stays below the
truncation-error tolerance, so the step was never cut.

**Fix.** Input shaped over several steps (tanh(v/0.15 V) on a CML pair, tanh(v/0.3 V) on a
CMOS input) and a ramp rate proportional to the shaped input, with end stops that only block
motion beyond ±1; the shaping's fixed share of the delay (about 5 % of td in a line cell) is
taken out of the ramp rate. The same open-loop ramp then deviates 0.24 ps rms (1.3 ps
peak-to-peak) from a smooth fit, and the closed loop decays smoothly (78.6 ps to 9.4 ps in
20 cycles, β ≈ 0.1 at 7 taps). Left: a static error of +1.9 ps, from the PD's adc_bridge
turning each crossing into an event at the next time point (ext_clk's crossings fall on the
time grid, int_clk's anywhere); it scales with the maximum step.
