# vbuf: the first folded buffer read the common mode at the short end when hot

**Seen in.** Hand DC sweeps of the buffer alone (run folder `build/hand` of branch vbuf,
`bufdc.py`, 2026-12-21, schematic) on the first folded version: native pair, Ifold into `da`,
a W = 32 / L = 1 pmos cascode whose gate came from a plain pmos diode at 10 uA, no bleed. It met
the row cold (0.017 at ss, -40 C) but not hot: 0.28 at tt, 125 C, 0.30 at ss, 125 C and 0.54 at
ff_hot, each just inside the span's short end, with the P1 device at W = 10. At W = 30 it was
still 0.19-0.56 hot.

**Cause.** The cascode's source `da` is its gate plus its own Vsg, and that Vsg falls with I1.
Near the short end I1 is a few uA, the cascode is in weak inversion, and at ff_hot `da` fell
from 1.28 V to 0.96 V, 0.23 V above P1's source. P1 left saturation, its current followed its
drain and source, and so the common mode. The plain diode also left `da` 0.14 V lower at
ff_hot than at ss_cold, because the diode in strong inversion and the cascode in weak inversion move
differently with temperature.

**Fix.** Three changes, each seen in the same sweeps:

1. A 5 uA bleed from `vctrlb` keeps the cascode conducting at least 5 uA inside the span, so
   `da` no longer collapses before I1 reaches zero (worst ratio 0.054, from 0.56).
2. The cascode's gate comes from a diode at the cascode's own density under a resistor from
   vdd (`res_high_po_0p35`, about 41 kohm at 10 uA), so `da` sits a resistor drop below vdd at
   every temperature. A drop of 0.37 V left Ifold short of saturation hot (I1 at the long end
   0.426 Ibias at ss_rc_low), and 0.53 V put P1 out of saturation at the short end (0.33 at
   ss, 125 C). 0.41 V meets both.
3. The cascode W = 64 / L = 0.5, in weak inversion over the span, so `da` moves about 0.18 V
   from the long end to the short end instead of about 0.29 V.

Worst ratio of the hand sweeps over the six corners and four crossings after the three
changes: 0.030 (ff_hot), and 0.029 (ss, 125 C) after Ifold was taken from `nb`
(`doc/notes/vbuf-clamp-supply.md`). The benches' figures are in `doc/blocks/vctrl_buf.md`.

A cascode gate referred to ground instead of vdd was tried to let Ifold follow the supply the
way the fixed 100 uA does. It failed the row at 1.89 V, hot (0.22 at ff, 125 C), because the
pair's sources rise with vcm = 0.444 vdd and `da` did not.
