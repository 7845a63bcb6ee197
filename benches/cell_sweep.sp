* cell_sweep: one delay cell, I1 / Ibias swept at fixed Ibias = 100 uA (design review R7)
*
* How it is run (by hand, from a run folder outside the repository):
*   ngspice -b /work/main/benches/cell_sweep.sp                                   (tt)
*   sed -e 's/ tt$/ ss/' -e 's/^.temp 27/.temp 125/' -e 's/VDDV=1.80/VDDV=1.71/' \
*       /work/main/benches/cell_sweep.sp > cs_ss.sp && ngspice -b cs_ss.sp        (ss)
*   the same with ff, -40 and 1.89 for ff.
*   (The signoff corners add res/cap high at ss and low at ff; the figures in doc/blocks/line.md
*   were run with the kit's files for those, through the same deck with the .lib line swapped.)
* Where a cell latches, its delay measure fails and the printed td is meaningless: read the swing.
* It prints, per I1 share: the cell's delay (differential zero crossings, mean of both edges),
* the single-ended swing of its output and of the next cell's output, at 500 MHz.
* A cell "switches" when its output swing is >= 90 % of 0.4 V (0.36 V). Result (R7): see
* doc/blocks/line.md; the clamp is about I1 = 0.55-0.58 Ibias, and at 0.65 Ibias the cells latch
* (tt, ff) or swing 0.31 V (ss).
* Chain: ideal CML source -> shaper cell -> DUT cell -> next cell -> load cell, each output with
* the line's 10 fF tap wire estimate; vctrl/vctrlb from diode-connected tail copies (the
* buffer's job in the product) fed by ideal currents I2 = Ibias - I1 and I1.
.param VDDV=1.80
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /work/main/spice/dll_line.spice
.param FREQ=500e6 PER={1/FREQ} TR=60p
vdd vdd 0 {VDDV}
vss vss 0 0
* ideal CML clock: high vdd, low vdd - 0.4
vinp in_p 0 pulse({VDDV-0.4} {VDDV} 0 {TR} {TR} {PER/2-TR} {PER})
vinn in_n 0 pulse({VDDV} {VDDV-0.4} 0 {TR} {TR} {PER/2-TR} {PER})
* bias: ib 20 uA; control currents into tail copies
iib vdd ib 20u
i2 vdd vctrl 100u
i1 vdd vctrlb 0
XD2 vctrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XD1 vctrlb vctrlb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xrep ib vbp vdd vss dll_replica_bias
xa in_p in_n a_p a_n vctrl vctrlb vbp vdd vss dll_delay_cell
xb a_p a_n b_p b_n vctrl vctrlb vbp vdd vss dll_delay_cell
xc b_p b_n c_p c_n vctrl vctrlb vbp vdd vss dll_delay_cell
xd c_p c_n d_p d_n vctrl vctrlb vbp vdd vss dll_delay_cell
ca1 a_p 0 10f
ca2 a_n 0 10f
cb1 b_p 0 10f
cb2 b_n 0 10f
cc1 c_p 0 10f
cc2 c_n 0 10f
cd1 d_p 0 10f
cd2 d_n 0 10f
.options method=trap
.control
set num_threads=1
let x = 0
echo "share  I1_uA  td_ps  swing_dut_V  swing_next_V  vbp_V"
while x < 0.701
  let i1v = 100e-6 * x
  let i2v = 100e-6 - i1v
  alter i1 dc = i1v
  alter i2 dc = i2v
  tran 5p 20n 10n
  let da = v(a_p) - v(a_n)
  let db = v(b_p) - v(b_n)
  let dc = v(c_p) - v(c_n)
  meas tran tr1 when da=0 rise=3
  meas tran tr2 when db=0 rise=3
  meas tran tf1 when da=0 fall=3
  meas tran tf2 when db=0 fall=3
  meas tran bmax max b_p
  meas tran bmin min b_p
  meas tran cmax max c_p
  meas tran cmin min c_p
  meas tran vb avg v(vbp)
  let td = 0.5 * ((tr2 - tr1) + (tf2 - tf1)) * 1e12
  let sb = bmax - bmin
  let sc = cmax - cmin
  echo "$&x  $&i1v  $&td  $&sb  $&sc  $&vb"
  let x = x + 0.05
end
quit
.endc
.end
