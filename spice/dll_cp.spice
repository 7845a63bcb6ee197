* dll_cp: differential charge pump, Icp set by the tap code
.subckt dll_cp up upb dn dnb centre sel0 sel1 sel2 sel3 ib vcm vcp_p vcp_n vdd vss
* ---- fixed bias -----------------------------------------------------------------------
* reference diode (the block's ib device, conventions "Bias")
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of ib into pb (same device as the reference: 1:1)
xmcp pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pb: PMOS lvt diode, 20 uA
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nb2: NMOS diode at 20 uA for the CMFB's tail and the fixed sinks
xmpn nb2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vpc: PMOS cascode gate, a narrow lvt diode on 80 uA / k from nk (20 uA at 4 taps). It
* leaves the sources about 0.3 V at 4 taps (tt), and it rises with smaller codes as the
* cascodes' own gate voltage falls: on a fixed current, 16 taps at ff, 125 C, 1.71 V left the
* cascodes 85 mV at the top of the span, and 2.9 % of mismatch
xmnc vpc nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vnc: NMOS cascode gate, a copy of the reference diode at 20 uA (~0.87 V: the sinks keep
* ~0.2 V across them)
xmvf vnc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvn vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Every pulse swings the cascodes' sources by about 0.2 V, and their gate capacitance kicks the
* two cascode gates; 2 pF of MOS capacitance on each holds them (on ib itself the kicks cut
* the sinks' current by 10 % after each pulse)
xdcp vdd vpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xdcn vss vnc vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

* ---- tap code to Icp -------------------------------------------------------------------
* A fixed 20 uA runs into k = sel + 1 parallel W4 L2 diode units (nk), so every copy of nk
* carries 20 uA x m / k. Codes 0-2 select code 3's units, and code 15 adds two units (Icp
* 40 uA in place of 45 uA) because fallback locks at 16 taps far from the span's centre,
* where the cells' gain is highest.
xmsf nk pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xic23 sel2 sel3 low23 vdd vss cp_nor2
xic0 sel0 low23 e0b vdd vss cp_nor2
xie0 e0 e0b vdd vss cp_inv
xic1 sel1 low23 e1b vdd vss cp_nor2
xie1 e1 e1b vdd vss cp_inv
xic16 sel0 sel1 sel2 sel3 e16b vdd vss cp_nand4
xie16 e16 e16b vdd vss cp_inv
* unit switches: 5 uA at most through each W1 unit switch, a few mV
xuk u0 nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwk u0 vdd nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0 u1 nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw0 u1 e0 nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1 u2 nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xw1 u2 e1 nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xu2 u4 nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xw2 u4 sel2 nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xu3 u8 nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xw3 u8 sel3 nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xu16 u16 nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xw16 u16 e16 nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* the units' cascode: their drains sit near the sinks' (~0.2 V), not at a diode's 0.7 V, so
* that the copies keep their ratio (without it P ran 5-15 % above N, and the common mode drifted)
xnsc nk vnc nd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pk: the PMOS sources' master, 220 uA / k into four cascoded W16 L2 lvt units (160 uA / k
* from xmkc, 60 uA / k from the trim pair at balance); the cascodes match the sources' own.
* A quarter of Icp keeps pk's time constant near 10 ns at 4 taps and 40 ns at 16 with the
* sources' and followers' 9 pF of gate on it.
xmkc kc nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xmkcc pk vnc kc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk pm pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
xmpkc pk vpc pm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4
* P trim: a pair on 120 uA / k moves the master by up to +-27 % so that the sources' pulses
* match the sinks' on average. At lock the PD's reset pulses turn on P and N together, and
* whatever their charges differ by is a common-mode current: 3 % of Icp at 4 taps held the
* common mode 40 mV off vcm with the continuous correction alone
* (doc/notes/cp-cm-pulse-imbalance.md)
xtrt tt nk vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
xtra pk vcm tt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtrb vdd cm_s tt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- current sources: Icp = 720 uA / k (180 uA at 4 taps) ------------------------------
* the masters' current density (0.86 uA/um P, 1.25 uA/um N at 4 taps)
xp1 p1s pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=13
xp2 p2s pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=13
xn1 n1s nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=36
xn2 n2s nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=36

* ---- steering: switches under the cascodes ---------------------------------------------
* Each source steers between two lvt cascodes, one to its output and one to a dummy node that
* follows that output. The switches sit between the source and the cascodes' sources, whose
* voltage does not move with vd, so their channel charge and timing are the same for UP and DN
* at any vd. Plain switches on the outputs, sized for 180 uA, put a vd-dependent charge on
* them (7 % mismatch at vd = 0.4 V, doc/notes/cp-switch-charge.md).
* P switches are plain pfet at minimum length: their source sits near 1.4 V, and the lvt
* ones at L = 0.35 um loaded the drivers with 60 fF, which slowed the edges and left the N
* switches 25 % short of the P ones at each reset pulse (a common-mode current of 3 % of Icp)
* UP: P1 to vcp_p (switch on upbi) or dum_p (on upi); N1 from vcp_n (on upi) or dum_n (on upbi)
xsp1o p1s upbi p1o vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xsp1d p1s upi p1m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xp1o vcp_p vpc p1o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12
xp1d dum_p vpc p1m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12
xsn1o n1s upi n1o vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsn1d n1s upbi n1m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xn1o vcp_n vnc n1o vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xn1d dum_n vnc n1m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
* DN: P2 to vcp_n (on dnbi) or dum_n (on dni); N2 from vcp_p (on dni) or dum_p (on dnbi)
xsp2o p2s dnbi p2o vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xsp2d p2s dni p2m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xp2o vcp_n vpc p2o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12
xp2d dum_n vpc p2m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12
xsn2o n2s dni n2o vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsn2d n2s dnbi n2m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xn2o vcp_p vnc n2o vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xn2d dum_p vnc n2m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5

* ---- switch drivers --------------------------------------------------------------------
* two inverters from each PD output keep the PD's load at about 5 fF and its alignment
xdu1 up up1 vdd vss cp_inv_s
xdu2 up1 upi vdd vss cp_inv_s
xdub1 upb upb1 vdd vss cp_inv_s
xdub2 upb1 upbi vdd vss cp_inv_s
xdd1 dn dn1 vdd vss cp_inv_s
xdd2 dn1 dni vdd vss cp_inv_s
xddb1 dnb dnb1 vdd vss cp_inv_s
xddb2 dnb1 dnbi vdd vss cp_inv_s

* ---- dummy-node followers --------------------------------------------------------------
* A one-sided pulse takes one source's Icp from a dummy node, and the follower must supply
* it. Their tails run at about 2.4 Icp from pk, so that the dummy node stays within 15 mV
* of its output at every code (a tail of Icp let it drift 50-90 mV)
xbp vcp_p dum_p pk vdd vss cp_follower
xbn vcp_n dum_n pk vdd vss cp_follower
xcdp dum_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdn dum_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- common-mode feedback, continuous --------------------------------------------------
* sense: two matched xhigh_po resistors (about 50 kohm each) between the dummy nodes, which
* the followers drive, so the sense draws nothing from the loop capacitors
xrcp dum_p cm_s vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.5
xrcn dum_n cm_s vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.5
* NMOS lvt pair, 40 uA tail
xmca cma cm_s cmt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcb cmb vcm  cmt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmct cmt nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
xmla cma cma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
* cmb: a fixed 11 uA beside a diode that carries the rest of the pair's 20 uA side, so the
* whole of the pair's signal current reaches the correction sources on a small standing
* current; the diode is small so that its pole stays well above the loop's crossover
* (doc/notes/cp-cmfb-ringing.md)
xmlf cmb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmlb cmb cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* correction: a cascoded source copied 1:1 from cmb's diode and a cascoded 7.5 uA sink on
* each output. The cascodes keep the two sides' currents equal at any vd, so the correction
* moves the common mode only and leaks no charge into vd
xqp1 qp1 cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqp1c vcp_p vpc qp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqp2 qp2 cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqp2c vcp_n vpc qp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqn1 qn1 nb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqn1c vcp_p vnc qn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn2 qn2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqn2c vcp_n vnc qn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- loop capacitors: 2 pF each, cap_mim_m3_1 (about 2 fF/um2) -------------------------
xcp vcp_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xcn vcp_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
* ---- centring switch: lvt transmission gates, on for centre = 1 ------------------------
xic centreb centre vdd vss cp_inv
xtpn vcp_p centre centreb vcp_n vdd vss cp_tg
* Centring shorts vcp_p to vcp_n only, and the continuous common-mode loop puts the pair at
* vcm. Tying both to vcm as well made the loop's sense equal its reference, so its residual
* current flowed into the bias's vcm and pulled it from 0.80 to 1.02 V at tt.
.ends dll_cp

* unity follower: PMOS lvt input pair, tail from pk at about 2.4 Icp, NMOS mirror load;
* every device near the current density of the 40 uA design at 4 taps, out follows in
.subckt cp_follower in out pk vdd vss
xt tl pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16
xi1 a in tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5
xi2 out out tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5
xl1 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
xl2 out a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
.ends cp_follower

* transmission gate a-b, on for en = 1
.subckt cp_tg a en enb b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cp_tg

.subckt cp_inv out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_inv

* switch drivers, P/N = 2.6 as in the PD's output stages
.subckt cp_inv_s in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends cp_inv_s

.subckt cp_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_nor2

.subckt cp_nand4 a b c d y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cp_nand4
