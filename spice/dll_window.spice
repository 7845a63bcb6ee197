* dll_window: window detector and lock samplers

* dll_delay_cell and dll_replica_bias; ngspice keeps the first definition, so a deck that also
* includes the line's file reads them once
.include dll_line.spice

* ------------------------------------------------------------------------------------------
* Helper gates (prefixed dll_window_ so they cannot collide with other blocks)
* ------------------------------------------------------------------------------------------
.subckt dll_window_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dll_window_inv

* y = NOT(a AND b); a next to the output
.subckt dll_window_nand2 a b y vdd vss wn=0.84 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dll_window_nand2

* ------------------------------------------------------------------------------------------
* dll_window_c2l: CMOS to CML at 25 uA (tail 1.25 x ib). Gate drives: in_p through INV-INV,
* in_n through the first INV alone (one gate earlier; the same in both converters, so it
* cancels). Loads are the replica's quarter-cell (lvt W=1 L=0.35 on vbp + lvt W=0.5 L=0.35
* diode per side), so vbp gives the line's 0.4 V swing at 25 uA. Input pair lvt W = 1 um:
* steers 25 uA fully with CMOS gate drive.
* ------------------------------------------------------------------------------------------
.subckt dll_window_c2l a out_p out_n ib vbp vdd vss
Xi0 a ab vdd vss dll_window_inv wn=0.42 wp=0.84
Xi1 ab at vdd vss dll_window_inv wn=0.42 wp=0.84
XM1 out_n at t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 out_p ab t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT t ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XML1 out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 out_p out_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML3 out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 out_n out_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dll_window_c2l

* ------------------------------------------------------------------------------------------
* dll_window_cbuf: CML buffer ahead of each l2c, two in a row, 25 uA each with the c2l's
* quarter-cell loads. The l2c's delay grows with its input's slope, and the replica cell's
* output is about twice as slow as the c2l's and swings 0.43..0.50 V over the corners: fed
* straight in, e2's converter ran 27 ps ahead of e0's at ff and 36 ps behind at ss. Two gain
* stages give every converter the same edge. Pair lvt W = 4 (the line cell's input pair):
* full steering within about 0.15 V of input, and the replica cell sees a line cell's load.
* ------------------------------------------------------------------------------------------
.subckt dll_window_cbuf in_p in_n out_p out_n ib vbp vdd vss
XM1 out_n in_p t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 out_p in_n t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT t ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XML1 out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 out_p out_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML3 out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 out_n out_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dll_window_cbuf

* ------------------------------------------------------------------------------------------
* dll_window_l2c: CML to CMOS at 30 uA. lvt source followers (5 uA each) take the common mode
* from vdd - 0.2 V down by one Vgs, so the nmos pair (20 uA) stays in saturation under its
* pmos mirror; o rises with in_p; INV (minimum) then INV (4x, for the pin load of c0) to y.
* Three of these run in the block; the paths match, so their speed sets the latency, and the
* pair's current sets how far the falling edge lags the rising one (which moves early's
* T/2 boundary) and how much the delay depends on the input's slope (which moves W over the
* corners): a 10 uA pair lagged by 115 ps (tt), and W grew 7.6 % from tt to ss against
* td_c's 3.4 % (20 uA: 31 ps, 6.7 %).
* ------------------------------------------------------------------------------------------
.subckt dll_window_l2c in_p in_n y ib vdd vss
XF1 vdd in_p lp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 vdd in_n ln vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT1 lp ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFT2 ln ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1 m lp t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 o ln t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 m m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 o m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi0 o ob vdd vss dll_window_inv wn=0.42 wp=0.84
Xi1 ob y vdd vss dll_window_inv wn=1.68 wp=3.36
.ends dll_window_l2c

* ------------------------------------------------------------------------------------------
* dll_window_dly: delta. A current-starved inverter: its pull-down runs through an nfet mirror
* of ib (W = ws, L = 1; ws = 3 in the block: 30 uA while it discharges, no static current), so
* the rising input edge becomes a falling ramp on r, about C_r x vdd/2 / 30 uA; an inverter
* restores y (rising with a). Only rising edges of e0 and c0 are timed by the samplers, so only
* that edge is starved. Nothing but the restoring inverter hangs on r (window-alive-pulse note).
* ------------------------------------------------------------------------------------------
.subckt dll_window_dly a y r ib vdd vss ws=3
XP r a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN r a s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS s ib vss vss sky130_fd_pr__nfet_01v8 w={ws} l=1 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
Xo r y vdd vss dll_window_inv wn=0.84 wp=1.68
.ends dll_window_dly

* ------------------------------------------------------------------------------------------
* dll_window_saff: sense-amplifier flop (StrongARM latch + NAND SR latch), no pin buffers.
* sn falls on clk rise when d > db, rn when db > d; both precharged high while clk is low, so
* the NAND latch holds q between rising edges (static output). d and db are CMOS (db from one
* inverter of d). Clock pin: about 4 um of gate; data pins 1 um lvt.
* ------------------------------------------------------------------------------------------
.subckt dll_window_saff clk d db q qb vdd vss
XMT tl clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1 n1 d tl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 n2 db tl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 sn rn n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 rn sn n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 rn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq sn qb q vdd vss dll_window_nand2
Xqb rn q qb vdd vss dll_window_nand2
.ends dll_window_saff

* ------------------------------------------------------------------------------------------
* the block
* ------------------------------------------------------------------------------------------
.subckt dll_window ext int vctrl vctrlb ib clr early late lag lead alive vdd vss
+ cw=3.2 ng=2 wsd=3 wsc=2.8 wd0n=5.1 wd0p=9.1 wd2n=5.5 wd2p=7.6 wd1n=0.5 wd1p=2.5
* the line's replica bias: its diode on ib is this block's reference device, every current
* here is mirrored from it, and its vbp biases the replica cell and every CML load here
Xrb ib vbp vdd vss dll_replica_bias
* bias decoupling: every converter's tail and load hangs on ib and vbp, so the int path's
* edges would kick them while ext's are in flight (adding these moved W by 26 ps and early's
* zero by 15 ps at ff, window bench)
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* input converters, identical
Xce ext ext_p ext_n ib vbp vdd vss dll_window_c2l
Xci int int_p int_n ib vbp vdd vss dll_window_c2l

* ext side: direct, and through the line's own cell (extClkD), so that W tracks td_c. The line
* bench reads e0 and e2: keep those nodes.
Xbe0a ext_p ext_n ea_p ea_n ib vbp vdd vss dll_window_cbuf
Xbe0b ea_p ea_n eb_p eb_n ib vbp vdd vss dll_window_cbuf
Xle0 eb_p eb_n e0 ib vdd vss dll_window_l2c
Xcw ext_p ext_n ew_p ew_n vctrl vctrlb vbp vdd vss dll_delay_cell
Xbe2a ew_p ew_n wa_p wa_n ib vbp vdd vss dll_window_cbuf
Xbe2b wa_p wa_n wb_p wb_n ib vbp vdd vss dll_window_cbuf
Xle2 wb_p wb_n e2 ib vdd vss dll_window_l2c
* added load on the replica cell: W = 1.25..1.5 td_c
XCw1 ew_p vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
XCw2 ew_n vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
XGw1 vss ew_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={ng}
XGw2 vss ew_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={ng}

* int side: direct, and a dummy of the replica cell's input (its input pair on a small tail,
* drains on vdd), so int_p/n carry about the load of ext_p/n at a fifth of the cell's current
Xbi0a int_p int_n ca_p ca_n ib vbp vdd vss dll_window_cbuf
Xbi0b ca_p ca_n cb_p cb_n ib vbp vdd vss dll_window_cbuf
Xli0 cb_p cb_n c0 ib vdd vss dll_window_l2c
XDM1 vdd int_p dms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDM2 vdd int_n dms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDMT dms vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delta: e1 = e0 + delta (lag's data), c1 = c0 + delta (lead's clock). The lead side's element
* is starved harder (wsc < wsd): with equal elements lead's threshold came out about 35 ps
* nearer zero than lag's (window bench, tt). wsc = 2.8, not 2.6: once the buffer's clamp moved
* td_c, lead's threshold read 160.3 ps at ss (doc/notes/window-after-clamp.md)
Xde e0 e1 re ib vdd vss dll_window_dly ws={wsd}
Xdc c0 c1 rc ib vdd vss dll_window_dly ws={wsc}

* complements for the flops' db pins
Xb0 e0 e0b vdd vss dll_window_inv
Xb1 e1 e1b vdd vss dll_window_inv
Xb2 e2 e2b vdd vss dll_window_inv

* samplers
Xfe c0 e0 e0b early nc_e vdd vss dll_window_saff
Xfl c0 e2 e2b late nc_l vdd vss dll_window_saff
Xfg c0 e1 e1b lag nc_g vdd vss dll_window_saff
Xfd c1 e0 e0b nc_d lead vdd vss dll_window_saff

* pin-load equalisation: c0 drives 3 flop clocks, a delta element and alive's gate; e0 and e2
* get dummy gates to the same load (nfet + pfet, source and drain on their rail); e1 (flop data
* + inverter) is made up to c1's load (one flop clock + alive's inverter). e0 carries more than
* c0's load: with ext_clk from its driver and int_clk from the output buffer, early's zero sat
* 30 ps early at tt, 17 ps ahead of the PD's (window bench); the extra gate delays e0 toward it
* (5.1 / 9.1 um, not 5.6 / 10, since the buffer's clamp moved td_c: early's zero came 10 ps
* nearer the PD's at ss, doc/notes/window-after-clamp.md)
XQe0n vss e0 vss vss sky130_fd_pr__nfet_01v8 w={wd0n} l=0.15 ad={0.29*wd0n} as={0.29*wd0n} pd={2*(wd0n+0.29)} ps={2*(wd0n+0.29)}
XQe0p vdd e0 vdd vdd sky130_fd_pr__pfet_01v8 w={wd0p} l=0.15 ad={0.29*wd0p} as={0.29*wd0p} pd={2*(wd0p+0.29)} ps={2*(wd0p+0.29)}
XQe2n vss e2 vss vss sky130_fd_pr__nfet_01v8 w={wd2n} l=0.15 ad={0.29*wd2n} as={0.29*wd2n} pd={2*(wd2n+0.29)} ps={2*(wd2n+0.29)}
XQe2p vdd e2 vdd vdd sky130_fd_pr__pfet_01v8 w={wd2p} l=0.15 ad={0.29*wd2p} as={0.29*wd2p} pd={2*(wd2p+0.29)} ps={2*(wd2p+0.29)}
XQe1n vss e1 vss vss sky130_fd_pr__nfet_01v8 w={wd1n} l=0.15 ad={0.29*wd1n} as={0.29*wd1n} pd={2*(wd1n+0.29)} ps={2*(wd1n+0.29)}
XQe1p vdd e1 vdd vdd sky130_fd_pr__pfet_01v8 w={wd1p} l=0.15 ad={0.29*wd1p} as={0.29*wd1p} pd={2*(wd1p+0.29)} ps={2*(wd1p+0.29)}

* alive: pulled set through c0 (int's converted edge) in series with c1b (c1 inverted: int's
* edge delayed by delta), a pulse of about delta after each int rise; clr = 1 clears it and
* blocks the set. A stopped int (high or low) never sets it. Weak keeper (L = 1): static.
Xcb clr clrb vdd vss dll_window_inv
Xc1b c1 c1b vdd vss dll_window_inv
XAN1 aqn clrb an1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAN2 an1 c1b an2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAN3 an2 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAP aqn clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoa aqn alive vdd vss dll_window_inv wn=0.84 wp=1.68
XKN aqn alive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP aqn alive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dll_window
