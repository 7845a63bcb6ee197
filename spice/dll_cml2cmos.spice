* dll_cml2cmos: CML to rail-to-rail output buffer of the Impasta DLL (architecture, section 2).
* in_p/in_n at the conventions' CML levels (high vdd, 0.4 V swing, common mode vdd - 0.2 V);
* out rises when in_p rises. Drives the int_clk port (50 fF) and the PD and window inputs
* (about 30 fF): sized for 80 fF.
* Stages:
*  1. nfet source followers shift the common mode down by one Vgs (0.7-0.75 V with body
*     effect), so that the pair below can work under a pfet diode: at vdd - 0.2 V an nfet
*     pair sits in triode under a pfet diode (about 0.13 V of Vds, tt and ss; see
*     doc/notes/path-c2c-headroom.md).
*  2. a five-transistor amplifier: the in_p-side drain x is pulled down directly by its own
*     device and up by a 1:1 pfet mirror of the in_n side. x swings rail to rail, falls when
*     in_p rises. One mirror only: its two edges differ by a few ps (duty 49.3-50.2 % over
*     corners at 250-500 MHz), where a two-mirror (rail-to-rail OTA) node differed more and a
*     cross-coupled duty corrector cost 60 ps (see doc/notes/path-c2c-speed.md).
*  3. one inverter drives the 80 fF: one stage from x is faster than two (FO4 in SKY130 is
*     55-65 ps at tt).
* Bias: ib takes 20 uA into the reference diode; followers 2 x 60 uA, pair 480 uA. The pair's
* current flows only while in_n is high (x high, mirror on); with in_p high x sits at vss and
* the tail starves. Measured supply current with ib: 0.51 mA at 250 MHz and 0.55 mA at
* 500 MHz (tt); 0.43 mA ss, 0.66 mA ff at 500 MHz.
.subckt dll_cml2cmos in_p in_n ib out vdd vss
* bias reference: the conventions' diode, 20 uA
XREF ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1. level-shifting followers: lvt, wide (W = 12 um) so that Vgs stays near Vt and the pair's
*    tail keeps its headroom at ss (125 C, 1.71 V); 60 uA each (3 x reference) slews the
*    pair's gate with the 80 ps input edges
XF1 vdd in_p lp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XF2 vdd in_n ln vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFT1 lp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XFT2 ln ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* 2. pair: lvt W = 8 um; tail 24 x reference (480 uA) sets the slew of x, which carries the
*    output inverter's 18 um of gate
XM1 x lp cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 d2 ln cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT cs ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
* pfet diode and its 1:1 copy into x; minimum length keeps the mirror pole fast
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3 x d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3. output inverter for 80 fF; pfet 2 x nfet puts the switching point near the middle of
*    x's swing and evens the output edges
XOP out x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XON out x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dll_cml2cmos
