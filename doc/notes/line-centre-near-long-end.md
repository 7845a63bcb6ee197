# line: the centre sits near the span's long end when hot

**Seen in.** The line bench's tables with the bias branch's `dll_bias` (schematic,
2026-12-20): at ff, 125 C the measured span runs from vd = +0.86 V (I1 = 0.9 uA) to -0.33 V
(61.4 uA), so vd = 0, where `centre` holds Vctrl during the coarse search, lies at 72 % of the
span (I1 = 55 uA); at ss, -40 C it lies at 37 % (span +0.36 to -0.60 V). The cell delay at
80 % is then only 1.07 td_c at ff, 125 C against the 1.25 td_c of the fine-reach budget.

**Cause.** The control buffer's I1 against vd moves with process and temperature by about
0.5 V, while the centre stays at vd = 0. The line itself follows I1 as designed.

**Fix.** Open, and not in the line: the centre must sit near the middle of the span, which is
a matter of the control buffer's I1 curve or of the centring level. The line's rows are read
as the table stands.
