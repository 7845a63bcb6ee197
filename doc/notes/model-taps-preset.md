# model: the taps deck's preset printed an ngspice error at ff

**Seen in.** `benches/model_bench.py`, taps deck, ff (`signoff sim signoff/impasta.toml model
--corner ff`, branch model, 2026-12-20). The seven transients ran, but the log held `Error:
8.05531e+171, 2 out of range for ^ in line b.xcore.xcp.xrcn.brbody`, so the bench stopped
(any ngspice error voids a run). The same bench at ss stopped on a second fault of its own: at
8 taps the path is 2,098 ps long, so no period from 2 to 4 ns puts int_clk 250 ps late.

**Cause.** The deck set vd by `.ic` on the pump's capacitors, with the PD off and centre low.
The operating point of each transient then starts with those two nodes forced, and at ff its
dynamic gmin stepping drove the body expression of a kit resistor in the pump's common-mode
loop out of range before true gmin stepping found the point. The same op at vd = +0.45 V in a
one-point copy of the deck printed no error, so the failure depends on the stepping path. The
pump deck's tap count was fixed at 8 regardless of the corner's delays.

**Fix.** The taps deck holds vcp_p and vcp_n at vcm +- vd/2 with two sources from the bias's
own vcm, as the line's tuning table holds the control buffer's inputs, so the pump's outputs
are no longer free nodes in the operating point. The pump deck picks the tap count nearest 8
whose delay allows both periods inside 2-4 ns. The compare deck still presets vd by `.ic`,
since its loop must be free.
