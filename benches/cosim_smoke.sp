cosim_smoke: dll_logic in ngspice through d_cosim (Verilator), bridges set to 10 ps
* Run from the repository root, after building the shared object:
*     make -f logic.mk logic-cosim
*     ngspice -b benches/cosim_smoke.sp
* What it shows: clk_div at 125 MHz (1 GHz / 8) and rst_n drive the logic; alive is held
* high and early = late = lag = lead = 0, so INVERT keeps inv = 0 and SEARCH finds no
* (1,0) at any tap count: sel walks 3..15 (taps 4..16), then FAIL (range) with cal_fail = 1
* and STATUS (reg_addr = 2) = 0x04 (cal_fail, code 0). A second reset at 1300 ns brings the outputs back.
* Prints each output's value at set times as "name = value".
*
* d_cosim vectors (rtl/dll_logic_cosim.sv): the instance lists each vector's most
* significant bit first: inputs din[17] (reg_we) .. din[0] (clk_div), outputs dout[17]
* (reg_rdata[7]) .. dout[0] (inv). Bridge and model delays are set to 10 ps: their 1 ns
* defaults are an eighth of the logic's clock period.

.param vdd=1.8

vdd vdd 0 {vdd}
* clk_div: 8 ns period, rising at 2 ns + k * 8 ns
vclk clk_div 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
* rst_n: low until 30 ns; again from 1300 ns to 1340 ns (asynchronous assert)
vrst rst_n 0 pwl(0 0 30n 0 30.05n {vdd} 1300n {vdd} 1300.05n 0 1340n 0 1340.05n {vdd})
* window samplers: alive high, the rest low
vearly early 0 0
vlate  late  0 0
vlag   lag   0 0
vlead  lead  0 0
valive alive 0 {vdd}
* register port: read STATUS (addr 2), no writes
va1  reg_a1 0 {vdd}
va0  reg_a0 0 0
vwe  reg_we 0 0
vwd  reg_wd 0 0

* analog to digital at vdd/2
a_in [reg_we reg_wd reg_wd reg_wd reg_wd reg_wd reg_wd reg_wd reg_wd reg_a1 reg_a0
+ alive lead lag late early rst_n clk_div]
+ [d_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a1 d_a0
+ d_alive d_lead d_lag d_late d_early d_rst_n d_clk] adc_vdd2
.model adc_vdd2 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* the logic: din = {reg_we, reg_wdata, reg_addr, alive, lead, lag, late, early, rst_n, clk_div}
*            dout = {reg_rdata, cal_fail, locked, clr, pd_en, centre, sel, inv}
adut [d_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a1 d_a0
+ d_alive d_lead d_lag d_late d_early d_rst_n d_clk]
+ [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_cal_fail d_locked d_clr d_pd_en d_centre d_sel3 d_sel2 d_sel1 d_sel0 d_inv] dll_logic
.model dll_logic d_cosim(simulation="build/logic/dll_logic_cosim.so" delay=10p)

* digital to analog, 0 / vdd
a_out [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_cal_fail d_locked d_clr d_pd_en d_centre d_sel3 d_sel2 d_sel1 d_sel0 d_inv]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 cal_fail locked clr pd_en centre sel3 sel2 sel1 sel0 inv]
+ dac_vdd
.model dac_vdd dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)

.control
set num_threads=1
tran 50p 1400n
let taps   = 1 + (v(sel0) + 2*v(sel1) + 4*v(sel2) + 8*v(sel3)) / 1.8
let status = (v(rd0) + 2*v(rd1) + 4*v(rd2) + 8*v(rd3) + 16*v(rd4) + 32*v(rd5) + 64*v(rd6) + 128*v(rd7)) / 1.8
let nclr   = v(clr) / 1.8
* in reset (25 ns): taps 4, centre 1, pd_en 0, cal_fail 0
meas tran taps_reset     find taps          at=25n
meas tran centre_reset   find v(centre)     at=25n
meas tran pd_en_reset    find v(pd_en)      at=25n
meas tran cal_fail_reset find v(cal_fail)   at=25n
* in SEARCH (tap counts every 56 ns from about 150 ns)
meas tran taps_300ns     find taps          at=300n
meas tran taps_600ns     find taps          at=600n
meas tran inv_600ns      find v(inv)        at=600n
* clr pulses: one at INVERT, one at SEARCH, one per tap step (12): 14
meas tran clr_time       integ nclr         from=30n to=1290n
let clr_pulses = clr_time / 8n
* after the search: FAIL (range)
meas tran taps_1200ns    find taps          at=1200n
meas tran cal_fail_1200ns find v(cal_fail)  at=1200n
meas tran centre_1200ns  find v(centre)     at=1200n
meas tran status_1200ns  find status        at=1200n
meas tran fail_at        when v(cal_fail)=0.9 rise=1
* second reset, asserted at 1300 ns with no clock edge before 1310 ns
meas tran cal_fail_1305ns find v(cal_fail)  at=1305n
meas tran taps_1305ns    find taps          at=1305n
print clr_pulses
.endc
.end
