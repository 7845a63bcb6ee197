* dll_vctrl_buf -- BEHAVIOURAL REFERENCE MODEL, NOT THE PRODUCT. The product block is
* spice/dll_vctrl_buf.spice (transistors). Same subcircuit name and port order, so a deck
* swaps the block by including the other file. For benches only (benches/behav/), never spice/.
*
* Model: vd = vcp_p - vcp_n steers a clamped share r of Ibias = 100 uA into I1:
*   r = 0.25 - vd/1.6, clamped to 0 .. 0.5 (r = 0 at vd >= +0.4 V: shortest delay, span 0 %;
*   r = 0.5 at vd <= -0.4 V: longest, span 100 %); I1 = r Ibias, I2 = Ibias - I1.
* vctrl and vctrlb are the gate voltages of diodes of the product's tail geometry carrying I2
* and I1 (square-law fits of nfet_01v8 L = 1 um at tt 27 C: vt = 0.57 V, k = 110 uA/V^2 per um;
* I2 tail W = 4 um, I1 tail W = 2 um, per spice/dll_line.spice), so the line's tails copy
* I2 and I1. Output pole: 2 kohm into 0.5 pF (160 MHz, >= 5 x the loop's bandwidth).
.subckt dll_vctrl_buf vcp_p vcp_n ib vctrl vctrlb ib_rep vdd vss
+ params: ibias=100u vt=0.57 k1=220u k2=440u
* stands in for the block's 2 um / 1 um reference diode (about 0.6 V at 20 uA)
r_ib ib vss 30k
* the replica bias's 20 uA (port ib_rep)
i_rep vdd ib_rep 20u
b_r   r 0 v = max(min(0.25 - v(vcp_p,vcp_n)/1.6, 0.5), 0)
b_vc  vc_i  vss v = {vt} + sqrt((1 - v(r))*{ibias}/{k2})
b_vcb vcb_i vss v = {vt} + sqrt(v(r)*{ibias}/{k1})
r_vc  vc_i  vctrl  2k
r_vcb vcb_i vctrlb 2k
c_vc  vctrl  vss 0.5p
c_vcb vctrlb vss 0.5p
.ends dll_vctrl_buf
