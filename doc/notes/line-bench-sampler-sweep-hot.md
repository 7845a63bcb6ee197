# line bench: the sampler sweep missed W at ss, 125 C

**Seen in.** CI run 628669c, line bench at ss, 125 C: "sampler reads 0 over the whole sweep (-129
to 310 ps)". Read again from that run's `samplers.txt`, early switched near -6 ps as it should;
late read 0 at every t_e of its sweep, 178 to 310 ps.

**Cause.** The sweep was too short and sat off its targets. The window sweep ran from 1.0 to
1.8 td_c, but W / td_c at the cold and hot ends is larger than at the window bench's corner
temperatures: 1.62 at ss, -40 C and 1.69 at tt, -40 C in the same CI run, and above 1.7 at
ss, 125 C. The edges also landed 20 to 70 ps away from their targets (early's sweep, meant for
-60 to +60 ps, ran from -98 to +20 ps at ss, 125 C and from -2 to +93 ps at tt, -40 C), because
the delay run reads the delay from rest while the sampler run is in its steady state. At
tt, -40 C early's zero was caught by one point and at ss, -40 C late's by the last.

**Fix.** Both sweeps are centred on the expected switching point, early's at 0 and late's at
1.5 td_c, and reach +-110 ps from it with steps of 10 ps near the centre widening to 30 ps
(13 edges each, 28 with the two skipped edges, against 25 before). To keep the run short the
sampler and delay runs use the fewest taps whose delay at the centre keeps ext_clk's period at
2 ns or more all through the sweep, instead of 16 taps (the window compares int_clk with
ext_clk whatever the tap), and the longest step is the run's own period / 50.

**Seen after the fix.** W now reads 282.5 ps at tt, -40 C with 12 taps at a 2.69 ns period,
against 324.6 ps in CI run 628669c with 16 taps at about 3.4 ns; at ss, -40 C 254.3 ps (11 taps,
2.57 ns) against 302 ps, read there on the sweep's last point. So W moves with ext_clk's period
or with the tap count; we have not separated the two. The likely cause is the period, since the
window's delay cell settles further between edges in a longer one, as the line's cells do. The
sampler run now sits at 2.6 to 2.7 ns, nearer the window bench's 400 MHz (2.5 ns).
