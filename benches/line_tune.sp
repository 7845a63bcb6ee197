* line_tune: delay line + control buffer tuning curve (design review R7, R10)
*
* How it is run (by hand, from a run folder outside the repository; one ngspice at a time):
*   ngspice -b /work/main/benches/line_tune.sp                                      (tt)
*   sed -e 's/ tt$/ ss/' -e 's/^.temp 27/.temp 125/' -e 's/VDDV=1.80/VDDV=1.71/' \
*       /work/main/benches/line_tune.sp > lt_ss.sp && ngspice -b lt_ss.sp           (ss)
*   the same with ff, -40 and 1.89 for ff. (The signoff corners add res/cap high at ss and low at
*   ff; for those, swap the .lib line for the kit's files with the rescap corner.)
* Ideal CML clock (500 MHz, 0.4 V swing at vdd) into the line; ideal vcp_p/vcp_n around
* vcm = 0.80 V; ideal 20 uA into each ib. One transient per control point reads all 16 taps.
* Span: vd = +0.45 V (0 %, shortest) .. -0.45 V (100 %, longest), 11 points; each of vcp_p,
* vcp_n stays within 0.575..1.025 V. Prints per point: vd, I1 and I2 (buffer's diodes), td per
* cell = (tap16 - tap1) / 15 (mean of rising and falling edges), tap 16 single-ended swing,
* line and buffer supply currents; then td_c (vd = 0) and the ratios and slopes of each point.
.param VDDV=1.80
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /work/main/spice/dll_line.spice
.include /work/main/spice/dll_vctrl_buf.spice
.param FREQ=500e6 PER={1/FREQ} TR=60p
vddl vddl 0 {VDDV}
vddb vddb 0 {VDDV}
vinp in_p 0 pulse({VDDV-0.4} {VDDV} 0 {TR} {TR} {PER/2-TR} {PER})
vinn in_n 0 pulse({VDDV} {VDDV-0.4} 0 {TR} {TR} {PER/2-TR} {PER})
iibb vddb ibb 20u
vcm vcm 0 0.8
vdp vcp_p vcm 0
vdn vcm vcp_n 0
xbuf vcp_p vcp_n ibb vctrl vctrlb ibl vddb 0 dll_vctrl_buf
xline in_p in_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n
+ t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n t16_p t16_n
+ vctrl vctrlb ibl vddl 0 dll_line
.options method=trap
.control
set num_threads=1
save v(t1_p) v(t1_n) v(t16_p) v(t16_n) i(vddl) i(vddb) @m.xbuf.xd1.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xd2.msky130_fd_pr__nfet_01v8[id]
* span points: vd = 0.45 - 0.09 k, k = 0..10 (0 % .. 100 %)
let tdv = vector(11) * 0
let swv = vector(11) * 0
let k = 0
echo "pct  vd_V  I1_uA  I2_uA  td_ps  sw16_V  iline_mA  ibuf_uA"
while k < 11
  let vdh = (0.45 - 0.09 * k) / 2
  alter vdp dc = vdh
  alter vdn dc = vdh
  tran 10p 24n 0
  let d1 = v(t1_p) - v(t1_n)
  let d16 = v(t16_p) - v(t16_n)
  meas tran r1 when d1=0 rise=6
  meas tran r16 when d16=0 rise=6
  meas tran f1 when d1=0 fall=6
  meas tran f16 when d16=0 fall=6
  meas tran smax max v(t16_p) from=20n to=24n
  meas tran smin min v(t16_p) from=20n to=24n
  meas tran il avg i(vddl) from=20n to=24n
  meas tran ib avg i(vddb) from=20n to=24n
  meas tran i1 avg @m.xbuf.xd1.msky130_fd_pr__nfet_01v8[id] from=20n to=24n
  meas tran i2 avg @m.xbuf.xd2.msky130_fd_pr__nfet_01v8[id] from=20n to=24n
  let td = ((r16 - r1) + (f16 - f1)) / 30 * 1e12
  let sw = smax - smin
  let i1u = i1 * 1e6
  let i2u = i2 * 1e6
  let ilm = -il * 1e3
  let ibu = -ib * 1e6
  set tds = "$&td"
  set sws = "$&sw"
  set row = "$&i1u  $&i2u  $&td  $&sw  $&ilm  $&ibu"
* bookkeeping vectors live in the const plot (each tran opens a new plot)
  setplot const
  let tdv[k] = $tds
  let swv[k] = $sws
  let pct = k * 10
  let vdk = 0.45 - 0.09 * k
  echo "$&pct  $&vdk  $row"
  let k = k + 1
end
let tdc = tdv[5]
echo "td_c_ps = $&tdc"
echo "pct  td/td_c  dtd/dvd_ps_per_V (centred; ends one-sided)"
let k = 0
while k < 11
  let ratio = tdv[k] / tdc
  if k = 0
    let slope = (tdv[1] - tdv[0]) / 0.09
  else
    if k = 10
      let slope = (tdv[10] - tdv[9]) / 0.09
    else
      let slope = (tdv[k+1] - tdv[k-1]) / 0.18
    end
  end
  let pct = k * 10
  echo "$&pct  $&ratio  $&slope"
  let k = k + 1
end
let swmin = vecmin(swv)
let swmax = vecmax(swv)
echo "sw16_min_V = $&swmin"
echo "sw16_max_V = $&swmax"
quit
.endc
.end
