# line: the first-loop bias made the line's extremes at the crossings

**Seen in.** The line bench at ff, 125 C on this branch's first-loop `dll_bias` (constant-gm
reference), schematic, 2026-12-20 (`signoff sim signoff/impasta.toml line --corner ff --at
temp=125`, stopped after 12 of 22 transients once the cause was clear): every ib was 43 uA
instead of 20 uA, tap 16 swung 0.575-0.584 V, and D(16) ran 2.06-3.01 ns from 0 to 50 % of the
span. With the bias branch's reference (20.8 uA there) the same line, then with a W = 8 um
cross-coupled pair, ran 182-362 ps a cell over 0-80 % of the +-0.45 V span and stopped
switching at 90-100 %, where the buffer gives I1 = 62 uA (deck `tuneb.tpl`, run folder
`build/hand` of the line worktree): hence W = 6 um (spice/dll_line.spice). At ss, -40 C the
first-loop bias gave 11.4 uA and the cells latched from 40 % of the span on (deck `tune.tpl`).

**Cause.** The bias current rose 3.7 times from ss, -40 C to ff, 125 C (design review L3), and
both the cells' current and the swing reference's resistor term follow it. The sign-off
corners pair ss with 125 C and ff with -40 C, where that spread partly cancels, so the first
loop never saw it (design review P2).

**Fix.** Outside the line: the resistorless bias reference of the bias block keeps every ib
within 17-23 uA over process, temperature and supply. The line was retuned on an ideal 20 uA
and on that reference (hand runs with the bias branch's `dll_bias`, the line bench's previews
in `build/prevA`, `build/prevB`); the line bench's figures on the merged circuits are in
doc/blocks/line.md.
