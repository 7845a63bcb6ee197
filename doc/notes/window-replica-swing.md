# Window: the copied replica bias does not reach its 0.4 V swing at tt

**Block:** `dll_window` (its `dll_window_rbias` is a copy of `dll_replica_bias` from
spice/dll_line.spice, less the reference diode). **Seen:** tt, 27 C, 1.80 V, operating point of
the whole block with I2 = 75 uA, I1 = 25 uA, ib = 20 uA (run folder, op deck).

**Symptom.** vref = 1.352 V (0.45 V below vdd, not 0.40: the 10-square xhigh_po resistor is
about 22.6 kohm here), but the replica's output sits at rep = 1.260 V, 0.09 V below vref: the
loop is open. vbp = 0.491 V, which is the lowest the OTA can drive: its output is the drain of
an nmos input device whose source (the tail node) sits one Vgs below the 1.35 V inputs. The
half-scale load (pfet_01v8 W=1.5 L=0.3, m = 2 on vbp plus m = 1 diode) needs vbp below that to
carry 50 uA at 0.4 V. So every load biased from this vbp swings about 0.54 V at tt instead of
0.4 V; the window's CMOS-to-CML converter measured a low level of 1.246 V (0.55 V swing).

**Cause.** A one-stage nmos-input OTA cannot pull its output below its tail node; the loads are
too narrow for the vbp it can reach.

**Fix.** Made in the line: `dll_replica_bias` was redesigned there at the same time (lvt
loads, a reference divider over an lvt diode, a long narrow OTA pair; see line-swing-ref.md and
line-load-settling.md). The window's copy (`dll_window_rbias`, and `dll_window_cell`) was
re-copied from that version, and the window's own CML stages were given the same half-scale
load (lvt W=2 L=0.35 on vbp + lvt W=1 L=0.35 diode). Rerun at tt (operating point inside a
20 ns transient): vref = 1.389 V, rep = 1.400 V, vbp = 0.828 V, the loop closed. The copies
must stay equal to the line's: when it changes, re-copy and rerun window_char.
