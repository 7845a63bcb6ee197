* pump: dll_cp alone, pulsed Icp and up/dn mismatch over the span, one corner a run
.title pump
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_cp.spice

* reference and common mode
* An ideal 20 uA stands in for ib_cp, so that the figures are the pump's own; the bias's
* spread has its own rows. vcm is the bias's nominal 4/9 vdd.
vdd vdd 0 {vdd}
iref vdd ib 20u
vvcm vcm 0 {4/9*vdd}

* pulse trains at 400 MHz
* 500 ps pulses with 40 ps edges start 0.5 ns into each 2.5 ns cycle. Cycle k starts at
* 100 ns + k x 2.5 ns: DN for k = 0..27, UP for 28..83, DN for 84..111, which carries vd from 0
* to about -0.5 V, then to about +0.5 V and back. Then UP for 112..131, UP and DN alternating
* for 132..171 (as near lock), DN for 172..211 and alternating again for 212..251.
.param tc=2.5n tr=40p t0=100.5n
vclk clk 0 pulse(0 1 {t0} {tr} {tr} {500p-tr} {tc})
vodd odd 0 pulse(0 1 {t0+tc} {tr} {tr} {500p-tr} {2*tc})
veven even 0 pulse(0 1 {t0} {tr} {tr} {500p-tr} {2*tc})
vdnon dn_on 0 pwl(0 0 100n 0 100.1n 1 170n 1 170.1n 0 310n 0 310.1n 1 380n 1 380.1n 0
+ 530n 0 530.1n 1 630n 1 630.1n 0)
vupon up_on 0 pwl(0 0 170n 0 170.1n 1 310n 1 310.1n 0 380n 0 380.1n 1 430n 1 430.1n 0)
valton alt_on 0 pwl(0 0 430n 0 430.1n 1 530n 1 530.1n 0 630n 0 630.1n 1 730n 1 730.1n 0)
bup up 0 v = {vdd} * (v(clk) * v(up_on) + v(even) * v(alt_on))
bdn dn 0 v = {vdd} * (v(clk) * v(dn_on) + v(odd) * v(alt_on))
bupb upb 0 v = {vdd} - v(up)
bdnb dnb 0 v = {vdd} - v(dn)
vctr centre 0 pwl(0 {vdd} 99.9n {vdd} 100n 0)
xcp up upb dn dnb centre ib vcm vp vn vdd 0 dll_cp

* twin of one loop capacitor, charged by an ideal 40 uA from 10 to 20 ns
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rct ct 0 1T
ict 0 ct pwl(0 0 10n 0 10.01n 40u 20n 40u 20.01n 0)

.control
set num_threads=1
tran 5p 735n 0 20p
meas tran vct1 find v(ct) at=11n
meas tran vct2 find v(ct) at=19n
let cap = 40u*8n/(vct2 - vct1)
let loop_cap_pf = cap*1e12
echo "loop_cap_pf = $&loop_cap_pf"

* vd between pulses
let vd = v(vp) - v(vn)
let nk = 253
let vdk = vector(nk)
let k = 0
while k < nk
  let tk = 100.25n + k*2.5n
  meas tran vdtmp find vd at=$&tk
  let vdk[k] = vdtmp
  let k = k + 1
end
let dv = vdk[1,252] - vdk[0,251]
let vmid = (vdk[1,252] + vdk[0,251])/2
let icpk = abs(dv)*cap/(2*500p)
let kk = vector(252)
let isup = (kk ge 28) * (kk lt 84)
let isdn = (kk lt 28) + (kk ge 84) * (kk lt 112)

* the sign of every pulse
let up_step_min_mv = vecmin(dv[28,83])*1e3
let dn_step_max_mv = vecmax(dv[0,27])*1e3
echo "up_step_min_mv = $&up_step_min_mv"
echo "dn_step_max_mv = $&dn_step_max_mv"

* bands of vd
* centre |vd| < 0.1 V, and the span's outer parts 0.2..0.4 V either side
let bc = abs(vmid) lt 0.1
let bh = (vmid gt 0.2) * (vmid le 0.4)
let bl = (vmid lt -0.2) * (vmid ge -0.4)
let spn = abs(vmid) le 0.4
let iupc = mean(icpk*isup*bc)/mean(isup*bc)
let idnc = mean(icpk*isdn*bc)/mean(isdn*bc)
let iuph = mean(icpk*isup*bh)/mean(isup*bh)
let idnh = mean(icpk*isdn*bh)/mean(isdn*bh)
let iupl = mean(icpk*isup*bl)/mean(isup*bl)
let idnl = mean(icpk*isdn*bl)/mean(isdn*bl)
let mmc = (iupc - idnc)/((iupc + idnc)/2)*100
let mmh = (iuph - idnh)/((iuph + idnh)/2)*100
let mml = (iupl - idnl)/((iupl + idnl)/2)*100
let icp_ua = (iupc + idnc)/2*1e6
let icp_up_ua = iupc*1e6
let icp_dn_ua = idnc*1e6
echo "icp_ua = $&icp_ua"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_centre_pct = $&mmc"
echo "mismatch_high_pct = $&mmh"
echo "mismatch_low_pct = $&mml"
let mms = vector(3)
let mms[0] = abs(mmc)
let mms[1] = abs(mmh)
let mms[2] = abs(mml)
let mismatch_max_pct = vecmax(mms)
echo "mismatch_max_pct = $&mismatch_max_pct"

* alternating pulses near either end of the span
* the first ten cycles of each alternating stretch are left out
let iseven = (kk/2 - floor(kk/2)) lt 0.25
let isodd = 1 - iseven
let wa = (kk ge 142) * (kk lt 172)
let wb = (kk ge 222) * (kk lt 252)
let iupa = mean(icpk*wa*iseven)/mean(wa*iseven)
let idna = mean(icpk*wa*isodd)/mean(wa*isodd)
let iupb = mean(icpk*wb*iseven)/mean(wb*iseven)
let idnb = mean(icpk*wb*isodd)/mean(wb*isodd)
let alt_mismatch_high_pct = (iupa - idna)/((iupa + idna)/2)*100
let alt_mismatch_low_pct = (iupb - idnb)/((iupb + idnb)/2)*100
let alt_vd_high_v = vdk[157]
let alt_vd_low_v = vdk[237]
echo "alt_mismatch_high_pct = $&alt_mismatch_high_pct"
echo "alt_mismatch_low_pct = $&alt_mismatch_low_pct"
echo "alt_vd_high_v = $&alt_vd_high_v"
echo "alt_vd_low_v = $&alt_vd_low_v"

* least pulse current over the span, % of the centre band's, each direction
let big = 1
let upmin = vecmin(icpk*isup*spn + big*(1 - isup*spn))
let dnmin = vecmin(icpk*isdn*spn + big*(1 - isdn*spn))
let spans = vector(2)
let spans[0] = upmin/iupc*100
let spans[1] = dnmin/idnc*100
let span_current_min_pct = vecmin(spans)
echo "span_current_min_pct = $&span_current_min_pct"

* how far the pulses carried vd: the bands must have been crossed
let vd_reach_low_v = vecmin(vdk)
let vd_reach_high_v = vecmax(vdk)
echo "vd_reach_low_v = $&vd_reach_low_v"
echo "vd_reach_high_v = $&vd_reach_high_v"
.endc
.end
