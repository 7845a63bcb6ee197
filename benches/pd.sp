* pd: dll_pd alone at 400 MHz, least pulse, skew, dead zone and arming, one corner a run
.title pd
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_pd.spice

* CMOS clocks with 50 ps edges, about what dll_cml2cmos gives; each output carries a pump
* switch's gate (10 fF) and the core's 5 fF wire estimate
.param per=2.5n t0=2n
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
vfb fb 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
ven en 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
xpd ref fb en up upb dn dnb vdd 0 dll_pd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

.options reltol=1e-4 abstol=1e-12 vntol=1e-6
.csparam vs={vdd}

.control
set num_threads=1
let pr = 2.5e-9
let t0 = 2e-9

* error sweep
* fb = ref delayed by err; widths are areas (the integral of an output over the fifth period
* after the first edges, over vdd), which is what the pump's switch sees
let nerr = 13
let errs = vector(nerr)
let errs[0] = -1e-9
let errs[1] = -300e-12
let errs[2] = -20e-12
let errs[3] = -10e-12
let errs[4] = -5e-12
let errs[5] = -2e-12
let errs[6] = 0
let errs[7] = 2e-12
let errs[8] = 5e-12
let errs[9] = 10e-12
let errs[10] = 20e-12
let errs[11] = 300e-12
let errs[12] = 1e-9
let wup = errs*0
let wdn = errs*0
let k = 0
while k lt nerr
  let e = errs[k]
  let tf = t0 + e
  alter @vfb[pulse] = [ 0 $&vs $&tf 50e-12 50e-12 1.2e-9 2.5e-9 ]
  tran 2p 16e-9 0 5p
  let a = t0 + 5*pr - pr/2
  let b = t0 + 5*pr + pr/2
  meas tran aup integ v(up) from=$&a to=$&b
  meas tran adn integ v(dn) from=$&a to=$&b
  let wup[k] = aup/vs
  let wdn[k] = adn/vs
  destroy all
  let k = k + 1
end
let wmin = vecmin(wup)
if vecmin(wdn) lt wmin
  let wmin = vecmin(wdn)
end
let min_pulse_ps = wmin*1e12
echo "min_pulse_ps = $&min_pulse_ps"
let net = wup - wdn
let offset_ps = net[6]*1e12
echo "offset_ps = $&offset_ps"

* skew: where w_up = w_dn, between -20 and +20 ps
let skew = 1
let k = 2
while k lt 10
  if net[k] le 0
    if net[k+1] gt 0
      let skew = errs[k] - net[k]*(errs[k+1] - errs[k])/(net[k+1] - net[k])
    end
  end
  let k = k + 1
end
let skew_ps = skew*1e12
echo "skew_ps = $&skew_ps"

* dead zone
* the largest error of the grid (2, 5, 10, 20 ps, either sign) at which the net width, taken
* from the zero-error offset, has the wrong sign or is under half the error
let dz = 0
let k = 2
while k lt 11
  let e = errs[k]
  let d = net[k] - net[6]
  if k ne 6
    if d*e lt 0.5*e*e
      if abs(e) gt dz
        let dz = abs(e)
      end
    end
  end
  let k = k + 1
end
let dead_zone_ps = dz*1e12
echo "dead_zone_ps = $&dead_zone_ps"
let gain_net = (net[10] - net[2])/(errs[10] - errs[2])
echo "gain_net_zero = $&gain_net"
let gain_up = (wup[12] - wup[11])/(errs[12] - errs[11])
let gain_dn = (wdn[0] - wdn[1])/(errs[1] - errs[0])
echo "gain_up = $&gain_up"
echo "gain_dn = $&gain_dn"

* arming after en
* fb 300 ps late, then 300 ps early, en rising at ten phases across one period (among them the
* two starts that fool a plain detector); each of the six periods after en is read, a period
* is wrong when its net width has the wrong sign by more than 20 ps, and a case with no period
* of the right sign and at least half the error counts one more
let wrong = 0
let firstmax = 0
let en0max = 0
let j = 0
while j lt 20
  if j lt 10
    let e = 300e-12
    let ph = -1.125e-9 + j*250e-12
  else
    let e = -300e-12
    let ph = -1.125e-9 + (j - 10)*250e-12
  end
  let tf = t0 + e
  alter @vfb[pulse] = [ 0 $&vs $&tf 50e-12 50e-12 1.2e-9 2.5e-9 ]
  let te = t0 + pr + ph
  alter @ven[pulse] = [ 0 $&vs $&te 50e-12 50e-12 1 2 ]
  tran 2p 22e-9 0 5p
  meas tran u0 integ v(up) from=0 to=$&te
  meas tran d0 integ v(dn) from=0 to=$&te
  if u0/vs gt en0max
    let en0max = u0/vs
  end
  if d0/vs gt en0max
    let en0max = d0/vs
  end
  if ph lt 0
    let c0 = 1
  else
    let c0 = 2
  end
  let first = 0
  let c = 0
  while c lt 6
    let tc = t0 + (c0 + c)*pr
    let a = tc - pr/2
    if a lt te
      let a = te
    end
    let b = tc + pr/2
    meas tran ua integ v(up) from=$&a to=$&b
    meas tran da integ v(dn) from=$&a to=$&b
    let sgn = (ua - da)/vs
    if e lt 0
      let sgn = -sgn
    end
    if sgn lt -20e-12
      let wrong = wrong + 1
    end
    if first eq 0
      if sgn gt 0.5*abs(e)
        let first = c + 1
      end
    end
    let c = c + 1
  end
  if first eq 0
    let wrong = wrong + 1
    let first = 7
  end
  if first gt firstmax
    let firstmax = first
  end
  destroy all
  let j = j + 1
end
let arm_wrong = wrong
let arm_first_max = firstmax
let en_off_width_ps = en0max*1e12
echo "arm_wrong = $&arm_wrong"
echo "arm_first_max = $&arm_first_max"
echo "en_off_width_ps = $&en_off_width_ps"
.endc
.end
