* dll_vctrl_buf: vd = vcp_p - vcp_n to the delay cells' tail gates, I1 + I2 = Ibias (100 uA tt).
* A degenerated, deliberately unequal nmos pair steers Ia (gate vcp_n) into I1, less a fixed
* Ioff; the other branch (gate vcp_p) goes to vdd. A fixed mirror sources Ibias into vctrl, from
* which a copy of I1 is taken, so I2 = Ibias - I1 (one mirror error each, not the pair's):
*   I1 = Ia - Ioff, from ~0.07-0.12 Ibias at the short end (vd = +0.45 V; clamp at 0 just beyond)
*   to 0.52-0.58 Ibias at the long end (vd = -0.45 V, soft); I1 + I2 = Ibias.
* vd up => Ia down => I1 down => shorter delay (sign chain, architecture section 1).
* Clamp: the largest I1 at which a cell still switches at >= 90 % of 0.4 V at 500 MHz at ss and
* ff is about 0.55-0.58 Ibias (cell_sweep, R7); 0.65 Ibias latches at tt and ff. Span: vd = -0.45..+0.45 V, so
* each of vcp_p, vcp_n stays within 0.575..1.025 V.
* vctrl / vctrlb are diode-connected copies of the cells' tails (geometry in spice/dll_line.spice):
*   I2 tail nfet_01v8 W=4 L=1, I1 tail nfet_01v8 W=2 L=1.
* Pole (vd to vctrlb / vctrl, 17 cells attached, run pole.sp): at vd = 0 79-134 / 53-85 MHz
* over corners; at the short end (I1 ~ 7-12 uA) 31-35 MHz. Target >= 125 MHz: NOT MET
* (doc/notes/line-buffer-pole.md).
.subckt dll_vctrl_buf vcp_p vcp_n ib vctrl vctrlb vdd vss
* reference device of every ib port (conventions): 20 uA
XB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* low-overdrive copy of the reference for the tails: at the reference's 10 uA/um the tails
* would need 0.24 V, and the pair's sources sit at only ~0.14-0.3 V (vcp ~0.8 V, lvt Vgs ~0.5 V);
* ib -> 20 uA -> pmos mirror -> 20 uA into a 4x wider diode: Vdsat ~0.1 V
XB1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XB3 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XB4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
* tails, unequal: Ta = 50 uA under the I1 side, Tb = 19 uA under the other (W ratio / 8 x 20 uA);
* Ia runs from 0 to Ta + Tb = 69 uA, less Ioff: I1 from 0 to 59 uA at most, 55-57 uA at the span's
* long end (vd = -0.45 V), where the other device is nearly off (soft, concave top)
XT1 sa nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
XT2 sb nb vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1
* steering pair, deliberately unequal. XP1 (I1 side): lvt, wide, 0.5 um long: low, nearly
* constant Vgs (~0.5 V) leaves the tails' drains 0.05-0.2 V at the short end (tails in triode at
* ss there: I1 floors at 12 uA instead of 7-9). XP2: lvt, W/L = 1/4,
* square law: its current grows with vd as (vd - V0)^2, so I1 = Ta + Tb - Ioff - I(XP2) rises
* steeply from the short end and flattens toward the long end. That bend offsets the cell's
* delay-versus-I1 curve, which is steep near the latch (cell_sweep), so delay is near linear in vd.
XP1 da vcp_n sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XP2 vdd vcp_p sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
* degeneration: xhigh_po, ~12.5 kohm (2 kohm/sq x 3.5 / 0.69 plus heads); Tb x R shifts the point
* where XP2 turns off to the span's long end
XR1 sa sb vss sky130_fd_pr__res_xhigh_po_0p69 l=3.5
* Ioff = 10 uA into the I1 mirror's input: I1 = Ia - Ioff, clamped at 0 by the mirror itself
XOFF da pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
* I1 mirror 1:1, lvt, W = 16 / L = 2: at W = 4 / L = 1 its diode needed Vsg 1.16 V at ss and
* 58 uA, which left the output device (drain at vctrlb ~1.13 V) in triode: -11 % of I1
XPD1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPM1 vctrlb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
* pmos copies of ib at L = 2 um and ~1.25 uA/um (low Vsg): at W = 2, L = 1 the Vds difference
* between the pb diode and XPF cost 7 % of Ibias at ss (doc/notes/line-buffer-headroom.md);
* W = 15.7 trims I1 + I2 to 99-102 uA over the span and corners
* I2 = Ibias - I1 by construction: a fixed 100 uA (5 x the pmos reference) into vctrl, less a
* copy of I1 taken by a device of the I1 tail's geometry on vctrlb; the rest runs in the I2 diode
XPF vctrl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.7 l=2 m=5
XS1 vctrl vctrlb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* diode-connected copies of the cells' tails: each cell's tails mirror I1 and I2 1:1
XD1 vctrlb vctrlb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 vctrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends dll_vctrl_buf
