# line: swing reference spread +-15 % over corners

**Seen in.** Replica-bias operating point (run folder `/work/runs/line`, `rep.sp`, models with
the signoff res/cap corners): vdd - vref = 0.395 V at tt, 0.450 V at ss (res high, 125 C),
0.339 V at ff (res low, -40 C), with an ideal 20 uA into `ib`. In `cell_sweep` the ff cell then
swung 0.357 V at best: tap 16 could not reach 90 % of 0.4 V at ff whatever the control, and the
ff delay fell by the same 14 %.

**Cause.** The reference was vref = vdd - 20 uA x R (`res_xhigh_po`, 20 kohm). Every resistor
of the kit has a +-14-15 % sheet corner, and with a fixed current the swing moves as much.

**Fix.** The drop is split between the resistor and a weak-inversion `pfet_01v8_lvt` diode,
whose Vsg falls at ss/125 C (-70 mV) and rises at ff/-40 C (+25 mV), opposite to the
resistor: a divider R1 (vdd-vref) / R2 (vref-y) over the diode, 20 uA drawn from vref and from
y. With R1 = 7 um, R2 = 5 um of xhigh_po (0.69 um wide) and the diode W = 40, L = 0.35:
0.405 / 0.398 / 0.388 V at tt / ss / ff (run `vr2`), inside +-3 %. Cost: 20 uA more.
If `dll_bias` later delivers a current that is itself V/R of the same poly, the divider's
resistor share should be revisited (then I x R cancels and only the diode moves).
