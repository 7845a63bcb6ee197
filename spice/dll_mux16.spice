* dll_mux16: 16:1 CML tap mux

* one 2:1 CML mux: s = 0 passes a, s = 1 passes b
.subckt dll_mux16_m2 a_p a_n b_p b_n s sb vt out_p out_n vdd vss
* loads: high-res poly, w = 1 um (small head resistance), l = 7 um: 2.65 kohm at tt; with
* the tail a little above 140 uA (mirror at the tail's higher Vds) the swing is 0.40 V
XRp vdd out_p vss sky130_fd_pr__res_high_po w=1 l=7
XRn vdd out_n vss sky130_fd_pr__res_high_po w=1 l=7
* input pairs: lvt for speed, L minimum; W = 4 um lets the 0.4 V input steer all of 140 uA
* (output swing 0.40 V at every corner) for a few fF on each tap, the same on all 16
XA1 out_n a_p ca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 out_p a_n ca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 out_n b_p cb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 out_p b_n cb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* select switches: gates at the rails, in triode (about 0.2 V drop at 140 uA, tt)
XSA ca sb tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSB cb s tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tail: 7 x the reference device (W = 2, L = 1), 140 uA; L = 1 for supply rejection (R9)
XT tail vt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
.ends dll_mux16_m2

* static inverter for the select complements
.subckt dll_mux16_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dll_mux16_inv

.subckt dll_mux16 t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n
+ t8_p t8_n t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n
+ t16_p t16_n sel0 sel1 sel2 sel3 ib out_p out_n vdd vss
* bias reference: the conventions' diode, 20 uA
XREF ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* select complements
XI0 sel0 sb0 vdd vss dll_mux16_inv
XI1 sel1 sb1 vdd vss dll_mux16_inv
XI2 sel2 sb2 vdd vss dll_mux16_inv
XI3 sel3 sb3 vdd vss dll_mux16_inv
* level 1 (sel0): taps 2j-1, 2j. A binary tree, so every tap passes four equal stages and
* drives one input pair.
XL1A t1_p t1_n t2_p t2_n sel0 sb0 ib a1_p a1_n vdd vss dll_mux16_m2
XL1B t3_p t3_n t4_p t4_n sel0 sb0 ib b1_p b1_n vdd vss dll_mux16_m2
XL1C t5_p t5_n t6_p t6_n sel0 sb0 ib c1_p c1_n vdd vss dll_mux16_m2
XL1D t7_p t7_n t8_p t8_n sel0 sb0 ib d1_p d1_n vdd vss dll_mux16_m2
XL1E t9_p t9_n t10_p t10_n sel0 sb0 ib e1_p e1_n vdd vss dll_mux16_m2
XL1F t11_p t11_n t12_p t12_n sel0 sb0 ib f1_p f1_n vdd vss dll_mux16_m2
XL1G t13_p t13_n t14_p t14_n sel0 sb0 ib g1_p g1_n vdd vss dll_mux16_m2
XL1H t15_p t15_n t16_p t16_n sel0 sb0 ib h1_p h1_n vdd vss dll_mux16_m2
* level 2 (sel1)
XL2A a1_p a1_n b1_p b1_n sel1 sb1 ib a2_p a2_n vdd vss dll_mux16_m2
XL2B c1_p c1_n d1_p d1_n sel1 sb1 ib b2_p b2_n vdd vss dll_mux16_m2
XL2C e1_p e1_n f1_p f1_n sel1 sb1 ib c2_p c2_n vdd vss dll_mux16_m2
XL2D g1_p g1_n h1_p h1_n sel1 sb1 ib d2_p d2_n vdd vss dll_mux16_m2
* level 3 (sel2)
XL3A a2_p a2_n b2_p b2_n sel2 sb2 ib a3_p a3_n vdd vss dll_mux16_m2
XL3B c2_p c2_n d2_p d2_n sel2 sb2 ib b3_p b3_n vdd vss dll_mux16_m2
* level 4 (sel3)
XL4 a3_p a3_n b3_p b3_n sel3 sb3 ib out_p out_n vdd vss dll_mux16_m2
* estimated wiring until the top is drawn, each side alike. Level 1 is a row of 2:1 cells along
* the line, each 20.8 um wide under the two line cells whose taps it takes; levels 2 to 4 sit in
* a second row below it, each cell centred under the pair it joins. On metal 2 at 0.079 fF/um,
* level 1 to 2 is about 22 um (1.7 fF), level 2 to 3 about 33 um (2.6 fF) and level 3 to 4 about
* 54 um (4.3 fF). The earlier estimates (3, 5 and 10 fF, and 3 fF from the output to the buffer
* beside it) cover these with their crossings and are kept, so the loop stays as tuned.
cw1a a1_p vss 3f
cw1b a1_n vss 3f
cw1c b1_p vss 3f
cw1d b1_n vss 3f
cw1e c1_p vss 3f
cw1f c1_n vss 3f
cw1g d1_p vss 3f
cw1h d1_n vss 3f
cw1i e1_p vss 3f
cw1j e1_n vss 3f
cw1k f1_p vss 3f
cw1l f1_n vss 3f
cw1m g1_p vss 3f
cw1n g1_n vss 3f
cw1o h1_p vss 3f
cw1q h1_n vss 3f
cw2a a2_p vss 5f
cw2b a2_n vss 5f
cw2c b2_p vss 5f
cw2d b2_n vss 5f
cw2e c2_p vss 5f
cw2f c2_n vss 5f
cw2g d2_p vss 5f
cw2h d2_n vss 5f
cw3a a3_p vss 10f
cw3b a3_n vss 10f
cw3c b3_p vss 10f
cw3d b3_n vss 10f
cw4a out_p vss 3f
cw4b out_n vss 3f
.ends dll_mux16
