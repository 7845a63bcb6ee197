* dll_bias: bias generator (resistorless reference, start-up, 20 uA mirrors, vcm)
.subckt dll_bias ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win vcm vdd vss
* --- core -------------------------------------------------------------------------------
* I = 2 b3^2 (n UT ln K)^2 / b4 (b3, b4 of xmn3 and xmn4, K = 4), about 5 uA: no resistor sets
* it, and mobility against UT^2 holds it within 0..+8 % over process and temperature
* PMOS mirror: one W=4 L=2 unit per branch, a quarter of each output (same current density)
xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 gb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS pair near weak inversion (W/L = 40 at 5 uA), so rs sits near n UT ln K (44 mV at 27 C)
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xmn2 nd ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* Cascode: holds xmn2's drain at 0.12-0.17 V whatever the supply; without it xmn2's output
* conductance moved the current 6 % over 1.71-1.89 V (now 2 %). Low Vt and wide, so that pg
* keeps 0.2 V across it at ss, -40 C, 1.71 V, where pg falls to 0.33 V.
xmc pg ng nd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* triode device in place of the resistor; W sets the current (about 2.2 % per 1 % of W)
xmn3 rs gb vss vss sky130_fd_pr__nfet_01v8 w=3.065 l=4 ad=0.889 as=0.889 pd=6.71 ps=6.71
* its gate bias: a long diode in strong inversion (gb ~1.2 V), b3/b4 well above the lower
* limit of 1, below which the core has no operating point of its own
xmn4 gb gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pg to vdd, about 7 pF of PMOS gate: pg follows the supply above the core's bandwidth, so the
* outputs reject supply ripple by 32 dB from 1 to 30 MHz (21 dB without, the cascode's and
* xmn2's capacitance holding pg to ground)
xcpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
* --- start-up -----------------------------------------------------------------------------
* A weak long PMOS (two W=0.42 L=8 in series; longer single pfets fail the ss model bins)
* pulls st high while the core is off, and xms3 then pulls the PMOS gate pg down. It injects
* into that one node only: a path from pg to ng needed Vsg + Vgs above the supply when cold.
* xms2 copies the core's NMOS diode, so st falls once the core carries more than the pull-up's
* 0.5-1.0 uA, and running at 5 uA it holds st within millivolts of vss.
xms1a sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b st vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 st ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
* start device: tens of uA with st at vdd, below 1 nA leakage with st at vss
xms3 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- outputs: 4 x the core, 20 uA each at tt, into each block's nfet W=2 L=1 diode ----------
xo1 ib_rx   pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xo2 ib_line pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xo3 ib_mux  pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xo4 ib_c2c  pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xo5 ib_cp   pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xo6 ib_buf  pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xo7 ib_win  pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* --- vcm: 5 + 4 matched 10 kohm units from vdd to vss: vcm = 4/9 vdd = 0.80 V at 1.80 V --------
* 20 uA, 22 kohm source resistance; the ratio holds over corners, so the pump's output
* range keeps its share of headroom on both sides.
* high_po, not xhigh_po: xhigh_po's model turns negative past ~16 V across a body, and the
* core's operating point at tt, 125 C found this divider at +-77 V with vcm at 2.59 V
* (doc/notes/vbuf-dead-state.md). high_po's model is linear.
xrt1 vdd t1  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrt2 t1  t2  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrt3 t2  t3  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrt4 t3  t4  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrt5 t4  vcm vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb1 vcm b1  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb2 b1  b2  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb3 b2  b3  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb4 b3  vss vss sky130_fd_pr__res_high_po w=1 l=29.6
.ends dll_bias
