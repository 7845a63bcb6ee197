* dll_pd: self-initialising three-state phase detector

* --- helper gates (names prefixed dll_pd_ so that they cannot collide with other blocks) ---
.subckt dll_pd_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dll_pd_inv

* y = NOT(a AND b); input a drives the device next to the output, b the one next to vss
.subckt dll_pd_nand2 a b y vdd vss wn=0.84 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dll_pd_nand2

* y = NOT(a AND b AND c); a next to the output, c next to vss
.subckt dll_pd_nand3 a b c y vdd vss wn=1.0 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dll_pd_nand3

* TSPC flop, D = 1: q_n falls on the rising edge of clk and rises while rst = 1.
* x is precharged high while clk and rst are low; on clk rising, q_n discharges through x.
.subckt dll_pd_tspc clk rst q_n vdd vss
* first stage: 1.68 um stacked pull-ups precharge x quickly after the arming release (that
* time sets how short a both-low interval may be and still arm the detector)
XMP1 n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* reset pull-down on x: 0.84 um, rst has to pull x low against nothing (the pull-up is off)
XMN1 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second stage: 1 um stack, it sets the edge that starts the output pulse
XMP3 q_n x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 q_n x n2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_pd_tspc

* complementary output pair from one active-high internal node s: out = s after INV-INV,
* outb = NOT s after TG-INV (the always-on gate stands in for the first inverter's delay);
* two weak inverters cross-coupled between out and outb align the crossings.
.subckt dll_pd_outpair s out outb vdd vss
* P/N = 2.6 in every inverter of both paths, so that a PMOS edge on one output takes as long
* as the NMOS edge on the other (at P/N = 2 the crossings were 14 ps apart at tt)
Xa s sb vdd vss dll_pd_inv wn=0.42 wp=1.1
Xb sb out vdd vss dll_pd_inv wn=0.84 wp=2.2
XMTN s vdd st vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP s vss st vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc st outb vdd vss dll_pd_inv wn=0.84 wp=2.2
* weak keepers: L = 0.3 um, a quarter of the drive of the output inverters
Xk1 out outb vdd vss dll_pd_invw
Xk2 outb out vdd vss dll_pd_invw
.ends dll_pd_outpair

.subckt dll_pd_invw a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dll_pd_invw

* static master-slave D flop, rising edge, asynchronous clear (clr = 1, clr_n = 0 gives q = 0)
.subckt dll_pd_dffc d ck clr_n clr q vdd vss
Xc1 ck ckb vdd vss dll_pd_inv wn=0.42 wp=0.84
Xc2 ckb cki vdd vss dll_pd_inv wn=0.42 wp=0.84
* master: transparent while ck = 0
Xt1 d m ckb cki vdd vss dll_pd_tg
Xm1 m clr_n mb vdd vss dll_pd_nand2 wn=0.42 wp=0.42
Xm2 mb mf vdd vss dll_pd_invw
Xt2 mf m cki ckb vdd vss dll_pd_tg
* slave: transparent while ck = 1
Xt3 mb s cki ckb vdd vss dll_pd_tg
Xs1 s clr q vdd vss dll_pd_nor2
Xs2 q sf vdd vss dll_pd_invw
Xt4 sf s ckb cki vdd vss dll_pd_tg
.ends dll_pd_dffc

* transmission gate a-b, on while gn = 1 (gp = 0)
.subckt dll_pd_tg a b gn gp vdd vss
XMN a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP a gp b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dll_pd_tg

* y = NOT(a OR b)
.subckt dll_pd_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends dll_pd_nor2

* --- the detector ---
.subckt dll_pd ref fb en up upb dn dnb vdd vss
* input stages, identical for ref and fb: a small first inverter keeps the port load low
* (about 2 fF), the second drives the flop clock and the arming gate
Xir1 ref refb vdd vss dll_pd_inv wn=0.84 wp=1.68
Xir2 refb refi vdd vss dll_pd_inv wn=0.84 wp=1.68
Xif1 fb fbb vdd vss dll_pd_inv wn=0.84 wp=1.68
Xif2 fbb fbi vdd vss dll_pd_inv wn=0.84 wp=1.68

* The flops stay in reset until a both-low interval of ref and fb ("Analog Delay Locked Loop
* with Wide Locking Range", section II.B), so the first edges they see are the nearest pair. A
* release at an arbitrary moment of the interval raced the earlier edge.
* arming: bl_n = 0 while ref = fb = 0 (refb = fbb = 1). The gate is doubled with refb and
* fbb swapped so that both input stages carry the same load; the copy drives a dummy load
* equal to the two flop clock inputs.
Xbl refb fbb bl_n vdd vss dll_pd_nand2
Xbld fbb refb bl_nd vdd vss dll_pd_nand2
Xbldl bl_nd nc_bld vdd vss dll_pd_inv wn=0.84 wp=1.68
* en passes two static flops clocked at the end of each both-low interval (bl_n rising, the
* earlier rising input), both cleared while en = 0: arm2 is a copy of en synchronised to the
* inputs (the first flop has a whole period to settle), and it changes only just after an
* interval ends, so it is settled before the next one starts.
Xeni en en_n vdd vss dll_pd_inv wn=0.42 wp=0.84
Xa1 vdd bl_n en en_n arm1 vdd vss dll_pd_dffc
Xa2 arm1 bl_n en en_n arm2 vdd vss dll_pd_dffc
* release: set_n falls at the start of the first both-low interval with arm2 = 1, straight
* from refb and fbb (one gate), and the NAND latch holds armed = 1 until en falls; the path
* from the later falling input to the flops' release is four gates, so the release falls
* early in the interval. Doubled with refb and fbb swapped, the copy into a dummy load.
Xas arm2 refb fbb set_n vdd vss dll_pd_nand3 wn=1.26 wp=0.84
Xasd arm2 fbb refb set_nd vdd vss dll_pd_nand3 wn=1.26 wp=0.84
Xasdl set_nd nc_asd vdd vss dll_pd_inv wn=0.84 wp=0.84
Xl1 set_n arm_n armed vdd vss dll_pd_nand2 wn=0.84 wp=1.68
Xl2 en armed arm_n vdd vss dll_pd_nand2

* flops: up side clocked by ref, dn side by fb (fb late gives up)
Xfu refi rst upi_n vdd vss dll_pd_tspc
Xfd fbi rst dni_n vdd vss dll_pd_tspc
Xiu upi_n upi vdd vss dll_pd_inv wn=0.84 wp=1.68
Xid dni_n dni vdd vss dll_pd_inv wn=0.84 wp=1.68

* reset: both set => bothn falls => rst rises => both flops clear. The path itself (two
* NAND2, the flop's x and q_n, the inverter) is the reset delay: up and dn pulse at least
* 158 ps at ff (>= 100 ps asked, so no dead zone) and 283 ps at ss; an extra pair of
* inverters would add 45 ps at ff but 80 ps at ss, where the width costs offset through the
* pump's mismatch. The AND is doubled with swapped inputs, as above.
Xra upi dni bothn vdd vss dll_pd_nand2
Xrad dni upi bothnd vdd vss dll_pd_nand2
Xradl bothnd nc_rad vdd vss dll_pd_inv wn=1.68 wp=1.68
* rst drives two flops (x pull-down and precharge pull-up): 1.68 um pull-up for its rise
Xrn armed bothn rst vdd vss dll_pd_nand2 wn=1.68 wp=1.68

* outputs
Xou upi up upb vdd vss dll_pd_outpair
Xod dni dn dnb vdd vss dll_pd_outpair
.ends dll_pd
