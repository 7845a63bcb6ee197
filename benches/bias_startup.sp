* dll_bias start-up on 1 us and 100 us supply ramps (design review L2)
.title bias_startup
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_bias.spice

* supplies: 0 V for 1 us, then a 1 us (a) or 100 us (b) ramp to vdd; c on from the start
va vdda 0 pwl(0 0 1u 0 2u {vdd})
vb vddb 0 pwl(0 0 1u 0 101u {vdd})
vc vddc 0 {vdd}

* each output into a block's reference diode, behind a 0 V ammeter
.subckt loads ib_rx ib_line ib_mux ib_c2c ib_cp ib_buf ib_win
v1 ib_rx   d1 0
v2 ib_line d2 0
v3 ib_mux  d3 0
v4 ib_c2c  d4 0
v5 ib_cp   d5 0
v6 ib_buf  d6 0
v7 ib_win  d7 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends loads

* the pump reads vcm at a gate: no DC load
xba a1 a2 a3 a4 a5 a6 a7 vcma vdda 0 dll_bias
xla a1 a2 a3 a4 a5 a6 a7 loads
xbb b1 b2 b3 b4 b5 b6 b7 vcmb vddb 0 dll_bias
xlb b1 b2 b3 b4 b5 b6 b7 loads
xbc c1 c2 c3 c4 c5 c6 c7 vcmc vddc 0 dll_bias
xlc c1 c2 c3 c4 c5 c6 c7 loads
* Copy c has its ng node held at 0.9 V, above the running point, in the operating point: it
* settles to the running point whatever its start-up does, and the ramped copies are read
* against it.
.ic v(xbc.ng)=0.9

* noopiter: a plain Newton step from zero overflows the poly resistor's body expression
.options noopiter

.control
set num_threads=1
tran 50n 150u

* settled currents, last 10 us
meas tran ia avg i(v.xla.v5) from=140u to=150u
meas tran ib avg i(v.xlb.v5) from=140u to=150u
meas tran ic avg i(v.xlc.v5) from=140u to=150u
meas tran ic_min min i(v.xlc.v5) from=140u to=150u
meas tran ic_max max i(v.xlc.v5) from=140u to=150u
meas tran vcm avg v(vcmc) from=140u to=150u
meas tran isup avg i(vc) from=140u to=150u

* time to 90 % of the running current, from the ramp's start; a copy that never gets there
* keeps the run's end (149 us printed), since a failed measure leaves its vector as it was
let level90 = 0.9*ic
let ta = 150u
let tb = 150u
meas tran ta when i(v.xla.v5)=level90 rise=1
meas tran tb when i(v.xlb.v5)=level90 rise=1

* each ramped copy's ib_cp over the running copy's
let start_1us_ratio = ia/ic
let start_100us_ratio = ib/ic
let start_1us_us = (ta - 1u)*1e6
let start_100us_us = (tb - 1u)*1e6
let running_ua = ic*1e6
let running_ripple_pct = (ic_max - ic_min)/ic*100
let supply_ua = -isup*1e6
echo "start_1us_ratio = $&start_1us_ratio"
echo "start_100us_ratio = $&start_100us_ratio"
echo "start_1us_us = $&start_1us_us"
echo "start_100us_us = $&start_100us_us"
echo "running_ua = $&running_ua"
echo "running_ripple_pct = $&running_ripple_pct"
echo "vcm_v = $&vcm"
echo "supply_ua = $&supply_ua"
.endc
.end
