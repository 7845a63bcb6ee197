# Line bench: the pump's open steering nodes moved on the inversion flip

**Seen.** `signoff sim signoff/impasta.toml line --corner ff --at temp=125` on main after the
pump's merge (run folder `/work/runs/m2/line-ff-125`, 2026-12-21) stopped in its stairs run:
flipping inv and ext_clk moved `xcore.xcp.n1o` and `xcore.xcp.n2o` by more than 1 mV.

**Cause.** The new pump's steering switches sit under the cascodes. With pd_en low, the
output-side node of each open switch (p1o, n1o, p2o, n2o) is joined only to that switch and to
its cascode's source, so it floats, and hot leakage and the flip's supply step move it. The
cascode conducts nothing while its switch is open, so the node has no bearing on vcp_p,
vcp_n or the line.

**Fix.** The flip check passes those four nodes and still holds every other node of the line,
the buffer and the pump to 1 mV (`line.FLOATING_PUMP_NODES`, tested in `tests/test_line.py`).
