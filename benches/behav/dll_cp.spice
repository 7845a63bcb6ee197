* dll_cp -- BEHAVIOURAL REFERENCE MODEL, NOT THE PRODUCT. The product block is
* spice/dll_cp.spice (transistors). Same subcircuit name and port order, so a deck swaps the
* block by including the other file. For benches only (benches/behav/), never spice/.
*
* Model: UP sources Icp into vcp_p and sinks Icp from vcp_n; DN the opposite; each
* output has its 2 pF loop capacitor to vss. The currents taper to zero within 0.1 V of
* 0.15 V from either rail (compliance). A weak common-mode feedback (10 uS on the mean) holds
* the mean at vcm without touching vd = vcp_p - vcp_n. centre = 1 shorts each output to vcm
* through 1 kohm (2 ns with 2 pF). Logic inputs threshold at vdd/2; upb/dnb are not used.
* Icp follows the tap count k = sel + 1 as the product's decoder sets it: icp4 x 4 / k, codes
* 0-3 at icp4, code 15 (16 taps) at icp16.
.subckt dll_cp up upb dn dnb centre sel0 sel1 sel2 sel3 ib vcm vcp_p vcp_n vdd vss
+ params: icp4=180u icp16=40u cl=2p gcm=10u gsw=1m
* stands in for the block's 2 um / 1 um reference diode (about 0.6 V at 20 uA)
r_ib ib vss 30k
b_su su 0 v = 0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd,vss))/0.05))
b_sd sd 0 v = 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/0.05))
b_sc sc 0 v = 0.5*(1 + tanh((v(centre,vss) - 0.5*v(vdd,vss))/0.05))
* tap count from the code, and Icp
b_k k 0 v = 1 + (v(sel0,vss) > 0.5*v(vdd,vss)) + 2*(v(sel1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(sel2,vss) > 0.5*v(vdd,vss)) + 8*(v(sel3,vss) > 0.5*v(vdd,vss))
b_i icp 0 v = v(k) > 15.5 ? {icp16} : {icp4}*4/max(v(k), 4)
* compliance of each output: 1 for 0.25 V .. vdd - 0.25 V, 0 within 0.15 V of a rail
b_hp hp 0 v = max(min((v(vdd,vss) - 0.15 - v(vcp_p,vss))/0.1, 1), 0)
b_lp lp 0 v = max(min((v(vcp_p,vss) - 0.15)/0.1, 1), 0)
b_hn hn 0 v = max(min((v(vdd,vss) - 0.15 - v(vcp_n,vss))/0.1, 1), 0)
b_ln ln 0 v = max(min((v(vcp_n,vss) - 0.15)/0.1, 1), 0)
* pump currents (into the named output node), CMFB, centring switch
b_p vss vcp_p i = v(icp)*(v(su)*v(hp) - v(sd)*v(lp))
+ - {gcm}*(0.5*(v(vcp_p) + v(vcp_n)) - v(vcm)) - {gsw}*v(sc)*(v(vcp_p) - v(vcm))
b_n vss vcp_n i = v(icp)*(v(sd)*v(hn) - v(su)*v(ln))
+ - {gcm}*(0.5*(v(vcp_p) + v(vcp_n)) - v(vcm)) - {gsw}*v(sc)*(v(vcp_n) - v(vcm))
* the centring switch's current returns through vcm
b_vcm vss vcm i = {gsw}*v(sc)*(v(vcp_p) + v(vcp_n) - 2*v(vcm))
* 1 Gohm from each output to vcm: defines vd at the operating point (0.4 nA at 0.4 V,
* a static error of 0.03 ps)
r_lp vcp_p vcm 1G
r_ln vcp_n vcm 1G
* loop capacitors (cap_mim_m3_1 in the product)
c_p vcp_p vss {cl}
c_n vcp_n vss {cl}
.ends dll_cp
