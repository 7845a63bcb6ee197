* dll_bias: Impasta bias generator (architecture, section 2; conventions, "Bias").
* Constant-gm (beta-multiplier) reference with start-up, PMOS mirrors sourcing 20 uA (tt) out of
* each ib_* port into a block's diode-connected nfet_01v8 W=2 L=1, and the pump's common-mode
* reference vcm = 0.80 V at tt (0.444 vdd, a divider of matched unit resistors).
*
* Core: I = 2 / (un Cox (W/L)1 R^2) * (1 - 1/sqrt(K))^2, K = 4; start-up injects into it
* until the loop holds itself.
* Supply: core 2 x 20 uA, seven outputs 7 x 20 uA, vcm divider 20 uA, start-up < 2 uA: ~0.2 mA.
.subckt dll_bias ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win vcm vdd vss
* --- core -------------------------------------------------------------------------------
* PMOS mirror of the core and of every output: L = 2 um for output resistance and matching,
* W = 4 x 4 um keeps |Vgs| - |Vth| near 0.2 V, so the outputs stay saturated down to vdd - 0.3 V.
xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* NMOS pair: unit W=4 L=2 (L well above minimum for matching); K = 4 units in the degenerated leg
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xmn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* degeneration resistor, xhigh_po 2 kohm/sq, R ~ 6 kohm: 19.8 uA at tt. The kit's xhigh_po
* corners (+15 % at ss, -15 % at ff) offset the mobility's: ss 125 C runs ~13 % above tt,
* ff -40 C ~1 % below, so tt is set 1 % low to centre the spread in the +-15 % budget.
xr1 rs vss vss sky130_fd_pr__res_xhigh_po w=1 l=2.74
* --- start-up -----------------------------------------------------------------------------
* A weak long PMOS (two W=0.42 L=8 in series; longer single pfets fail the ss model bins)
* pulls st high while the core is off, and xms3 then pulls the PMOS gate pg down. It injects
* into that one node only: a path from pg to ng needed Vsg + Vgs above the supply when cold.
* xms2 copies the core's NMOS diode, so st falls once the core carries more than the pull-up's
* ~1 uA, and running at 20 uA it holds st within millivolts of vss.
xms1a sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b st vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 st ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start device: tens of uA with st at vdd, below 1 nA leakage with st at vss
xms3 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- outputs: 20 uA each, same device as the core's mirror ---------------------------------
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
xrt1 vdd t1  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrt2 t1  t2  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrt3 t2  t3  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrt4 t3  t4  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrt5 t4  vcm vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrb1 vcm b1  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrb2 b1  b2  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrb3 b2  b3  vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
xrb4 b3  vss vss sky130_fd_pr__res_xhigh_po w=1 l=4.7
.ends dll_bias
