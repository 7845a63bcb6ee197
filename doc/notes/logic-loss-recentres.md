# Logic: a loss of lock recentred the control and searched again

**Seen.** Logic bench at tt-like 400 MHz: a loss of lock (lag or lead for 4 cycles) with
auto-relock went to CENTRE at once, a phase jump on the output clock; without auto-relock the
logic sat in LOST with no alive probe. Run against the logic of the first closed loop, the new
cases failed: a +500 ps phase step relocked only after recentring, and a loop that could not
recover never reached FAIL (lock) (`make -f logic.mk logic-bench` on a copy with the earlier
`rtl/dll_seq.sv` and `rtl/dll_logic.sv`, branch logic, 2026-12-20, model).

**Cause.** LOCKED treated any excursion as a lost calibration. Most excursions (a supply step, a
phase step) are within the fine loop's reach, and recentring moves the edge by up to T/2.

**Fix.** A loss of lock sets the sticky flag and returns to FINE with taps, inversion and Vctrl
kept (centre stays 0, pd_en 1); the alive probes carry on. Only a FINE that then runs 512 cycles
without lock recentres, and only with auto-relock set; otherwise it ends in FAIL (lock). LOST
is gone. With the fix the phase step relocks in FINE with the same taps, and a dead pump after
the step reaches CENTRE, or FAIL (lock), exactly 512 cycles after the loss.
