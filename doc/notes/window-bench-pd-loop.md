# Window bench: the PD's pulses closed the loop through the centring switch

**Bench:** `benches/window.py`. **Seen:** tt, schematic, the bench's first runs on dll_core
(2026-12-20, worktree run folders `build/runs/window_tt_try2` and `window_m_tt_try3`).

**Symptom.** The sweep steps ext_clk's period so that int_clk's edge should move 6 ps a cycle
against ext_clk's, from -200 to +200 ps. With pd_en high throughout, t_e moved only from -146
to +33 ps, stood near -140 ps for 35 cycles, and stepped back by up to 2 ps between cycles, so
the lag sampler was never crossed and the switching-point reader stopped on a t_e that did not
grow. td_c, read on the line's taps in the same run, drifted from 275 to 261 ps and back.

**Cause.** The core's pump stays connected while centre = 1; the centring transmission gates
hold vcp_p and vcp_n at vcm only through their on-resistance. The PD's pulses therefore move vd
by some millivolts, the line's delay follows, and a weak loop pulls t_e toward the PD's zero.
With 16 taps in the path its gain compressed the sweep to about 0.45 of its set size.

**Fix.** The window's samplers and td_c are read with pd_en low (Vctrl exactly centred), on two
stretches: around zero and around W. The PD runs last, on a stretch of its own around zero,
where the loop's pull only narrows the t_e it covers; its zero is read against the t_e
measured at the ports, cycle by cycle. The readers take samples in order of t_e rather than in
time order, so a cycle that steps back by a picosecond or two is no error.
