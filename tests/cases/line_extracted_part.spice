* A part of a flat, extracted dll_line in the form Magic writes it (written for the tests from
* the layout's extraction at tt, devices renumbered by hand): cell 3 whole, cell 8's two tails
* with one drawn source-first, a replica device, a dummy device and wiring capacitors.
.subckt dll_line in_p in_n t2_p t2_n t3_p t3_n t8_p t8_n vctrl vctrlb ib vdd vss
X0 vbp xrep_om vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 t3_n t2_p xc3_s2 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 xc3_s2 t2_n t3_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 xc3_s2 vctrl vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 t3_p t3_n xc3_s1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X5 xc3_s1 t3_p t3_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X6 vss vctrlb xc3_s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 t3_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X8 vdd t3_p t3_p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X9 t3_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X10 t3_n t3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X11 vss vctrlb xc8_s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X12 xc8_s2 vctrl vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X13 xdum_s2 t8_p xdum_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X14 xrep_rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
+ m=1
Cw1 t3_n xc3_s1 1.2e-17
Cw2 t3_p vss 9.6e-16
.ends
