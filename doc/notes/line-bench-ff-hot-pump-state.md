# line bench: at ff, 125 C the core's operating point had the pump fighting the held control

**Seen in.** `signoff sim signoff/impasta.toml line --corner ff -j 2` (branch line, 2026-12-21,
the line extracted with the end dummies, ring and straps, the other blocks schematic): at
ff, 125 C the stairs run stopped on its own check, "flipping inv and ext_clk moved the line's own
nodes (vcp_n, vcp_p, xbuf.fn, xbuf.fp)". ff, -40 C met every line row. The same bench on an
export of the branch's base (75f6a7e) went on at ff, 125 C (td_c 186.3 ps, vcm 840 mV).

**Cause.** The stairs deck's operating point, which this branch's netlist leads the solver to,
not the line's own behaviour. The bench holds vcp_p and vcp_n at vcm +- vd/2 with controlled
sources that hang from the bias's vcm divider. With the signoff's ngspice settings
(`ngbehavior=hsa`) the operating point of this branch's deck has 129 uA flowing through the
vcp_p source and 127 uA through the vcp_n source, so 2.5 uA enters the divider and vcm sits at
891 mV instead of 840 mV. On the same deck built from an export of main (taken during this work,
with the folded control buffer) both currents are under 0.1 nA. During the 704 ns run vcm then
wandered between 743 and 806 mV, and the check at the flip saw vcp_p and vcp_n 10.8 mV from
where they were. A plain `op` of the same deck without the signoff's settings finds vcm at
840 mV. vctrl and vctrlb are the same in both operating points (within 0.2 mV), so the line and
its control buffer are where they should be; the pump's output stage is in another state
against the held sources.

**Fix.** Not done (the bench and the pump are not this branch's). The bench can read the
holding sources' currents after the operating point and start again from a nodeset of the pump's
nodes when they exceed a few nA, as it does for the dead buffer. Until then the line rows at
ff, 125 C have no value on this branch.

**After the merge.** On main with the folded control buffer (after merging the line, buffer
and started-in-lock branches, 2026-12-21), `signoff sim signoff/impasta.toml line --corner ff
--at temp=125` starts at vcm 0.840 V and meets every line row (td_c 187.9 ps, fallback margin
20.2 %, 4.6 CPU minutes, run folder `/work/runs/m-line-ff125`).
