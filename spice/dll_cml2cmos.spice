* dll_cml2cmos: CML to CMOS output buffer
.subckt dll_cml2cmos in_p in_n ib out vdd vss
* bias reference: the conventions' diode, 20 uA
XREF ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* followers first: at vdd - 0.2 V an nfet pair under a pfet diode sits in triode (0.13 V of
* Vds at tt and ss)
* 1. level-shifting followers: lvt, wide (W = 12 um) so that Vgs stays near Vt and the pair's
*    tail keeps its headroom at ss (125 C, 1.71 V); 60 uA each (3 x reference) slews the
*    pair's gate with the 80 ps input edges
XF1 vdd in_p lp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XF2 vdd in_n ln vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFT1 lp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XFT2 ln ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* 2. pair: lvt W = 8 um; tail 24 x reference (480 uA) sets the slew of x, which carries the
*    output inverter's 18 um of gate; it flows only while in_n is high, and with in_p high x
*    sits at vss and the tail starves
XM1 x lp cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 d2 ln cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT cs ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
* pfet diode and its 1:1 copy into x; minimum length keeps the mirror pole fast. One mirror
* only: x's edges differ by a few ps, where a two-mirror OTA differed more and a cross-coupled
* duty corrector cost 60 ps
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3 x d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3. one inverter for 80 fF, faster from x than two (FO4 is 55-65 ps at tt); pfet 2 x nfet puts the switching point near the middle of
*    x's swing and evens the output edges
XOP out x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XON out x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dll_cml2cmos
