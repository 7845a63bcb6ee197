* dll_div8: divide-by-8 of ext_clk for the logic

.subckt dll_div8_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dll_div8_inv

* TSPC divide-by-2: qb toggles on every rising edge of ck; q = NOT qb, buffered, clocks the
* next stage (which then toggles on the falling edge of qb) and keeps the load off qb.
.subckt dll_div8_tspc2 ck q vdd vss
* stage 1 (n1 = NOT qb while ck = 0): two stacked 1 um PMOS so n1 rises within the short low
* phase of 1 GHz at ss; 0.42 um NMOS pulls n1 low
XM1 a qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 n1 ck a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 n1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2 (n2 precharged while ck = 0, pulled low on ck rising when n1 = 1): 0.84 um stack
XM4 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 3 (qb = NOT n2 while ck = 1, held while ck = 0): drives stage 1 and the buffer
XM7 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 c n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output buffer: small, so that qb's load stays low
Xq qb q vdd vss dll_div8_inv wn=0.42 wp=0.84
.ends dll_div8_tspc2

.subckt dll_div8 clk clk_div vdd vss
* input: one small inverter on ext_clk (about 2 fF, the same whatever the divider's state,
* so it adds no state-dependent load to the PD's ref), a second to square the edges
Xi1 clk ck1b vdd vss dll_div8_inv wn=0.42 wp=0.84
Xi2 ck1b ck1 vdd vss dll_div8_inv wn=0.84 wp=1.68
* three toggle stages, no reset: a toggle stage has no wrong state and settles into the toggle
* from any start, so only clk_div's phase is unknown, and the logic needs none. Dynamic nodes
* hold at most 20 ns (last stage at 100 MHz), far under the leakage time at 125 C.
Xs1 ck1 q1 vdd vss dll_div8_tspc2
Xs2 q1 q2 vdd vss dll_div8_tspc2
Xs3 q2 q3 vdd vss dll_div8_tspc2
* output: two inverters, the last sized for the logic's bridge (about 10 fF) plus wiring
Xo1 q3 o1 vdd vss dll_div8_inv wn=0.42 wp=0.84
Xo2 o1 clk_div vdd vss dll_div8_inv wn=0.84 wp=1.68
.ends dll_div8
