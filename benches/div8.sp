* div8: dll_div8 alone at 1 GHz and 100 MHz, and from four start states at 1 GHz
.title div8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_div8.spice

* the clock has 50 ps edges; clk_div carries the logic's bridge (10 fF) and 5 fF of wiring
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
xd clk clk_div vdd 0 dll_div8
cl clk_div 0 15f

* four copies for the start states (read in the uic run only)
xa clk oa vdd 0 dll_div8
xb clk ob vdd 0 dll_div8
xc clk oc vdd 0 dll_div8
xe clk oe vdd 0 dll_div8
ca oa 0 15f
cb ob 0 15f
cc oc 0 15f
ce oe 0 15f
.ic v(xa.xs1.qb)=0 v(xa.xs2.qb)=0 v(xa.xs3.qb)=0 v(xa.xs1.n2)=0 v(xa.q1)={vdd}
.ic v(xb.xs1.qb)={vdd} v(xb.xs2.qb)=0 v(xb.xs3.qb)={vdd} v(xb.xs1.n1)={vdd} v(xb.xs2.n2)={vdd}
.ic v(xc.xs1.qb)={vdd/2} v(xc.xs2.qb)={vdd/2} v(xc.xs3.qb)={vdd/2} v(xc.xs1.n1)={vdd/2} v(xc.xs3.n2)={vdd/2}
.ic v(xe.xs1.qb)={vdd} v(xe.xs2.qb)={vdd} v(xe.xs3.qb)={vdd} v(xe.xs1.n1)=0 v(xe.xs2.n1)={vdd} v(xe.q3)=0

.options reltol=1e-4
.csparam vs={vdd}

.control
set num_threads=1
let vh = vs/2

* 1 GHz and 100 MHz from the operating point
* five output periods settle, three are read, each over eight input periods; ok when all three
* are within 0.5 % and the duty is 50 +- 5 %
let ratio_min = vector(2)
let ratio_max = vector(2)
let duty = vector(2)
let k = 0
while k lt 2
  if k eq 0
    let tp = 1e-9
  else
    let tp = 10e-9
  end
  let pw = tp/2 - 50e-12
  alter @vclk[pulse] = [ 0 $&vs 1e-9 50e-12 50e-12 $&pw $&tp ]
  let tstop = 1e-9 + 76*tp
  let tstep = tp/100
  let tmax = tp/50
  tran $&tstep $&tstop 0 $&tmax
  let ta = 1e-9 + 40*tp
  meas tran r1 when v(clk_div)=$&vh rise=1 from=$&ta
  meas tran r2 when v(clk_div)=$&vh rise=2 from=$&ta
  meas tran r3 when v(clk_div)=$&vh rise=3 from=$&ta
  meas tran r4 when v(clk_div)=$&vh rise=4 from=$&ta
  meas tran f1 when v(clk_div)=$&vh fall=1 from=$&r1
  let pv = vector(3)
  let pv[0] = (r2 - r1)/(8*tp)
  let pv[1] = (r3 - r2)/(8*tp)
  let pv[2] = (r4 - r3)/(8*tp)
  let ratio_min[k] = vecmin(pv)
  let ratio_max[k] = vecmax(pv)
  let duty[k] = (f1 - r1)/(r2 - r1)
  destroy all
  let k = k + 1
end
let ok = (ratio_min ge 0.995) * (ratio_max le 1.005) * (duty ge 0.45) * (duty le 0.55)
let ratio_min_1000 = ratio_min[0]
let ratio_max_1000 = ratio_max[0]
let duty_1000 = duty[0]
let ok_1000 = ok[0]
let ok_100 = ok[1]
echo "ratio_min_1000 = $&ratio_min_1000"
echo "ratio_max_1000 = $&ratio_max_1000"
echo "duty_1000 = $&duty_1000"
echo "ok_1000 = $&ok_1000"
echo "ok_100 = $&ok_100"

* any start at 1 GHz
alter @vclk[pulse] = [ 0 $&vs 1e-9 50e-12 50e-12 450e-12 1e-9 ]
tran 10p 75n 0 20p uic
let starts = 0
let ta = 41e-9
foreach out oa ob oc oe
  meas tran s1 when v($out)=$&vh rise=1 from=$&ta
  meas tran s2 when v($out)=$&vh rise=2 from=$&ta
  meas tran s3 when v($out)=$&vh rise=3 from=$&ta
  let q = (s3 - s1)/16e-9
  if q ge 0.995
    if q le 1.005
      let starts = starts + 1
    end
  end
end
let anystart_ok = starts eq 4
echo "anystart_count = $&starts"
echo "anystart_ok = $&anystart_ok"
.endc
.end
