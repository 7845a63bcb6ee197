* dll_rx: ext_clk receiver, CMOS to CML with selectable inversion
.subckt dll_rx clk inv ib out_p out_n vdd vss
* bias reference: the conventions' diode, 20 uA
XREF ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vref = 0.66 vdd: xhigh-poly resistors in the ratio 12:23 (about 200 kohm, 9 uA). Above the
* middle, so that the pair's common source stays clear of the tail's saturation with clk low
* and slews less on a falling clk; rising and falling delays then agree within 4 ps.
XRV1 vdd vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=12
XRV2 vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=23
* decoupling: keeps the kick of the pair's common source off vref (about 200 fF)
XCV vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1. clk against vref; lvt pair for headroom over the tail; 140 uA (7 x reference) into
*    2.85 kohm, about 0.4 V inside the receiver
XR1P vdd s1_p vss sky130_fd_pr__res_high_po w=1 l=7.6
XR1N vdd s1_n vss sky130_fd_pr__res_high_po w=1 l=7.6
XA1 s1_n clk c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 s1_p vref c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1 c1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
* 2. polarity mux: pair S straight, pair X crossed; 200 uA (10 x reference) into 2.0 kohm:
*    0.40-0.41 V (tt, ss, ff, nominal poly; 0.47 V res high, 0.34 V res low)
XR2P vdd out_p vss sky130_fd_pr__res_high_po w=1 l=5
XR2N vdd out_n vss sky130_fd_pr__res_high_po w=1 l=5
XS1 out_n s1_p cs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS2 out_p s1_n cs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XX1 out_p s1_p cx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XX2 out_n s1_n cx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* select switches at the rails (triode); invb = not inv
XSS cs invb t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSX cx inv t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
* static inverter for invb
XIP invb inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN invb inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dll_rx
