* dll_cp: differential charge pump
.subckt dll_cp up upb dn dnb centre ib vcm vcp_p vcp_n vdd vss
* ---- bias -----------------------------------------------------------------------------
* reference diode (the block's ib device, conventions "Bias")
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of ib into pb (same device as the reference: 1:1)
xmcp pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pb: PMOS lvt diode, 20 uA; W/L = 8 keeps |Vgs| - |Vth| near 0.2 V for the tails' headroom,
* L = 2 um for the copies' output resistance
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nb2: wide NMOS diode fed 20 uA from pb (Vdsat ~ 0.15 V). Trimmed to W15: the W16 L2 sinks
* (m = 2) then run at 2 x 16/15 of its current; at W16 the pulsed Icp was 37.3 uA at tt (3 %
* lost to the sinks' lower Vds against the diode's, 4 % at the pulses' edges). The CMFB tail
* and the vpc branch hang on nb2 too and scale with it (21.3 uA), so the PMOS sources' master
* keeps the same ratio to the sinks (no new CM offset)
xmpn nb2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* vpc: PMOS cascode gate, a narrow lvt diode (W/L = 4) at 20 uA: |Vgs| exceeds the cascode's
* by about 0.25 V, which is the sources' drain-source voltage
xmnc vpc nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- current sources (L = 2 um for output resistance and matching; 4 x W16 lvt units for P,
* 2 x W16 units for N) --------------------------------------------------------------------
* P1, P2: 40 uA each, gates on vbp (CMFB master diode at 10 uA, ratio 4), lvt cascodes
xp1 p1s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
xp1c p1d vpc p1s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xp2 p2s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
xp2c p2d vpc p2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* N1, N2: 40 uA each from nb2, lvt cascodes on nb (the reference diode's gate, ~0.87 V: the
* sinks keep ~0.3 V across them)
xn1 n1s nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
xn1c n1d ib n1s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xn2 n2s nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
xn2c n2d ib n2s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
* Each source steers to a dummy node that follows its output, so its drain sits at the
* output's voltage on or off: no charge sharing that grows with vd, and no source ever stops.
* ---- steering switches: lvt so that they conduct over the whole output span; W = 4 (P) and
* 2 (N) keep the drop under ~0.1 V at 40 uA, headroom the cascodes need at vdd 1.71 V ------
* (pfet_01v8_lvt has no bin below L = 0.35 um)
* UP: P1 to vcp_p (gate upb) or dum_p (gate up); N1 from vcp_n (gate up) or dum_n (gate upb)
xsp1o p1d upb vcp_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1d p1d up  dum_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1o n1d up  vcp_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1d n1d upb dum_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DN: P2 to vcp_n (gate dnb) or dum_n (gate dn); N2 from vcp_p (gate dn) or dum_p (gate dnb)
xsp2o p2d dnb vcp_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2d p2d dn  dum_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2o n2d dn  vcp_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2d n2d dnb dum_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- dummy-node buffers: PMOS-input (lvt) unity followers, 40 uA tails -------------------
* (input range to ~1.05 V at vdd 1.71 V; they carry the idle mismatch and, with the 0.5 pF
* holding caps, ride out the 40 uA a pulse takes from a dummy node: ~50 mV per 500 ps)
xbp vcp_p dum_p pb vdd vss cp_follower
xbn vcp_n dum_n pb vdd vss cp_follower
xcdp dum_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcdn dum_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- common-mode sense and feedback ----------------------------------------------------
* two matched xhigh_po resistors (about 100 kohm each; 2.5 uA of buffer current at vd = 0.5 V)
xrcp dum_p cm_s vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrcn dum_n cm_s vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
* NMOS lvt pair (inputs ~0.8 V), 20 uA tail from nb2; vcm side drives the sources' master vbp.
* The outputs are driven only during pulses, so the common mode is corrected only then.
xmca cma cm_s cmt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb vbp vcm  cmt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmct cmt nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* loads: lvt diodes at 10 uA, the sources' unit (W16 L2) narrowed to W15: the diode runs at
* |Vds| ~ 0.7 V, the cascoded sources at ~0.3 V, and W15 makes up the 7 % that costs, so the
* sources meet the sinks' 41 uA (DC, run cp2) with the pair balanced (no standing CM offset)
xmla cma cma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmlb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ---- loop capacitors: 2 pF each, cap_mim_m3_1 (about 2 fF/um2) -------------------------
xcp vcp_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xcn vcp_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
* ---- centring switch: lvt transmission gates, on for centre = 1 ------------------------
xic centreb centre vdd vss cp_inv
xtpn vcp_p centre centreb vcp_n vdd vss cp_tg
xtpc vcp_p centre centreb vcm vdd vss cp_tg
xtnc vcp_n centre centreb vcm vdd vss cp_tg
.ends dll_cp

* unity follower: PMOS lvt input pair (W16 L1, near weak inversion: low |Vgs| for headroom,
* gm ~ 0.5 mS), 40 uA tail (two pb units), NMOS mirror load W4 L1; out follows in
.subckt cp_follower in out pb vdd vss
xt tl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
xi1 a in tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xi2 out out tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xl1 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 out a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
