* dll_cml2cmos -- BEHAVIOURAL REFERENCE MODEL, NOT THE PRODUCT. The product block is
* spice/dll_cml2cmos.spice (transistors). Same subcircuit name and port order, so a deck swaps
* the block by including the other file. For benches only (benches/behav/), never spice/.
*
* Model: switches at the crossing of in_p and in_n (so duty in = duty out), a fixed delay
* (budget <= 200 ps; measured 166 ps into 65 fF, duty 50.00 %), then a rail-to-rail driver of
* 100 ohm (about 7 ps into the 50 fF port plus wiring).
* Delay element: a smooth integrator, as in the line model. The input is shaped to x =
* tanh(input / w), a transition spread over several time steps (so that trapezoidal integration
* resolves sub-step timing); node y follows dy/dt = (x - (y^3 + y)/2) / tau, which rests at y =
* +-1 under a full input and after each input crossing runs through zero to the other rail with
* no corner anywhere. Driven by a CML edge it crosses zero about 0.7638 tau after its input, so
* tau = td / 0.7638. The cubic term is both the end stop and y's DC path, and the linear term
* keeps Newton's first step from y = 0 finite. The output takes tanh(y/wo). 1 Gohm on each y
* keeps the operating point regular.
* The integrating capacitor is 1 fF, a transistor node's size, with the current scaled to
* match. With 1 pF its charge stood far above the lock runs' chgtol, so the step control held
* every ramp to reltol: the settling run took four times the Newton iterations of the
* transistor core, and the end stops' corners added a rejected step at each edge.
.subckt dll_cml2cmos in_p in_n ib out vdd vss
+ params: td=150p wo=0.1
* stands in for the block's 2 um / 1 um reference diode (about 0.6 V at 20 uA)
r_ib ib vss 30k
b_x  x 0 v = tanh((v(in_p) - v(in_n))/0.15)
b_y  0 y i = {0.7638f/td}*(v(x) - 0.5*(v(y)*v(y)*v(y) + v(y)))
c_y  y 0 1f
r_y y 0 1G
b_o  o vss v = v(vdd,vss)*0.5*(1 + tanh(v(y)/{wo}))
r_o  o out 100
.ends dll_cml2cmos
