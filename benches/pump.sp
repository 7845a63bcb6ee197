* pump: dll_cp alone at 400 MHz: Icp of every code, up/dn mismatch over the span, common mode
.title pump
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_cp.spice

* reference and common mode
* An ideal 20 uA stands in for ib_cp, so that the figures are the pump's own; the bias's
* spread has its own rows. vcm is the bias's nominal 4/9 vdd.
vdd vdd 0 {vdd}
iref vdd ib 20u
vvcm vcm 0 {4/9*vdd}

* pulse trains
* Cycle k starts at 100 ns + k x 2.5 ns and its pulses 0.5 ns later (40 ps edges).
*   k 0-163, code 3 (4 taps, the largest Icp), 200 ps pulses (about 36 mV of vd each):
*     DN 0-13, UP 14-41, DN 42-55 (0 to -0.5 V, to +0.5 V and back), UP 56-67, UP and DN
*     alternating 68-97 (at about +0.43 V, as near lock), DN 98-121, alternating 122-151
*     (about -0.43 V), UP 152-163
*   k 164-243, code 3, UP and DN together for 220 ps every cycle (the PD's reset pulses at
*     lock), the common mode kicked 100 mV up just before 164 and down just before 204
*   k 244-303 code 15 (16 taps), centred for 20 cycles, then 40 cycles of reset pulses, in
*     which the P trim settles; 304-403, 500 ps pulses (about 20 mV each): DN 304-328,
*     UP 329-378, DN 379-403
*   k 404 + 56 i, i = 0..15: code 15 - i, centred for 48 cycles, then 4 UP and 4 DN pulses of
*     500 ps
.param tc=2.5n tr=40p t0=100.5n
v2 c2 0 pulse(0 1 {t0} {tr} {tr} {200p-tr} {tc})
v5 c5 0 pulse(0 1 {t0} {tr} {tr} {500p-tr} {tc})
vr cr 0 pulse(0 1 {t0} {tr} {tr} {220p-tr} {tc})
veven2 e2 0 pulse(0 1 {t0} {tr} {tr} {200p-tr} {2*tc})
vodd2 o2 0 pulse(0 1 {t0+tc} {tr} {tr} {200p-tr} {2*tc})
* segment enables, switched at the start of a cycle while every pulse is low
ven_d2 en_d2 0 pwl(0 0 100.0n 0 100.1n 1 135.0n 1 135.1n 0 205.0n 0 205.1n 1 240.0n 1 240.1n 0
+ 345.0n 0 345.1n 1 405.0n 1 405.1n 0)
ven_u2 en_u2 0 pwl(0 0 135.0n 0 135.1n 1 205.0n 1 205.1n 0 240.0n 0 240.1n 1 270.0n 1 270.1n 0
+ 480.0n 0 480.1n 1 510.0n 1 510.1n 0)
ven_a2 en_a2 0 pwl(0 0 270.0n 0 270.1n 1 345.0n 1 345.1n 0 405.0n 0 405.1n 1 480.0n 1 480.1n 0)
ven_r en_r 0 pwl(0 0 510.0n 0 510.1n 1 710.0n 1 710.1n 0 760.0n 0 760.1n 1 860.0n 1 860.1n 0)
ven_d5 en_d5 0 pwl(0 0 860.0n 0 860.1n 1 922.5n 1 922.6n 0 1047.5n 0 1047.6n 1 1110.0n 1
+ 1110.1n 0 1240.0n 0 1240.1n 1 1250.0n 1 1250.1n 0 1380.0n 0 1380.1n 1 1390.0n 1 1390.1n 0
+ 1520.0n 0 1520.1n 1 1530.0n 1 1530.1n 0 1660.0n 0 1660.1n 1 1670.0n 1 1670.1n 0 1800.0n 0
+ 1800.1n 1 1810.0n 1 1810.1n 0 1940.0n 0 1940.1n 1 1950.0n 1 1950.1n 0 2080.0n 0 2080.1n 1
+ 2090.0n 1 2090.1n 0 2220.0n 0 2220.1n 1 2230.0n 1 2230.1n 0 2360.0n 0 2360.1n 1 2370.0n 1
+ 2370.1n 0 2500.0n 0 2500.1n 1 2510.0n 1 2510.1n 0 2640.0n 0 2640.1n 1 2650.0n 1 2650.1n 0
+ 2780.0n 0 2780.1n 1 2790.0n 1 2790.1n 0 2920.0n 0 2920.1n 1 2930.0n 1 2930.1n 0 3060.0n 0
+ 3060.1n 1 3070.0n 1 3070.1n 0 3200.0n 0 3200.1n 1 3210.0n 1 3210.1n 0 3340.0n 0 3340.1n 1
+ 3350.0n 1 3350.1n 0)
ven_u5 en_u5 0 pwl(0 0 922.5n 0 922.6n 1 1047.5n 1 1047.6n 0 1230.0n 0 1230.1n 1 1240.0n 1
+ 1240.1n 0 1370.0n 0 1370.1n 1 1380.0n 1 1380.1n 0 1510.0n 0 1510.1n 1 1520.0n 1 1520.1n 0
+ 1650.0n 0 1650.1n 1 1660.0n 1 1660.1n 0 1790.0n 0 1790.1n 1 1800.0n 1 1800.1n 0 1930.0n 0
+ 1930.1n 1 1940.0n 1 1940.1n 0 2070.0n 0 2070.1n 1 2080.0n 1 2080.1n 0 2210.0n 0 2210.1n 1
+ 2220.0n 1 2220.1n 0 2350.0n 0 2350.1n 1 2360.0n 1 2360.1n 0 2490.0n 0 2490.1n 1 2500.0n 1
+ 2500.1n 0 2630.0n 0 2630.1n 1 2640.0n 1 2640.1n 0 2770.0n 0 2770.1n 1 2780.0n 1 2780.1n 0
+ 2910.0n 0 2910.1n 1 2920.0n 1 2920.1n 0 3050.0n 0 3050.1n 1 3060.0n 1 3060.1n 0 3190.0n 0
+ 3190.1n 1 3200.0n 1 3200.1n 0 3330.0n 0 3330.1n 1 3340.0n 1 3340.1n 0)

bup up 0 v = {vdd} * (v(c2)*v(en_u2) + v(e2)*v(en_a2) + v(cr)*v(en_r) + v(c5)*v(en_u5))
bdn dn 0 v = {vdd} * (v(c2)*v(en_d2) + v(o2)*v(en_a2) + v(cr)*v(en_r) + v(c5)*v(en_d5))
bupb upb 0 v = {vdd} - v(up)
bdnb dnb 0 v = {vdd} - v(dn)
vctr centre 0 pwl(0 {vdd} 99.9n {vdd} 100.0n 0 710.0n 0 710.1n {vdd} 760.0n {vdd} 760.1n 0
+ 1110.0n 0 1110.1n {vdd} 1230.0n {vdd} 1230.1n 0 1250.0n 0 1250.1n {vdd} 1370.0n {vdd} 1370.1n
+ 0 1390.0n 0 1390.1n {vdd} 1510.0n {vdd} 1510.1n 0 1530.0n 0 1530.1n {vdd} 1650.0n {vdd}
+ 1650.1n 0 1670.0n 0 1670.1n {vdd} 1790.0n {vdd} 1790.1n 0 1810.0n 0 1810.1n {vdd} 1930.0n
+ {vdd} 1930.1n 0 1950.0n 0 1950.1n {vdd} 2070.0n {vdd} 2070.1n 0 2090.0n 0 2090.1n {vdd}
+ 2210.0n {vdd} 2210.1n 0 2230.0n 0 2230.1n {vdd} 2350.0n {vdd} 2350.1n 0 2370.0n 0 2370.1n
+ {vdd} 2490.0n {vdd} 2490.1n 0 2510.0n 0 2510.1n {vdd} 2630.0n {vdd} 2630.1n 0 2650.0n 0
+ 2650.1n {vdd} 2770.0n {vdd} 2770.1n 0 2790.0n 0 2790.1n {vdd} 2910.0n {vdd} 2910.1n 0 2930.0n
+ 0 2930.1n {vdd} 3050.0n {vdd} 3050.1n 0 3070.0n 0 3070.1n {vdd} 3190.0n {vdd} 3190.1n 0
+ 3210.0n 0 3210.1n {vdd} 3330.0n {vdd} 3330.1n 0)
vsel0 sel0 0 pwl(0 {vdd} 1250.0n {vdd} 1250.1n 0 1390.0n 0 1390.1n {vdd} 1530.0n {vdd} 1530.1n
+ 0 1670.0n 0 1670.1n {vdd} 1810.0n {vdd} 1810.1n 0 1950.0n 0 1950.1n {vdd} 2090.0n {vdd}
+ 2090.1n 0 2230.0n 0 2230.1n {vdd} 2370.0n {vdd} 2370.1n 0 2510.0n 0 2510.1n {vdd} 2650.0n
+ {vdd} 2650.1n 0 2790.0n 0 2790.1n {vdd} 2930.0n {vdd} 2930.1n 0 3070.0n 0 3070.1n {vdd}
+ 3210.0n {vdd} 3210.1n 0)
vsel1 sel1 0 pwl(0 {vdd} 1390.0n {vdd} 1390.1n 0 1670.0n 0 1670.1n {vdd} 1950.0n {vdd} 1950.1n
+ 0 2230.0n 0 2230.1n {vdd} 2510.0n {vdd} 2510.1n 0 2790.0n 0 2790.1n {vdd} 3070.0n {vdd}
+ 3070.1n 0)
vsel2 sel2 0 pwl(0 0 710.0n 0 710.1n {vdd} 1670.0n {vdd} 1670.1n 0 2230.0n 0 2230.1n {vdd}
+ 2790.0n {vdd} 2790.1n 0)
vsel3 sel3 0 pwl(0 0 710.0n 0 710.1n {vdd} 2230.0n {vdd} 2230.1n 0)
xcp up upb dn dnb centre sel0 sel1 sel2 sel3 ib vcm vp vn vdd 0 dll_cp

* common-mode kicks: 500 uA for 0.4 ns into each output (100 mV on 2 pF), equal on both sides,
* after the pulses of cycles 163 and 203
ikp 0 vp pwl(0 0 508.7n 0 508.75n 500u 509.1n 500u 509.15n 0 608.7n 0 608.75n -500u
+ 609.1n -500u 609.15n 0)
ikn 0 vn pwl(0 0 508.7n 0 508.75n 500u 509.1n 500u 509.15n 0 608.7n 0 608.75n -500u
+ 609.1n -500u 609.15n 0)

* twin of one loop capacitor, charged by an ideal 40 uA from 10 to 20 ns
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rct ct 0 1T
ict 0 ct pwl(0 0 10n 0 10.01n 40u 20n 40u 20.01n 0)

.control
set num_threads=1
tran 50p 3352n 0 20p
rusage all

* vd and the common mode at the start of every cycle, on the tran's 50 ps grid
linearize v(vp) v(vn) v(ct) v(vcm)
let cap = 40u*8n/(v(ct)[380] - v(ct)[220])
let loop_cap_pf = cap*1e12
echo "loop_cap_pf = $&loop_cap_pf"
let vcm_v = v(vcm)[0]
let nk = 1301
let vdk = vector(nk)
let cmk = vector(nk)
let k = 0
while k < nk
  let i = 2005 + 50*k
  let vdk[k] = v(vp)[i] - v(vn)[i]
  let cmk[k] = (v(vp)[i] + v(vn)[i])/2 - vcm_v
  let k = k + 1
end
let dv = vdk[1,1300] - vdk[0,1299]
let vmid = (vdk[1,1300] + vdk[0,1299])/2
let kk = vector(1300)

* the sign of every pulse, code 3
let up_step_min_mv = vecmin(dv[14,41])*1e3
let dn_step_max_mv = vecmax(dv[0,13])*1e3
echo "up_step_min_mv = $&up_step_min_mv"
echo "dn_step_max_mv = $&dn_step_max_mv"

* one-sided trains in bands of vd: centre |vd| < 0.1 V, the span's outer parts and ends
* 0.2 < |vd| <= 0.45 V either side; code 3 with 200 ps pulses, code 15 with 500 ps. The first
* two pulses of each train are left out: an idle cascode's source node takes part of the first
* pulse's charge and gives it back when the train ends, so those pulses read the node, not Icp
let up3 = (kk ge 16)*(kk lt 42) + (kk ge 58)*(kk lt 68) + (kk ge 154)*(kk lt 164)
let dn3 = (kk ge 2)*(kk lt 14) + (kk ge 44)*(kk lt 56) + (kk ge 100)*(kk lt 122)
let up15 = (kk ge 331)*(kk lt 379)
let dn15 = (kk ge 306)*(kk lt 329) + (kk ge 381)*(kk lt 404)
let icpk = abs(dv)*cap/2/(200p*(kk lt 244) + 500p*(kk ge 244))
let bc = abs(vmid) lt 0.1
let bh = (vmid gt 0.2)*(vmid le 0.45)
let bl = (vmid lt -0.2)*(vmid ge -0.45)
let spn = abs(vmid) le 0.45
let mm = vector(6)
let iupc3 = mean(icpk*up3*bc)/mean(up3*bc)
let idnc3 = mean(icpk*dn3*bc)/mean(dn3*bc)
let iuph3 = mean(icpk*up3*bh)/mean(up3*bh)
let idnh3 = mean(icpk*dn3*bh)/mean(dn3*bh)
let iupl3 = mean(icpk*up3*bl)/mean(up3*bl)
let idnl3 = mean(icpk*dn3*bl)/mean(dn3*bl)
let iupc15 = mean(icpk*up15*bc)/mean(up15*bc)
let idnc15 = mean(icpk*dn15*bc)/mean(dn15*bc)
let iuph15 = mean(icpk*up15*bh)/mean(up15*bh)
let idnh15 = mean(icpk*dn15*bh)/mean(dn15*bh)
let iupl15 = mean(icpk*up15*bl)/mean(up15*bl)
let idnl15 = mean(icpk*dn15*bl)/mean(dn15*bl)
let mm[0] = (iupc3 - idnc3)/((iupc3 + idnc3)/2)*100
let mm[1] = (iuph3 - idnh3)/((iuph3 + idnh3)/2)*100
let mm[2] = (iupl3 - idnl3)/((iupl3 + idnl3)/2)*100
let mm[3] = (iupc15 - idnc15)/((iupc15 + idnc15)/2)*100
let mm[4] = (iuph15 - idnh15)/((iuph15 + idnh15)/2)*100
let mm[5] = (iupl15 - idnl15)/((iupl15 + idnl15)/2)*100
let mismatch_c3_centre_pct = mm[0]
let mismatch_c3_high_pct = mm[1]
let mismatch_c3_low_pct = mm[2]
let mismatch_c15_centre_pct = mm[3]
let mismatch_c15_high_pct = mm[4]
let mismatch_c15_low_pct = mm[5]
echo "mismatch_c3_centre_pct = $&mismatch_c3_centre_pct"
echo "mismatch_c3_high_pct = $&mismatch_c3_high_pct"
echo "mismatch_c3_low_pct = $&mismatch_c3_low_pct"
echo "mismatch_c15_centre_pct = $&mismatch_c15_centre_pct"
echo "mismatch_c15_high_pct = $&mismatch_c15_high_pct"
echo "mismatch_c15_low_pct = $&mismatch_c15_low_pct"
let mismatch_max_pct = vecmax(abs(mm))
echo "mismatch_max_pct = $&mismatch_max_pct"

* alternating pulses near either end of the span, code 3, the first ten cycles left out
let iseven = (kk/2 - floor(kk/2)) lt 0.25
let isodd = 1 - iseven
let wa = (kk ge 78)*(kk lt 98)
let wb = (kk ge 132)*(kk lt 152)
let iupa = mean(icpk*wa*iseven)/mean(wa*iseven)
let idna = mean(icpk*wa*isodd)/mean(wa*isodd)
let iupb = mean(icpk*wb*iseven)/mean(wb*iseven)
let idnb = mean(icpk*wb*isodd)/mean(wb*isodd)
let alt_mismatch_high_pct = (iupa - idna)/((iupa + idna)/2)*100
let alt_mismatch_low_pct = (iupb - idnb)/((iupb + idnb)/2)*100
let alt_vd_high_v = vdk[88]
let alt_vd_low_v = vdk[142]
echo "alt_mismatch_high_pct = $&alt_mismatch_high_pct"
echo "alt_mismatch_low_pct = $&alt_mismatch_low_pct"
echo "alt_vd_high_v = $&alt_vd_high_v"
echo "alt_vd_low_v = $&alt_vd_low_v"

* least pulse current over the span, % of the centre band's, each direction and code
let big = 1
let spans = vector(4)
let spans[0] = vecmin(icpk*up3*spn + big*(1 - up3*spn))/iupc3*100
let spans[1] = vecmin(icpk*dn3*spn + big*(1 - dn3*spn))/idnc3*100
let spans[2] = vecmin(icpk*up15*spn + big*(1 - up15*spn))/iupc15*100
let spans[3] = vecmin(icpk*dn15*spn + big*(1 - dn15*spn))/idnc15*100
let span_current_min_pct = vecmin(spans)
echo "span_current_min_pct = $&span_current_min_pct"

* how far the pulses carried vd: the bands must have been crossed
let vd_reach_low_v = vecmin(vdk[0,163])
let vd_reach_high_v = vecmax(vdk[0,163])
let vd15_reach_low_v = vecmin(vdk[304,404])
let vd15_reach_high_v = vecmax(vdk[304,404])
echo "vd_reach_low_v = $&vd_reach_low_v"
echo "vd_reach_high_v = $&vd_reach_high_v"
echo "vd15_reach_low_v = $&vd15_reach_low_v"
echo "vd15_reach_high_v = $&vd15_reach_high_v"

* common mode at lock: mean over the last 8 cycles of each stretch of alternating or reset
* pulses, the largest from vcm
let cms = vector(4)
let cms[0] = mean(cmk[90,97])
let cms[1] = mean(cmk[144,151])
let cms[2] = mean(cmk[196,203])
let cms[3] = mean(cmk[236,243])
let cmabs = abs(cms)
let cm_offset_mv = 0
let k = 0
while k < 4
  if cmabs[k] ge vecmax(cmabs)
    let cm_offset_mv = cms[k]*1e3
  end
  let k = k + 1
end
echo "cm_offset_mv = $&cm_offset_mv"
let cm_kick_up_mv = cmk[164]*1e3
let cm_kick_down_mv = cmk[204]*1e3
echo "cm_kick_up_mv = $&cm_kick_up_mv"
echo "cm_kick_down_mv = $&cm_kick_down_mv"

* common-mode settling: cycles from each kick until the common mode stays within 20 mV
let settle = vector(2)
let j = 0
while j < 2
  let first = 164 + 40*j
  let last = first + 39
  let settle[j] = 40
  let k = last
  while k ge first
    if abs(cmk[k]) gt 0.02
      break
    end
    let settle[j] = k - first
    let k = k - 1
  end
  let j = j + 1
end
let cm_settle_cycles = vecmax(settle)
echo "cm_settle_cycles = $&cm_settle_cycles"

* Icp of every code from the last three of four UP and the last three of four DN pulses of
* 500 ps from vd = 0, against its design value, 720 uA / k with k = code + 1 (codes 0-3:
* 180 uA), 40 uA at code 15
let icp_err = vector(16)
let icpv = vector(16)
let c = 0
while c < 16
  let b = 404 + 56*(15 - c) + 48
  let icp_code = (mean(abs(dv[b+1,b+3])) + mean(abs(dv[b+5,b+7])))/2*cap/2/500p
  let design = 720u/(c + 1)
  if c lt 3
    let design = 180u
  end
  if c eq 15
    let design = 40u
  end
  let icp_err[c] = (icp_code/design - 1)*100
  let icpv[c] = icp_code*1e6
  let c = c + 1
end
let icp_code0_ua = icpv[0]
echo "icp_code0_ua = $&icp_code0_ua"
let icp_code1_ua = icpv[1]
echo "icp_code1_ua = $&icp_code1_ua"
let icp_code2_ua = icpv[2]
echo "icp_code2_ua = $&icp_code2_ua"
let icp_code3_ua = icpv[3]
echo "icp_code3_ua = $&icp_code3_ua"
let icp_code4_ua = icpv[4]
echo "icp_code4_ua = $&icp_code4_ua"
let icp_code5_ua = icpv[5]
echo "icp_code5_ua = $&icp_code5_ua"
let icp_code6_ua = icpv[6]
echo "icp_code6_ua = $&icp_code6_ua"
let icp_code7_ua = icpv[7]
echo "icp_code7_ua = $&icp_code7_ua"
let icp_code8_ua = icpv[8]
echo "icp_code8_ua = $&icp_code8_ua"
let icp_code9_ua = icpv[9]
echo "icp_code9_ua = $&icp_code9_ua"
let icp_code10_ua = icpv[10]
echo "icp_code10_ua = $&icp_code10_ua"
let icp_code11_ua = icpv[11]
echo "icp_code11_ua = $&icp_code11_ua"
let icp_code12_ua = icpv[12]
echo "icp_code12_ua = $&icp_code12_ua"
let icp_code13_ua = icpv[13]
echo "icp_code13_ua = $&icp_code13_ua"
let icp_code14_ua = icpv[14]
echo "icp_code14_ua = $&icp_code14_ua"
let icp_code15_ua = icpv[15]
echo "icp_code15_ua = $&icp_code15_ua"
let icp_error_max_pct = vecmax(abs(icp_err))
let icp_error_min_pct = vecmin(icp_err)
let icp_error_top_pct = vecmax(icp_err)
echo "icp_error_max_pct = $&icp_error_max_pct"
echo "icp_error_min_pct = $&icp_error_min_pct"
echo "icp_error_top_pct = $&icp_error_top_pct"
let icp_ua = (iupc3 + idnc3)/2*1e6
echo "icp_ua = $&icp_ua"
.endc
.end
