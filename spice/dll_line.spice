* dll_line: 16 delay cells, a dummy load on tap 16 and the replica bias

* ---------------------------------------------------------------------------------------------
* One delay cell, after Yoo, "Analog Delay Locked Loop with Wide Locking Range", section II.C.
* CML in, CML out, non-inverting p to p. Levels: high = vdd, low = vdd - 0.4 V.
.subckt dll_delay_cell in_p in_n out_p out_n vctrl vctrlb vbp vdd vss
* input pair: lvt for gm at the 1.4..1.8 V CML levels; minimum length: at L = 0.3 the node
* capacitance cost the swing at 500 MHz (cell_sweep: 0.35 V at I1 = 0.5 Ibias)
XM1 out_n in_p s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 out_p in_n s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* I2 tail: L = 1 um for output resistance (supply and common-mode rejection, R9). The control
* buffer's diodes copy both tails 1:1, so a change here goes there too.
XM5 s2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pair: its gm x load R sets how much delay I1 adds. W = 5: the drawn line's
* taps carry 14 fF of wire and the route to the mux, and at W = 6 the cell ran 5 % slower than
* with the 12 fF of the first drawing; W = 5 takes the pair's own drain and gate capacitance off
* each output and brings td_c back within 1 % at every corner (taps bench, extracted). W = 8 had
* latched at 0.65 Ibias at ff, 125 C; minimum length as for the input pair.
XM3 out_p out_n s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 out_n out_p s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* I1 tail: I1 <= ~0.58 Ibias, half the I2 tail's width keeps vctrlb's load small
XM6 s1 vctrlb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* symmetric loads, lvt pfets (|Vt| ~0.3 V, so both conduct within a 0.4 V swing; the regular
* pfet's 0.9 V threshold left the triode device saturated at the low level and the falling
* edge with a 1 ns tail, see doc/notes/line-load-settling.md):
* triode pfet on vbp (vbp ~0.8 V tt: 4 kohm large-signal at Ibias) in parallel with a
* diode-connected pfet (low incremental resistance near the low level: fast settling)
XM7 out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM8 out_p out_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XM9 out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM10 out_n out_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
.ends dll_delay_cell

* ---------------------------------------------------------------------------------------------
* Replica bias: a half cell at half scale (load m halved, 50 uA) fully switched, held by an OTA at
* vref = vdd - 0.4 V; the OTA's output is vbp for every load. ib: 20 uA into the reference diode.
.subckt dll_replica_bias ib vbp vdd vss
* reference device of every ib port (conventions)
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica sink: Ibias / 2. W = 4.8, not 5: its drain sits above the reference diode's and the
* cells' tails sit near the edge of saturation, so at W = 5 the replica ran 2-5 % above half a
* cell's current and the cells swung 10 % under vref at ss, -40 C
XMB1 rt ib vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
* replica input device (on, gate at vdd) at half the cell's width: same sink Vds as a cell
XMR1 rep vdd rt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica load: half of one side of a cell (m halved), so rep = the cell's low level
XMR7 rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMR8 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* swing reference: vdd - vref = dV R1/(R1+R2) + 20 uA (R1 || R2), where dV = vdd - y is the
* difference of a regular and an lvt pfet's Vsg at 20 uA (a diode, then an lvt follower on its
* own well). dV holds within 3 mV from -40 to 125 C but falls at ss and rises at ff (0.40 /
* 0.46 / 0.51 V), against the resistor term, which rises with the res corner: vdd - vref =
* 0.43-0.45 V at every corner and temperature with 20 uA, set above 0.4 V because the taps swing
* 0.35-0.47 V against it at 500 MHz (doc/notes/line-swing-temperature.md). The earlier
* weak-inversion diode fell 0.15 V from -40 to 125 C.
XPA a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 a ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF vss a y y sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA into the follower: an nfet copy of ib into a low-Vdsat pfet diode and its copy (vdd - y
* is only 0.46 V)
XMB6 p ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPS y p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p69 l=6.5
XR2 vref y vss sky130_fd_pr__res_xhigh_po_0p69 l=4.5
XMB2 vref ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OTA (10 uA): nmos pair, lvt pmos mirror (headroom at 1.71 V); rep on the diode side
* (non-inverting), vref on the output side: rep low (load too weak) => vbp falls => load
* stronger. Long narrow pair (W/L = 0.5): large Vgs puts ot low, so vbp may go down to ~0.5 V
* (ss). Dominant pole: vbp's rail (34 load gates + wire).
XMB3 ot ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1 om rep ot vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 vbp vref ot vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 om om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 vbp om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_replica_bias

* ---------------------------------------------------------------------------------------------
.subckt dll_line in_p in_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n
+ t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n t16_p t16_n
+ vctrl vctrlb ib vdd vss
* end dummy before cell 1, as drawn: inputs and tails on vss, loads' gates on vdd, no current
xdum0 vss vss d0_p d0_n vss vss vdd vdd vss dll_delay_cell
xc1 in_p in_n t1_p t1_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc2 t1_p t1_n t2_p t2_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc3 t2_p t2_n t3_p t3_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc4 t3_p t3_n t4_p t4_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc5 t4_p t4_n t5_p t5_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc6 t5_p t5_n t6_p t6_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc7 t6_p t6_n t7_p t7_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc8 t7_p t7_n t8_p t8_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc9 t8_p t8_n t9_p t9_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc10 t9_p t9_n t10_p t10_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc11 t10_p t10_n t11_p t11_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc12 t11_p t11_n t12_p t12_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc13 t12_p t12_n t13_p t13_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc14 t13_p t13_n t14_p t14_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc15 t14_p t14_n t15_p t15_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc16 t15_p t15_n t16_p t16_n vctrl vctrlb vbp vdd vss dll_delay_cell
* dummy: loads tap 16 as every other tap is loaded by the next cell
xdum t16_p t16_n d_p d_n vctrl vctrlb vbp vdd vss dll_delay_cell
xrep ib vbp vdd vss dll_replica_bias
.ends dll_line
