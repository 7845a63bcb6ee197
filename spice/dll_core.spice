* dll_core: the analog blocks wired together
.subckt dll_core ext_clk int_clk inv sel0 sel1 sel2 sel3 centre pd_en clr
+ early late lag lead alive clk_div vdd vss
* This file includes no block: a deck includes every block's file, then this one.
* bias: one 20 uA current per block, and the pump's common-mode reference; ib_line stays
* unconnected (its mirror sits at vdd and draws nothing): the line's replica runs on ib_rep
xbias ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win vcm vdd vss dll_bias
* receiver: ext_clk (CMOS) to CML, optionally inverted
xrx ext_clk inv ib_rx rx_p rx_n vdd vss dll_rx
* delay line: 16 cells, replica bias inside, fed from the control buffer's Ibias reference (L5)
xline rx_p rx_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n t16_p t16_n
+ vctrl vctrlb ib_rep vdd vss dll_line
* tap selection: tap sel+1
xmux t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n t16_p t16_n
+ sel0 sel1 sel2 sel3 ib_mux mux_p mux_n vdd vss dll_mux16
* output buffer: drives the int_clk port, the PD's fb and the window's int
xc2c mux_p mux_n ib_c2c int_clk vdd vss dll_cml2cmos
* phase detector: ref = ext_clk, fb = int_clk (sign chain)
xpd ext_clk int_clk pd_en up upb dn dnb vdd vss dll_pd
* differential charge pump with its loop capacitors
xcp up upb dn dnb centre sel0 sel1 sel2 sel3 ib_cp vcm vcp_p vcp_n vdd vss dll_cp
* control buffer: vcp_p - vcp_n to the cells' tail gates, I1 + I2 constant
xbuf vcp_p vcp_n ib_buf vctrl vctrlb ib_rep vdd vss dll_vctrl_buf
* window detector and lock samplers, clocked by int_clk
xwin ext_clk int_clk vctrl vctrlb ib_win clr early late lag lead alive vdd vss dll_window
* divide-by-8 of ext_clk for the logic
xdiv ext_clk clk_div vdd vss dll_div8
* taps to the mux: the line's taps leave its bottom edge on metal 2 (t_p at the cell boundary,
* t_n 0.95 um right of it), drawn there with equal wiring on both sides. The mux's first level
* is placed in a row below that edge, one 2:1 cell under each pair of line cells, with each input
* pair's gates 2 um into the row and within 2.5 um of its pins. Each tap then has 5.5 um of metal
* 2 to go at 0.079 fF/um (a Magic extraction of a 0.14 um test wire), 0.43 fF, rounded up for
* the entry into the mux cell.
cw_t1_p t1_p vss 0.5f
cw_t1_n t1_n vss 0.5f
cw_t2_p t2_p vss 0.5f
cw_t2_n t2_n vss 0.5f
cw_t3_p t3_p vss 0.5f
cw_t3_n t3_n vss 0.5f
cw_t4_p t4_p vss 0.5f
cw_t4_n t4_n vss 0.5f
cw_t5_p t5_p vss 0.5f
cw_t5_n t5_n vss 0.5f
cw_t6_p t6_p vss 0.5f
cw_t6_n t6_n vss 0.5f
cw_t7_p t7_p vss 0.5f
cw_t7_n t7_n vss 0.5f
cw_t8_p t8_p vss 0.5f
cw_t8_n t8_n vss 0.5f
cw_t9_p t9_p vss 0.5f
cw_t9_n t9_n vss 0.5f
cw_t10_p t10_p vss 0.5f
cw_t10_n t10_n vss 0.5f
cw_t11_p t11_p vss 0.5f
cw_t11_n t11_n vss 0.5f
cw_t12_p t12_p vss 0.5f
cw_t12_n t12_n vss 0.5f
cw_t13_p t13_p vss 0.5f
cw_t13_n t13_n vss 0.5f
cw_t14_p t14_p vss 0.5f
cw_t14_n t14_n vss 0.5f
cw_t15_p t15_p vss 0.5f
cw_t15_n t15_n vss 0.5f
cw_t16_p t16_p vss 0.5f
cw_t16_n t16_n vss 0.5f
* estimated wiring until the top is drawn: a net crossing the macro is about 150 um of metal 2
* at 0.1 fF/um plus vias; local nets get nothing extra
cw_int int_clk vss 15f
cw_ext ext_clk vss 15f
cw_vctrl vctrl vss 15f
cw_vctrlb vctrlb vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
.ends dll_core
