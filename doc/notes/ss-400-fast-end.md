# 400 MHz at ss: the loop locks at 5 taps inverted, near the line's fast end

**Seen.** The long rows on the extracted line (commit b871a6a, 2026-12-21, runs in
`build/rows/` of branch rows5) put the 400 MHz loop at ss (125 °C, 1.71 V) at 5 taps with the
input inverted, where the schematic runs of tworun400 and jitter had it at 10 taps without
inversion. Three rows fail or go unmeasured there:

| run | where it locked | result |
|---|---|---|
| `signoff sim sweeps/rows.toml tworun400 --corner ss --out build/rows/tworun400_ss` | settling run 5 taps, inv 1, vd +211.6 mV; transistor lock point vd +266.1 mV, -0.65 ps/mV | `lock_400_sign` missed: the early start moved +4.6 ps and the late start -1.3 ps in ten cycles, against three solver errors of 10.2 ps |
| `signoff sim sweeps/rows.toml jitter --corner ss --out build/rows/jitter_ss` | pre-run 5 taps, inv 1, vd +228 mV, -0.86 ps/mV, β 0.034 (5/β = 146 cycles) | `dj_400` not measured: not settled to 1 ps within the bench's 152 cycles (last window difference 3.2 ps); the unsettled read gave 2.9 ps peak-to-peak |
| `signoff sim sweeps/rows.toml compare --corner ss --out build/rows/compare_ss` | pre-run as jitter; vd +347.5 mV before the step | `model_step` not measured: not settled to 1 ps within 160 cycles (7.3 ps); the unsettled step error read 19.5 % |

In the schematic runs before (tworun400 on branch tworun4, jitter on branch jitter and in
8bb45a7's long rows) the loop locked at ss at 10 taps, inv 0, vd +56 to +74 mV, where the
path moves 2.6 ps/mV.

**Cause.** The line at ss is about 11 % faster at vd = 0 than when those runs were made: the
transistor cell delay in tworun400's tuning read 224.6 ps on branch tworun4 and 199.9 ps now.
The extraction is not what moved it. We ran that tuning deck (vd = 0) again by hand with the
schematic line in place of the extracted subcircuit and dll_core as it was before f46a6c5
(10 fF a tap, 40 fF a control line), all other blocks as today. It reads 196.9 ps, against
199.9 ps extracted (`build/hand/ss_line`, branch rows5, 2026-12-21). At ff the same comparison
gives 168.0 and 169.4 ps (doc/notes/tworun-sign-ff-extracted.md). The change came with the
blocks merged after those runs, among them the control buffer's clamp at Ioff 18 µA and the
bias's high_po divider (branches clamp4 and vbuf4); which of them moved it was not measured.

With the faster line the delay still needed at 4 taps without inversion is 1272 ps, just over
half a period, so MODE's start inversion is not written (it was at 1172 ps before). The search
then inverts and stops at 5 taps, where the edge needs vd of +210 to +350 mV, toward the short
end of the span (+0.53 V at ss, 125 °C in the line page's extracted run). There 5 taps give the
loop a quarter to a third of the gain that 10 taps gave at +60 mV, and β falls to 0.024-0.034.
Ten cycles move an edge too little for the sign check, and the started-in-lock benches cannot
pass their settling test within their cycle limits. The late start in tworun400 even moved
2 ps later over its first four cycles before it turned.

**Fix.** Not made: the brief for these runs allows no change to the design or to the benches'
counts. Two directions for the loop's owners. The logic could prefer the tap count whose lock
point lies nearest the span's centre, since at ss the tuning table puts a lock at 10 taps
without inversion near vd = -25 mV as well as the one at 5 taps inverted near +230 mV. Or the line's ss delay at vd = 0 could be
brought back near 225 ps, so that the needed delay at 4 taps falls below half a period as it
did. The rows at tt and ff are met in the same runs.
