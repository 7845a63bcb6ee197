# Behavioural blocks: XSPICE `delay` gave wrong, wandering delays

**Seen.** First cut of the behavioural receiver and line (`benches/behav/`) used XSPICE's
analog `delay` code model (fixed delay in the receiver, controlled delay in each line cell).
Open loop at 400 MHz, tt, vd = 0, `.tran 1p 200n 0 5p`: the receiver, set to 100 ps, gave
70 to 215 ps from edge to edge, and the 4-tap path's edge moved by ±300 ps from cycle to
cycle (int_clk periods of 1.93 to 2.66 ns with a steady 2.5 ns ext_clk). A bench with a 1 ps
maximum step had looked right (delay 174 ps as set).

**Cause.** The model writes one input sample into its buffer per call whenever the time has
passed the next multiple of the `.tran` TSTEP, and reads back a fixed number of buffer slots:
the delay is counted in calls, not in time. It is right only when every accepted step equals
TSTEP (the ngspice source of the `delay` code model).

**Fix.** Every behavioural delay is now a ramp integrator (B-source current into 1 pF): the
input, shaped by tanh, drives the ramp at 1/td, with end stops at ±1; the output crosses zero
td after the input. Open loop, the same run: receiver 100 ps, line cell 300.0 ps at vd = 0,
0.00 ps peak-to-peak over 65 cycles.
