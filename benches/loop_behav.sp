* loop_behav: the Impasta DLL's closed loop at 400 MHz on BEHAVIOURAL blocks, with the real
* logic (rtl/, dll_logic_cosim) in ngspice through d_cosim. The loop's reference: the
* transistor blocks of spice/ are swapped in one at a time by replacing a block's
* benches/behav/<block>.spice include below with spice/<block>.spice (same name and ports).
*
* Run from the repository root, after `make -f logic.mk logic-cosim` (build/logic/):
*     ngspice -b -D outdir=<run folder> benches/loop_behav.sp
* The waveforms go to <outdir>/loop_behav.txt (wrdata, one header line of names, then a time
* column and one column a vector); without -D outdir they go to the current directory, which
* must then be a run folder holding (links to) spice/, benches/ and build/. No PDK models are
* needed (no transistor block in this deck). One thread (set below).
*
* Sequence: ext_clk 400 MHz CMOS, 50 ps edges; rst_n low for the first 30 ns (12 cycles),
* then released (the logic releases it on clk_div); Vctrl starts centred (vd = 0: the logic
* resets into CENTRE with centre = 1); the register port idle (reg_we = 0) unless start_inv
* below is set; the run goes on until well after `locked` rises (tstop).
* Measures: see doc/blocks/loop_behav.md (edge error, lock time, state times).

* ----- blocks: behavioural references (swap one for spice/<block>.spice) -----
.include benches/behav/dll_bias.spice
.include benches/behav/dll_rx.spice
.include benches/behav/dll_line.spice
.include benches/behav/dll_mux16.spice
.include benches/behav/dll_cml2cmos.spice
.include benches/behav/dll_pd.spice
.include benches/behav/dll_cp.spice
.include benches/behav/dll_vctrl_buf.spice
.include benches/behav/dll_window.spice
.include benches/behav/dll_div8.spice
.include spice/dll_core.spice

* ----- models for a swapped-in transistor block (not needed while all blocks are behavioural):
* uncomment, with the corner's .temp and vdd from doc/conventions.md
* .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ----- corner and stimulus -----
.param vdd=1.8 fref=400Meg tper={1/fref} tedge=50p trst=30n tstop=2.5u
.temp 27
vdd vdd 0 {vdd}
* ext_clk: 50 ps (0-100 %) edges, 50 % duty at the vdd/2 crossings, first rise at 1 ns
vext ext_clk 0 pulse(0 {vdd} {1n - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
* rst_n: asserted from t = 0, released at trst
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})

* ----- the analog core -----
xcore ext_clk int_clk inv sel0 sel1 sel2 sel3 centre pd_en clr
+ early late lag lead alive clk_div vdd 0 dll_core
* the int_clk port's load (architecture, dll_cml2cmos row)
cload int_clk 0 50f

* ----- register port -----
* >>> MODE START INVERSION: set start_inv=1 to write MODE = 0x06 (auto-relock 1, start
* >>> inversion 1, wide mode) at the clk_div edge near 81 ns (after the logic's reset
* >>> synchroniser has released, so the write takes; the write restarts CENTRE). The lock
* >>> bench sets this where the error at 4 taps is below pi, so that the run starts above pi.
.param start_inv=0 twr0=70n twr1=90n
vwe   reg_we  0 pwl(0 0 {twr0} 0 {twr0 + 50p} {start_inv*vdd} {twr1} {start_inv*vdd} {twr1 + 50p} 0)
* MODE = 0x06: wdata[2] start inversion, wdata[1] auto-relock (its reset value)
vwd2  reg_wd2 0 {vdd}
vwd1  reg_wd1 0 {vdd}
vwd0  reg_wd0 0 0
vwdh  reg_wdh 0 0
* reg_addr = 3 (TAPS: {inv, state[2:0], sel[3:0]}) read back all run long, so the wrdata file
* carries the sequencer's state; 0 (MODE) during the write window when start_inv = 1
vaddr reg_a   0 pwl(0 {vdd} {twr0} {vdd} {twr0 + 50p} {(1 - start_inv)*vdd}
+ {twr1} {(1 - start_inv)*vdd} {twr1 + 50p} {vdd})

* ----- the logic through d_cosim -----
* analog to digital: threshold vdd/2, 10 ps
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alog_in [reg_we reg_wdh reg_wdh reg_wdh reg_wdh reg_wdh reg_wd2 reg_wd1 reg_wd0 reg_a reg_a
+ alive lead lag late early rst_n clk_div]
+ [d_reg_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a1 d_a0
+ d_alive d_lead d_lag d_late d_early d_rst_n d_clk_div] bridge_in
* din = {reg_we, reg_wdata[7:0], reg_addr[1:0], alive, lead, lag, late, early, rst_n, clk_div}
* dout = {reg_rdata[7:0], cal_fail, locked, clr, pd_en, centre, sel[3:0], inv}
* (a vector's most significant bit comes first in the instance line)
alogic [d_reg_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a1 d_a0
+ d_alive d_lead d_lag d_late d_early d_rst_n d_clk_div]
+ [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_cal_fail d_locked d_clr d_pd_en d_centre d_sel3 d_sel2 d_sel1 d_sel0 d_inv] dll_logic
* output delay 300 ps (a sky130hd flop's clock-to-output and buffer; d_cosim's default is 1 ns)
.model dll_logic d_cosim simulation="build/logic/dll_logic_cosim.so" delay=300p
* digital to analog: 0 / vdd, 20 ps edges
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
alog_out [d_cal_fail d_locked d_clr d_pd_en d_centre d_sel3 d_sel2 d_sel1 d_sel0 d_inv]
+ [cal_fail locked clr pd_en centre sel3 sel2 sel1 sel0 inv] bridge_out
alog_rd [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] bridge_out

* ----- transient -----
* keep only what is written (memory)
.save v(ext_clk) v(int_clk) v(xcore.vcp_p) v(xcore.vcp_n) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(inv) v(centre) v(pd_en) v(locked) v(cal_fail) v(clr) v(early) v(late) v(lag) v(lead)
+ v(alive) v(clk_div) v(rst_n) v(rd6) v(rd5) v(rd4)
* max step 5 ps (500 points a cycle); method trap
.options method=trap
.tran 1p {tstop} 0 5p

.control
set num_threads=1
if $?outdir
else
  set outdir = .
end
set wr_singlescale
set wr_vecnames
run
* the transient's CPU time
rusage time
let vcp_p = v(xcore.vcp_p)
let vcp_n = v(xcore.vcp_n)
wrdata $outdir/loop_behav.txt v(ext_clk) v(int_clk) vcp_p vcp_n v(sel0) v(sel1) v(sel2) v(sel3) v(inv) v(centre) v(pd_en) v(locked) v(cal_fail) v(clr) v(early) v(late) v(lag) v(lead) v(alive) v(clk_div) v(rst_n) v(rd6) v(rd5) v(rd4)
.endc
.end
