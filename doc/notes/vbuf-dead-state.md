# Control buffer and bias: dead operating points held by the xhigh_po model

**Seen.** The line bench's stairs run at tt, 125 C found an operating point at the span's short
end in which vctrl and vctrlb stayed at 1.0895 and 0.3745 V whatever vd
(`doc/notes/line-bench-stairs-dead-buffer.md`). A hand operating point of the whole core at
vd = +0.513 V, tt, 125 C, with the bench's options (gmin stepping from zero), lands in the same
state. The buffer's node `sa` sits at 37.5 V and `sb` at -0.78 V, the steering resistor's inner
nodes at 37.9 and -1.15 V, and `da` at vdd. The buffer alone, with 20 uA into `ib` and a
`.nodeset` on those nodes, keeps the state at vd = +0.51, 0 and -0.30 V. From a `.nodeset` on
the live state it finds the live state at the same points. A hand probe at ff, 125 C found a
second such state (vctrlb 0.4406 V at vd = +0.40, +0.51 and +0.60 V).

**Cause.** The kit's `res_xhigh_po` model scales its body resistance by
1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), with V the voltage across the body. For our
1.5 um body this reaches zero at about 16 V and is negative beyond. With 39 V across it, the
resistor drives the tails' current backwards, the pair's I1 side (P1) has its source 36 V
above its gate, Ia = 0 and the I1 mirror is off at every vd. No node of the circuit can reach
37 V from a 1.8 V supply, so the closed loop cannot fall into this state. Only the DC solver
finds it, and a bench that starts from such an operating point reads a dead line.

**Attempts.**

1. A minimum pfet from `sa` to vdd, gate and source on vdd, as a clamp. The operating point from
   the dead `.nodeset` then found the live state. A transient started in the dead state (`.ic`,
   buffer alone, tt, 125 C) still settled with `sa` at 15 V. Near its zero crossing the negative
   resistor carries whatever current the clamp takes, so no finite clamp removes the state.
2. The resistor changed to `res_high_po_0p69`, l = 8.9 um, whose kit model is linear
   (4.76 kohm against 4.73 kohm at tt, 27 C). Started in the dead state, the buffer alone reached
   the live vctrlb within 20 ns (0.975 V, 1.0007 V at 200 ns against 1.0007 V live). Whole-core
   operating points at tt, 125 C (vd = +0.40, +0.513, +0.60 V) and ff, 125 C (+0.30 to +0.70 V)
   all found the live state. These were hand runs in a design folder, schematic.

**Fix.** Attempt 2 is the buffer's circuit. high_po rises 8.5 % from -40 to 125 C where
xhigh_po stayed within 1 % in these models, so the span at 125 C widens a little against -40 C.
The `vbuf` bench now also starts the whole core with the buffer's nodes pinned to the dead state
and vd at 0, lets them go, and prints `dead_exit_ok` and `dead_exit_ns`, the time after which
I1 stays within 2 % of Ibias of its value on the ramp at vd = 0.

**The bias's divider.** With the buffer on high_po, the line bench's span run at tt, 125 C
(`signoff sim signoff/impasta.toml line --corner tt --at temp=125 --out build/tt125`, branch
vbuf4, 2026-12-21) found I1 flat at 37.5 uA over the whole ramp. Its operating point at
vd = -1 V had put the bias's vcm divider, nine xhigh_po units, at up to 77 V, with vcm at
2.59 V. The same deck found the live state with the buffer on xhigh_po, so which state gmin
stepping reaches is chaotic and the model must go. The divider's units are now high_po, w = 1,
l = 29.6 um (10.0 kohm at tt, 27 C against 9.99 kohm), and the same operating point finds vcm at
0.800 V. vcm is a ratio of matched units, so high_po's temperature coefficient does not reach
it. The bias bench's rows stay met with the new divider (`signoff sim signoff/impasta.toml bias
--corner tt` and `--corner ss,ff`, branch vbuf4, 2026-12-21, schematic): both start ratios 1
at every temperature and supply end, and `bias_current` 19.8-21.6 uA at tt and 19.7-21.9 uA
over ss and ff. The line's replica bias still has two xhigh_po resistors with the same hazard.
