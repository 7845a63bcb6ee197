# line: falling edge with a 1 ns tail (regular pfet loads)

**Seen in.** `benches/cell_sweep.sp` at tt (run folder `/work/runs/line`), first cut of the cell:
loads of `pfet_01v8` (triode on vbp plus a diode), 30 fF extra on each output to reach ~300 ps:
swing at 500 MHz 0.33 V at I1 = 0 and 0.21 V at I1 = 0.6 Ibias; the falling output took
over 1 ns to settle. The replica's OTA was also pinned at its lowest output (vbp 0.49-0.61 V,
rep 1.30-1.51 V against vref 1.40 V).

**Cause.** `pfet_01v8` has |Vt| of about 0.9 V. With vbp near 0.5 V its overdrive is about
0.4 V, equal to the swing, so the "triode" device is saturated at the low level: high
incremental resistance there, a falling edge with a long tail. The diode-connected `pfet_01v8`
never conducts inside a 0.4 V swing. The OTA's pmos mirror (Vsg 1.2 V) pushed its input pair
into triode, so vbp could not regulate.

**Fix.** Loads of `pfet_01v8_lvt` (|Vt| about 0.3 V): the triode device sits deep in triode
(vbp 0.65-0.98 V over corners) and the lvt diode conducts near the low level. The OTA got an
lvt pmos mirror and a narrow, long nmos pair (W/L = 0.5) so vbp can go down to about 0.5 V.
Delay is no longer padded with capacitance: every added femtofarad costs swing at 500 MHz.
