# Held decks pulled vcm through their copy of it

**Seen.** CI run c3f50d6 (2026-12-21): the line bench at ss, 125 °C stopped in its stairs run,
because the inversion flip moved vcp_p, vcp_n and the pump's sense nodes by over 1 mV, and
the vbuf bench at ss, 125 °C read a common-mode ratio of 3.93 against 0.1 at vd = +0.490 V.
The line bench's `vcm_v` read 0.50-0.78 V where the bias gives 0.76-0.84 V.

**Cause.** `span.held_elements` made its copy of vcm with an E source whose output stood
between its node and the bias's vcm (`espan_c span_c vcm span_cm 0 1`). The held outputs'
current returned through that source into vcm. The old pump drew next to none; the new one
corrects the common mode continuously, and with its outputs held off vcm it pushes its full
correction current into them, so vcm moved with every held common mode, and the buffer's
bias with it.

**Fix.** The copy stands on the offset's ideal source instead (`espan_c span_c span_cm vcm 0
1`), which gives the same voltage and takes the current. On the final benches
(`signoff sim signoff/impasta.toml vbuf` and `line`, 2026-12-21, run folders `/work/runs/m6`
and `/work/runs/m7`): the vbuf rows read 0.013-0.030 at the six pairs, and the line bench at
ss, 125 °C meets every row with vcm at 0.76 V.
