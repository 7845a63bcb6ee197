* dll_mux16 -- BEHAVIOURAL REFERENCE MODEL, NOT THE PRODUCT. The product block is
* spice/dll_mux16.spice (transistors). Same subcircuit name and port order, so a deck swaps the
* block by including the other file. For benches only (benches/behav/), never spice/.
*
* Model: a tree of 15 ideal 2:1 selections in four levels (sel0 first, as the product's CML
* tree) on the tap signals ((t_p - t_n) / 0.4); tap sel + 1 goes out after a
* fixed delay (budget <= 250 ps; measured 214 ps at vd = 0, 209 to 220 ps over the span, as
* the tap's edge follows the cell delay), at CML levels. Select inputs threshold at vdd/2.
* Delay element: a smooth integrator, as in the line model. The input is shaped to x =
* tanh(input / w), a transition spread over several time steps (so that trapezoidal integration
* resolves sub-step timing); node y follows dy/dt = (x - (y^3 + y)/2) / tau, which rests at y =
* +-1 under a full input and after each input crossing runs through zero to the other rail with
* no corner anywhere. Driven by a CML edge it crosses zero about 0.7638 tau after its input, so
* tau = td / 0.7638. The cubic term is both the end stop and y's DC path, and the linear term
* keeps Newton's first step from y = 0 finite. Outputs take tanh(y/0.15). 1 Gohm on each y
* keeps the operating point regular.
* The integrating capacitor is 1 fF, a transistor node's size, with the current scaled to
* match. With 1 pF its charge stood far above the lock runs' chgtol, so the step control held
* every ramp to reltol: the settling run took four times the Newton iterations of the
* transistor core, and the end stops' corners added a rejected step at each edge.
.subckt dll_mux16 t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n
+ t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n t16_p t16_n
+ sel0 sel1 sel2 sel3 ib out_p out_n vdd vss
+ params: td=200p
* stands in for the block's 2 um / 1 um reference diode (about 0.6 V at 20 uA)
r_ib ib vss 30k
* select bits, 0/1
b_s0 s0 0 v = v(sel0,vss) > 0.5*v(vdd,vss) ? 1 : 0
b_s1 s1 0 v = v(sel1,vss) > 0.5*v(vdd,vss) ? 1 : 0
b_s2 s2 0 v = v(sel2,vss) > 0.5*v(vdd,vss) ? 1 : 0
b_s3 s3 0 v = v(sel3,vss) > 0.5*v(vdd,vss) ? 1 : 0
* level 1 (sel0): taps in pairs
b_l1_0 l1_0 0 v = v(s0) > 0.5 ? ((v(t2_p) - v(t2_n))/0.4) : ((v(t1_p) - v(t1_n))/0.4)
b_l1_1 l1_1 0 v = v(s0) > 0.5 ? ((v(t4_p) - v(t4_n))/0.4) : ((v(t3_p) - v(t3_n))/0.4)
b_l1_2 l1_2 0 v = v(s0) > 0.5 ? ((v(t6_p) - v(t6_n))/0.4) : ((v(t5_p) - v(t5_n))/0.4)
b_l1_3 l1_3 0 v = v(s0) > 0.5 ? ((v(t8_p) - v(t8_n))/0.4) : ((v(t7_p) - v(t7_n))/0.4)
b_l1_4 l1_4 0 v = v(s0) > 0.5 ? ((v(t10_p) - v(t10_n))/0.4) : ((v(t9_p) - v(t9_n))/0.4)
b_l1_5 l1_5 0 v = v(s0) > 0.5 ? ((v(t12_p) - v(t12_n))/0.4) : ((v(t11_p) - v(t11_n))/0.4)
b_l1_6 l1_6 0 v = v(s0) > 0.5 ? ((v(t14_p) - v(t14_n))/0.4) : ((v(t13_p) - v(t13_n))/0.4)
b_l1_7 l1_7 0 v = v(s0) > 0.5 ? ((v(t16_p) - v(t16_n))/0.4) : ((v(t15_p) - v(t15_n))/0.4)
* level 2 (sel1)
b_l2_0 l2_0 0 v = v(s1) > 0.5 ? v(l1_1) : v(l1_0)
b_l2_1 l2_1 0 v = v(s1) > 0.5 ? v(l1_3) : v(l1_2)
b_l2_2 l2_2 0 v = v(s1) > 0.5 ? v(l1_5) : v(l1_4)
b_l2_3 l2_3 0 v = v(s1) > 0.5 ? v(l1_7) : v(l1_6)
* level 3 (sel2)
b_l3_0 l3_0 0 v = v(s2) > 0.5 ? v(l2_1) : v(l2_0)
b_l3_1 l3_1 0 v = v(s2) > 0.5 ? v(l2_3) : v(l2_2)
* level 4 (sel3)
b_l4_0 l4_0 0 v = v(s3) > 0.5 ? v(l3_1) : v(l3_0)
* the mux's delay, then CML levels
b_x  x 0 v = tanh(v(l4_0)/0.375)
b_y  0 y i = {0.7638f/td}*(v(x) - 0.5*(v(y)*v(y)*v(y) + v(y)))
c_y  y 0 1f
r_y y 0 1G
b_p  out_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y)/0.15)
b_n  out_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y)/0.15)
.ends dll_mux16
