* dll_cml2cmos -- BEHAVIOURAL REFERENCE MODEL, NOT THE PRODUCT. The product block is
* spice/dll_cml2cmos.spice (transistors). Same subcircuit name and port order, so a deck swaps
* the block by including the other file. For benches only (benches/behav/), never spice/.
*
* Model: switches at the crossing of in_p and in_n (so duty in = duty out), a fixed delay
* (budget <= 200 ps; measured 166 ps into 65 fF, duty 50.00 %), then a rail-to-rail driver of
* 100 ohm (about 7 ps into the 50 fF port plus wiring).
* Delay element: a ramp integrator. The input is shaped to x = tanh(input / w), a transition
* spread over several time steps (so that trapezoidal integration resolves sub-step timing);
* node y (1 pF) integrates x at 1/td per second, moving up only while y < +1 and down only while
* y > -1 (end stops, gain 20), so after each input crossing y ramps from -1 towards +1 and
* crosses zero td (plus a fixed fraction of the input's edge) later. Outputs take tanh(y/0.15):
* edges of about 0.45 td (10-90 %). 1 Gohm on each y keeps the operating point regular.
* Beyond the end stops a 10 mS limiter (b_h) holds y near +-1: without it y has no DC path
* there, Newton steps swing it by megavolts, and the operating point of a deck with
* transistor blocks around the model does not converge. The ramp never reaches it.
.subckt dll_cml2cmos in_p in_n ib out vdd vss
+ params: td=150p wo=0.1
* stands in for the block's 2 um / 1 um reference diode (about 0.6 V at 20 uA)
r_ib ib vss 30k
b_x  x 0 v = tanh((v(in_p) - v(in_n))/0.15)
b_y  0 y i = {1p/td}*v(x)*(v(x) > 0 ? max(min(20*(1 - v(y)), 1), 0) : max(min(20*(1 + v(y)), 1), 0))
c_y  y 0 1p
r_y y 0 1G
b_h y 0 i = 0.01*(max(v(y) - 1, 0) + min(v(y) + 1, 0))
b_o  o vss v = v(vdd,vss)*0.5*(1 + tanh(v(y)/{wo}))
r_o  o out 100
.ends dll_cml2cmos
