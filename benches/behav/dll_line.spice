* dll_line -- BEHAVIOURAL REFERENCE MODEL, NOT THE PRODUCT. The product block is
* spice/dll_line.spice (transistors). Same subcircuit name and port order, so a deck swaps the
* block by including the other file. For benches only (benches/behav/), never spice/.
*
* Model: 16 delay cells in series; tap k is cell k's output at CML levels (high vdd, low
* vdd - 0.4 V). Every cell has the same delay td = td_c * f (measured, tt: 165.0 / 300.1 /
* 450.1 ps at vd = +0.4 / 0 / -0.4 V; cell 1, driven by the receiver's steeper edge, is 8 ps
* shorter at vd = 0), set by vctrl/vctrlb as the conventions say:
*   I2 = k2 (vctrl - vt)^2, I1 = k1 (vctrlb - vt)^2: square-law fits of the product's tail
*   devices (nfet_01v8 L = 1 um, W = 4 um for I2 and 2 um for I1, tt 27 C: vt = 0.57 V,
*   k = 110 uA/V^2 per um of W, fitted from 10 to 85 uA);
*   r = I1 / (I1 + I2), the share of Ibias in the cross-coupled pair, 0 .. 0.5 over the span;
*   vd_eq = 0.4 - 1.6 r (the loop's vd that dll_vctrl_buf maps to that r: +0.4 V at r = 0,
*   0 at r = 0.25, -0.4 V at r = 0.5), clamped to +-0.4 V (the buffer's clamps);
*   f = 1 + a1 vd_eq + a2 vd_eq^2 + a3 vd_eq^3, by default a1 = -1.1875, a2 = 0.15625, a3 = 0:
*   f(0) = 1, f(+0.4) = 0.55 (span 0 %, shortest), f(-0.4) = 1.5 (span 100 %, longest); the
*   delay falls as vd rises (sign chain). tworun400 fits tdc, vt, a1, a2 and a3 at its corner.
* Delay gain at the centre: dtd/dvd = -1.1875 td_c = -356 ps/V a cell at td_c = 300 ps.
* Each cell switches at the crossing of its input pair (in_p/in_n, or the previous tap), td
* after it (300 ps at vd = 0).
* Delay element used here (XSPICE 'delay' samples on the .tran step only and is unusable with a
* variable step): a smooth integrator. The input is shaped to x = tanh(input / w), a transition
* spread over several time steps (so that trapezoidal integration resolves sub-step timing);
* node y follows dy/dt = (x - (y^3 + y)/2) / tau, which rests at y = +-1 under a full input and
* after each input crossing runs through zero to the other rail with no corner anywhere. A
* chain of such cells crosses zero 0.7638 tau apart, so tau = td / 0.7638. The cubic term is
* both the end stop and y's DC path, and the linear term keeps Newton's first step from y = 0
* finite. Outputs take tanh(y/0.15). 1 Gohm on each y keeps the operating point regular.
* The integrating capacitor is 1 fF, a transistor node's size, with the current scaled to
* match. With 1 pF its charge stood far above the lock runs' chgtol, so the step control held
* every ramp to reltol: the settling run took four times the Newton iterations of the
* transistor core, and the end stops' corners added a rejected step at each edge.
.subckt dll_line in_p in_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n
+ t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n t16_p t16_n
+ vctrl vctrlb ib vdd vss
+ params: tdc=300p vt=0.57 k1=220u k2=440u a1=-1.1875 a2=0.15625 a3=0
* stands in for the block's 2 um / 1 um reference diode (about 0.6 V at 20 uA)
r_ib ib vss 30k
* control: tail currents, the I1 share as vd_eq, the delay factor f
b_i1  i1 0 v = {k1}*pow(max(v(vctrlb,vss) - {vt}, 0), 2)
b_i2  i2 0 v = {k2}*pow(max(v(vctrl,vss) - {vt}, 0), 2)
b_vd  vdeq 0 v = max(min(0.4 - 1.6*v(i1)/(v(i1) + v(i2) + 1e-12), 0.4), -0.4)
b_f   f 0 v = 1 + {a1}*v(vdeq) + {a2}*v(vdeq)*v(vdeq) + {a3}*v(vdeq)*v(vdeq)*v(vdeq)
* cell 1
b_x1 x1 0 v = tanh((v(in_p) - v(in_n))/0.15)
b_y1 0 y1 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x1) - 0.5*(v(y1)*v(y1)*v(y1) + v(y1)))
c_y1 y1 0 1f
r_y1 y1 0 1G
b_p1 t1_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y1)/0.15)
b_n1 t1_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y1)/0.15)
* cell 2
b_x2 x2 0 v = tanh((v(t1_p) - v(t1_n))/0.15)
b_y2 0 y2 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x2) - 0.5*(v(y2)*v(y2)*v(y2) + v(y2)))
c_y2 y2 0 1f
r_y2 y2 0 1G
b_p2 t2_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y2)/0.15)
b_n2 t2_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y2)/0.15)
* cell 3
b_x3 x3 0 v = tanh((v(t2_p) - v(t2_n))/0.15)
b_y3 0 y3 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x3) - 0.5*(v(y3)*v(y3)*v(y3) + v(y3)))
c_y3 y3 0 1f
r_y3 y3 0 1G
b_p3 t3_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y3)/0.15)
b_n3 t3_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y3)/0.15)
* cell 4
b_x4 x4 0 v = tanh((v(t3_p) - v(t3_n))/0.15)
b_y4 0 y4 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x4) - 0.5*(v(y4)*v(y4)*v(y4) + v(y4)))
c_y4 y4 0 1f
r_y4 y4 0 1G
b_p4 t4_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y4)/0.15)
b_n4 t4_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y4)/0.15)
* cell 5
b_x5 x5 0 v = tanh((v(t4_p) - v(t4_n))/0.15)
b_y5 0 y5 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x5) - 0.5*(v(y5)*v(y5)*v(y5) + v(y5)))
c_y5 y5 0 1f
r_y5 y5 0 1G
b_p5 t5_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y5)/0.15)
b_n5 t5_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y5)/0.15)
* cell 6
b_x6 x6 0 v = tanh((v(t5_p) - v(t5_n))/0.15)
b_y6 0 y6 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x6) - 0.5*(v(y6)*v(y6)*v(y6) + v(y6)))
c_y6 y6 0 1f
r_y6 y6 0 1G
b_p6 t6_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y6)/0.15)
b_n6 t6_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y6)/0.15)
* cell 7
b_x7 x7 0 v = tanh((v(t6_p) - v(t6_n))/0.15)
b_y7 0 y7 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x7) - 0.5*(v(y7)*v(y7)*v(y7) + v(y7)))
c_y7 y7 0 1f
r_y7 y7 0 1G
b_p7 t7_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y7)/0.15)
b_n7 t7_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y7)/0.15)
* cell 8
b_x8 x8 0 v = tanh((v(t7_p) - v(t7_n))/0.15)
b_y8 0 y8 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x8) - 0.5*(v(y8)*v(y8)*v(y8) + v(y8)))
c_y8 y8 0 1f
r_y8 y8 0 1G
b_p8 t8_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y8)/0.15)
b_n8 t8_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y8)/0.15)
* cell 9
b_x9 x9 0 v = tanh((v(t8_p) - v(t8_n))/0.15)
b_y9 0 y9 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x9) - 0.5*(v(y9)*v(y9)*v(y9) + v(y9)))
c_y9 y9 0 1f
r_y9 y9 0 1G
b_p9 t9_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y9)/0.15)
b_n9 t9_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y9)/0.15)
* cell 10
b_x10 x10 0 v = tanh((v(t9_p) - v(t9_n))/0.15)
b_y10 0 y10 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x10) - 0.5*(v(y10)*v(y10)*v(y10) + v(y10)))
c_y10 y10 0 1f
r_y10 y10 0 1G
b_p10 t10_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y10)/0.15)
b_n10 t10_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y10)/0.15)
* cell 11
b_x11 x11 0 v = tanh((v(t10_p) - v(t10_n))/0.15)
b_y11 0 y11 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x11) - 0.5*(v(y11)*v(y11)*v(y11) + v(y11)))
c_y11 y11 0 1f
r_y11 y11 0 1G
b_p11 t11_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y11)/0.15)
b_n11 t11_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y11)/0.15)
* cell 12
b_x12 x12 0 v = tanh((v(t11_p) - v(t11_n))/0.15)
b_y12 0 y12 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x12) - 0.5*(v(y12)*v(y12)*v(y12) + v(y12)))
c_y12 y12 0 1f
r_y12 y12 0 1G
b_p12 t12_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y12)/0.15)
b_n12 t12_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y12)/0.15)
* cell 13
b_x13 x13 0 v = tanh((v(t12_p) - v(t12_n))/0.15)
b_y13 0 y13 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x13) - 0.5*(v(y13)*v(y13)*v(y13) + v(y13)))
c_y13 y13 0 1f
r_y13 y13 0 1G
b_p13 t13_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y13)/0.15)
b_n13 t13_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y13)/0.15)
* cell 14
b_x14 x14 0 v = tanh((v(t13_p) - v(t13_n))/0.15)
b_y14 0 y14 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x14) - 0.5*(v(y14)*v(y14)*v(y14) + v(y14)))
c_y14 y14 0 1f
r_y14 y14 0 1G
b_p14 t14_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y14)/0.15)
b_n14 t14_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y14)/0.15)
* cell 15
b_x15 x15 0 v = tanh((v(t14_p) - v(t14_n))/0.15)
b_y15 0 y15 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x15) - 0.5*(v(y15)*v(y15)*v(y15) + v(y15)))
c_y15 y15 0 1f
r_y15 y15 0 1G
b_p15 t15_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y15)/0.15)
b_n15 t15_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y15)/0.15)
* cell 16
b_x16 x16 0 v = tanh((v(t15_p) - v(t15_n))/0.15)
b_y16 0 y16 i = {0.7638f/tdc}/max(v(f), 0.5)*(v(x16) - 0.5*(v(y16)*v(y16)*v(y16) + v(y16)))
c_y16 y16 0 1f
r_y16 y16 0 1G
b_p16 t16_p vss v = v(vdd,vss) - 0.2 + 0.2*tanh(v(y16)/0.15)
b_n16 t16_n vss v = v(vdd,vss) - 0.2 - 0.2*tanh(v(y16)/0.15)
.ends dll_line
