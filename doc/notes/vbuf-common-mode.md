# vbuf: the control buffer read the pump's common mode (L4)

**Seen in.** DC sweep of the first buffer on the line's tails at tt (run folder
`/tmp/bufrun`, deck `dc_tt.sp`, the pump's outputs forced at vcm ± vd/2, ±20 mV of common
mode): I1 moved +67 uA/V with the common mode and -38 uA/V with vd at vd = 0, and about
twice as much with the common mode as with vd over the whole span (ratio 2.9 at the short end).

**Cause.** The tails sat at 0.05-0.2 V, in triode, under a pair whose I1 side (gate vcp_n) did
nearly all the steering; the square-law device on vcp_p hardly conducted. I1 followed vcp_n
alone, so it answered the common mode at twice its answer to vd.

**Fix.** Cascoded tails in saturation, made possible by lvt pmos followers (bulk on source)
that lift both inputs by 0.45-0.55 V; a stronger device on vcp_p (lvt W = 8 / L = 1) so the
pair steers; a wide I1 mirror (W/L = 32) whose low Vsg leaves the pair's drain headroom.
Result (same deck, tt): 0.4 uA/V with the common mode against -87 uA/V with vd at the centre,
worst ratio 0.06 over the span. The two steps that followed are in
`vbuf-follower-headroom.md` and `vbuf-cascode-length.md`.
