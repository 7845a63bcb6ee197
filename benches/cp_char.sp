* cp_char: dll_cp characterisation (architecture section 2, dll_cp; conventions "Phase detector,
* pump"). The pump is fed by dll_bias (ib_* and vcm), as in the core, and runs at code 15
* (16 taps, 40 uA), the current of the fixed-Icp pump these figures were first taken on.
*
* How to run (by hand, from the benches/ folder; about 4 minutes):
*   ngspice -b cp_char.sp
* Corner: edit the marked lines (tt: tt / 27 / 1.80; ss: ss / 125 / 1.71 with the res_high and
* cap_high includes; ff: ff / -40 / 1.89 with res_low and cap_low).
*
* Part 1, DC: a pump with up = dn = 1 (every source on its output, as during the PD's reset
* pulse), its outputs held at vcm +- vd/2, vd stepped -0.5..+0.5 V (each output over 0.55..1.05
* V at tt), a fresh operating point at each step. The CMFB pair sees its inputs balanced, so the PMOS sources sit at their untrimmed
* level (in the loop the CMFB trims them to the sinks). The four source currents are read at
* their devices: Iup = (P1 at vcp_p + N1 at vcp_n)/2, Idn = (P2 at vcp_n + N2 at vcp_p)/2.
* Printed: both at vd = 0, their least value as % of that over |vd| <= 0.4 (the span) and
* <= 0.5, the worst up/dn mismatch over each, the sources' untrimmed gap (P - N)/N at vd = 0
* (what the CMFB removes with a small CM shift), and the pump's supply current (the sources are
* steered, never switched: the same current flows idle, up or dn).
* Part 2, transient at 400 MHz (2.5 ns cycles), one pump with its loop capacitors, pulses 500 ps
* (edges 40 ps) starting 0.5 ns into a cycle:
*   0-100 ns          centre = 1 (outputs to vcm), then released
*   DN x 28, UP x 56, DN x 28   vd 0 -> -0.5 -> +0.5 -> 0 V: Icp per pulse against vd
*   RST x 40          up and dn together for 100 ps (the PD's reset pulse) at vd ~ 0
*   UP x 24, RST x 40 the same at vd ~ +0.4 V
*   640 ns            centre = 1: centring time
* vd is sampled between pulses; Icp of a pulse = C dvd / (2 x 500 ps), C measured on a twin
* capacitor charged by an ideal 40 uA. Printed: Icp up and dn over the range, the mean up/dn
* mismatch in bands of vd (centre |vd| < 0.1 V, span's outer parts 0.2..0.4 V, range ends
* 0.4..0.5 V), the reset-pulse drift as an equivalent static phase offset
* (ps of a 40 uA pulse), the largest common-mode error after release, the centring time
* (|vd| < 4 mV and CM within 5 mV) and the charge per UP vs DN pulse in the same band.
.title cp_char
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* ss: .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
* ss: .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
* ff: .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
* ff: .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.temp 27
.param vsup=1.80
.include ../spice/dll_bias.spice
.include ../spice/dll_cp.spice

vdd vdd 0 {vsup}
* the up-only pump's supply, metered for the static current (steered sources: the same
* current flows idle, up or dn)
vddp vddp 0 {vsup}
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd 0 dll_bias

* ---- part 1: DC -------------------------------------------------------------------------
vdx vdx 0 0
vhi hi 0 {vsup}
vlo lo 0 0
* outputs held at vcm +- vd/2, vcm's nominal 4/9 vsup from an ideal source (a copy of the
* bias's vcm node would close a loop through the off centring switches and let the DC solver
* find a false solution with the outputs below ground)
vx x 0 {4/9*vsup}
ep vp1 x vdx 0 0.5
en vn1 x vdx 0 -0.5
xcp1 hi lo hi lo lo hi hi hi hi ib1 vcm vp1 vn1 vddp 0 dll_cp

* ---- part 2: transient ------------------------------------------------------------------
.param tc=2.5n tr=40p t0=100.5n
* 500 ps and 100 ps pulse trains starting 0.5 ns into each cycle
vclk5 clk5 0 pulse(0 1 {t0} {tr} {tr} {500p-tr} {tc})
vclk1 clk1 0 pulse(0 1 {t0} {tr} {tr} {100p-tr} {tc})
* segment enables (0/1), switched between pulses (cycle k starts at 100n + k*2.5n):
* DN k 0-27, UP 28-83, DN 84-111, RST 112-151, UP 152-175, RST 176-215
venD1 enD1 0 pwl(0 0 100n 0 100.1n 1 170n 1 170.1n 0)
venU1 enU1 0 pwl(0 0 170n 0 170.1n 1 310n 1 310.1n 0)
venD2 enD2 0 pwl(0 0 310n 0 310.1n 1 380n 1 380.1n 0)
venR1 enR1 0 pwl(0 0 380n 0 380.1n 1 480n 1 480.1n 0)
venU2 enU2 0 pwl(0 0 480n 0 480.1n 1 540n 1 540.1n 0)
venR2 enR2 0 pwl(0 0 540n 0 540.1n 1 640n 1 640.1n 0)
bup up 0 v = {vsup} * (v(clk5)*(v(enU1)+v(enU2)) + v(clk1)*(v(enR1)+v(enR2)))
bdn dn 0 v = {vsup} * (v(clk5)*(v(enD1)+v(enD2)) + v(clk1)*(v(enR1)+v(enR2)))
bupb upb 0 v = {vsup} - v(up)
bdnb dnb 0 v = {vsup} - v(dn)
vctr centre 0 pwl(0 {vsup} 99.9n {vsup} 100n 0 640n 0 640.1n {vsup})
xcp5 up upb dn dnb centre vdd vdd vdd vdd ib5 vcm vp vn vdd 0 dll_cp
* the PD's and wiring's load on the pump's inputs is left to the core
* twin of one loop capacitor, charged by an ideal 40 uA for 10 ns: C = 40 uA x 10 ns / dv
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
ict 0 ct pwl(0 0 10n 0 10.01n 40u 20n 40u 20.01n 0)

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
let u = 1e6
* ---- DC ----
* one fresh operating point per vd (-0.5..+0.5 V in 50 mV steps): a continued dc sweep jumped
* to a false solution (PMOS sources off) at ff, in either direction, that a fresh operating
* point at the same vd does not show
let nv = 21
let vdv = vector(nv)*0.05 - 0.5
let p1 = vector(nv)
let p2 = vector(nv)
let n1 = vector(nv)
let n2 = vector(nv)
let idd = vector(nv)
let k = 0
while k < nv
  let vk = vdv[k]
  alter vdx dc = $&vk
  op
  let p1[k] = abs(@m.xcp1.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let p2[k] = abs(@m.xcp1.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
  let n1[k] = @m.xcp1.xn1.msky130_fd_pr__nfet_01v8[id]
  let n2[k] = @m.xcp1.xn2.msky130_fd_pr__nfet_01v8[id]
  let idd[k] = -i(vddp)
  destroy
  let k = k + 1
end
let iup = (p1 + n1)/2
let idn = (p2 + n2)/2
let mm = (iup - idn)/((iup + idn)/2)
let iup0 = iup[10]
let idn0 = idn[10]
let iups = iup[2,18]
let idns = idn[2,18]
let mms = mm[2,18]
let pngap = (p1 - n2)/n2
let f1 = iup0*u
let f2 = idn0*u
let f3 = vecmin(iups)/iup0*100
let f4 = vecmin(idns)/idn0*100
let f5 = vecmax(abs(mms))*100
let f6 = vecmin(iup)/iup0*100
let f7 = vecmin(idn)/idn0*100
let f8 = vecmax(abs(mm))*100
let f9 = idd[10]*u
let f10 = pngap[10]*100
let f10b = mm[10]*100
echo "dc_icp_up_ua = $&f1"
echo "dc_icp_dn_ua = $&f2"
echo "dc_updn_mismatch_vd0_pct = $&f10b"
echo "dc_icp_up_min_span_pct = $&f3"
echo "dc_icp_dn_min_span_pct = $&f4"
echo "dc_updn_mismatch_max_span_pct = $&f5"
echo "dc_icp_up_min_range_pct = $&f6"
echo "dc_icp_dn_min_range_pct = $&f7"
echo "dc_updn_mismatch_max_range_pct = $&f8"
echo "dc_source_gap_pct = $&f10"
echo "cp_static_ua = $&f9"
unset wr_singlescale
wrdata cp_dc.dat vdv iup idn mm p1 n1 p2 n2
set wr_singlescale
* ---- transient ----
tran 5p 700n 0 20p
meas tran vct1 find v(ct) at=11n
meas tran vct2 find v(ct) at=19n
let cap = 40u*8n/(vct2 - vct1)
let f0 = cap*1e12
echo "loop_cap_pf = $&f0"
let vd = v(vp) - v(vn)
let cm = (v(vp) + v(vn))/2 - v(vcm)
* vd between pulses, cycles 0..216
let nk = 217
let vdk = vector(nk)
let k = 0
while k < nk
  let tk = 100.25n + k*2.5n
  meas tran vdtmp find vd at=$&tk
  let vdk[k] = vdtmp
  let k = k + 1
end
let dv = vdk[1,216] - vdk[0,215]
let vmid = (vdk[1,216] + vdk[0,215])/2
* Icp per pulse: C dvd / (2 x 500 ps), sign taken out (UP raises vd, DN lowers it)
let icpk = abs(dv)*cap/(2*500p)
let kk = vector(216)
let isup = (kk ge 28) * (kk lt 84)
let isdn = ((kk lt 28) + (kk ge 84)*(kk lt 112))
let upsign = vecmin(dv[28,83])
let dnsign = vecmax(dv[0,27])
let f11 = upsign*1e3
let f12 = dnsign*1e3
echo "min_dvd_per_up_mv = $&f11"
echo "max_dvd_per_dn_mv = $&f12"
* bands of vd (middle of each pulse): centre |vd| < 0.1, high 0.2..0.4 and low -0.4..-0.2 (the
* span's outer parts), end 0.4..0.5 and -0.5..-0.4 (the outputs' range beyond the span)
let bc = abs(vmid) lt 0.1
let bh = (vmid gt 0.2) * (vmid le 0.4)
let bl = (vmid lt -0.2) * (vmid ge -0.4)
let beh = (vmid gt 0.4) * (vmid lt 0.5)
let bel = (vmid lt -0.4) * (vmid gt -0.5)
let spn = abs(vmid) le 0.4
let rng = abs(vmid) le 0.5
let iupc = mean(icpk*isup*bc)/mean(isup*bc)
let idnc = mean(icpk*isdn*bc)/mean(isdn*bc)
let iuph = mean(icpk*isup*bh)/mean(isup*bh)
let idnh = mean(icpk*isdn*bh)/mean(isdn*bh)
let iupl = mean(icpk*isup*bl)/mean(isup*bl)
let idnl = mean(icpk*isdn*bl)/mean(isdn*bl)
let iupeh = mean(icpk*isup*beh)/mean(isup*beh)
let idneh = mean(icpk*isdn*beh)/mean(isdn*beh)
let iupel = mean(icpk*isup*bel)/mean(isup*bel)
let idnel = mean(icpk*isdn*bel)/mean(isdn*bel)
let f15h = (iupeh - idneh)/((iupeh + idneh)/2)*100
let f15l = (iupel - idnel)/((iupel + idnel)/2)*100
* least pulse current over the span, as % of the centre band's (per direction)
let big = 1
let upmin_s = vecmin(icpk*isup*spn + big*(1 - isup*spn))
let dnmin_s = vecmin(icpk*isdn*spn + big*(1 - isdn*spn))
let upmin_r = vecmin(icpk*isup*rng + big*(1 - isup*rng))
let dnmin_r = vecmin(icpk*isdn*rng + big*(1 - isdn*rng))
let f13 = iupc*u
let f14 = idnc*u
let f15 = (iupc - idnc)/((iupc + idnc)/2)*100
let f16 = (iuph - idnh)/((iuph + idnh)/2)*100
let f17 = (iupl - idnl)/((iupl + idnl)/2)*100
let f18 = upmin_s/iupc*100
let f19 = dnmin_s/idnc*100
let f20 = upmin_r/iupc*100
let f21 = dnmin_r/idnc*100
let f22 = iuph*u
let f23 = idnh*u
let f24 = iupl*u
let f25 = idnl*u
echo "icp_up_ua = $&f13"
echo "icp_dn_ua = $&f14"
echo "icp_up_high_ua = $&f22"
echo "icp_dn_high_ua = $&f23"
echo "icp_up_low_ua = $&f24"
echo "icp_dn_low_ua = $&f25"
echo "updn_mismatch_centre_pct = $&f15"
echo "updn_mismatch_high_pct = $&f16"
echo "updn_mismatch_low_pct = $&f17"
echo "updn_mismatch_end_high_pct = $&f15h"
echo "updn_mismatch_end_low_pct = $&f15l"
echo "icp_up_min_span_pct = $&f18"
echo "icp_dn_min_span_pct = $&f19"
echo "icp_up_min_range_pct = $&f20"
echo "icp_dn_min_range_pct = $&f21"
* reset-pulse drift: mean dvd per reset cycle, over a 40 uA pulse's dvd per ps
let dr0 = (vdk[151] - vdk[112])/39
let dr4 = (vdk[215] - vdk[176])/39
let f26 = dr0/(2*40u/cap)*1e12
let f27 = dr4/(2*40u/cap)*1e12
let f28 = vdk[176]
echo "reset_drift_vd0_ps = $&f26"
echo "reset_drift_vdhigh_ps = $&f27"
echo "reset_drift_vdhigh_at_v = $&f28"
meas tran cmmax max cm from=105n to=640n
meas tran cmmin min cm from=105n to=640n
let f29 = max(abs(cmmax), abs(cmmin))*1e3
echo "cm_error_mv = $&f29"
let cen = abs(vd) + 0.8*abs(cm)
meas tran tcen when cen=4m fall=last from=640n
let f30 = (tcen - 640.05n)*1e9
echo "centre_time_ns = $&f30"
meas tran cmend find cm at=699n
let f31 = cmend*1e3
echo "cm_after_centre_mv = $&f31"
let f32 = vdk[112]
echo "vd_before_centre_v = $&f32"
meas tran vdpre find vd at=639n
echo "vd_at_centre_v = $&vdpre"
unset wr_singlescale
wrdata cp_pulses.dat vmid dv icpk isup isdn
set wr_singlescale
wrdata cp_tran.dat v(vp) v(vn) v(vcm) v(up) v(dn) v(centre)
.endc
.end
