# path: the output buffer takes 233-241 ps at ss, -40 C

**Seen in.** The line bench at ss, -40 C with junction areas on every device and the bias
branch's `dll_bias` (`signoff sim signoff/impasta.toml line --corner ss --at temp=-40 --out
build/prevB`, schematic, 2026-12-20; 20 of 22 taps runs read before the run was stopped for
the merge): `dll_cml2cmos` alone, from the mux output's crossing to `int_clk` at vdd/2 in
`dll_core` (port 50 fF, PD, window and 15 fF of wire), 232.8-241.2 ps against its 200 ps
budget; mux and buffer together 378-386 ps. At ff, 125 C the buffer takes 158-160 ps.

**Cause.** Not yet isolated. The first cut's 193-196 ps at ss, 125 C had no junction
capacitance and no core loads; cold, the lvt followers' Vgs rises and the pair's tail loses
headroom, as at ss, 125 C before the followers were widened (doc/notes/path-c2c-headroom.md).

**Fix.** Open. The budget only bounds the path's share of the delay; the line rows read the
whole delay from ext_clk to int_clk, so they include it.
