# Window: the sense-amplifier flop's aperture put early's zero at -66 ps

**Block:** `dll_window`. **Seen:** tt, 400 MHz, benches/window_char.sp run B (t_e swept from
-200 to +200 ps in 4 ps steps on the block's own samplers), after the path skew fix
(window-path-skew.md).

**Symptom.** early flipped at t_e = -66 ps: early read 1 even when int's edge came 66 ps before
ext's at the ports. lag and late moved by the same amount (lag at +74 ps, W at the ports
170 ps against a 236 ps delay difference).

**Cause.** A StrongARM latch does not sample at its clock edge: the input pair integrates the
data difference for some tens of ps after the tail turns on, until the cross-coupled pair
regenerates. Data arriving shortly after the clock edge still decides the latch. The converter
paths themselves matched within 0.3 ps.

**Fix.** Two more inverters in every flop's data and complement pins (the clock pin is
unchanged), common to all four samplers, so early, late, lag and lead all move together and W
and delta are untouched. These are gate delays, like the latch's decision time, so the trim
follows the corners. A first trim with a fan-out-3 dummy on the middle node overshot to +30 ps;
without the dummy: +3 ps at tt (window_char, 400 MHz, 6 ps steps).
