# tworun400: operating points of the hybrid and preset decks

**Seen.** The first tworun400 runs at ss and ff (`signoff sim signoff/impasta.toml tworun400`,
2026-12-20) stopped on ngspice errors at the operating point, the run voided as every run with
an error is:

- the hybrid deck (line, mux, output buffer and divider behavioural, the other six blocks in
  transistors, vd preset by `.ic`): `Error: ... out of range for ^ in line
  b.xcore.xcp.xrcn.brbody` (and `xbias.xrb4`), 350 times; dynamic gmin, true gmin and source
  stepping all failed. With only the line behavioural it failed the same way; with only the
  mux, the output buffer or the divider it converged;
- the transistor tuning deck at ff with vd preset to +0.15 V: one such error in dynamic gmin
  stepping, which then failed over to true gmin stepping.

**Cause.** A behavioural ramp (`benches/behav/`) has no DC path beyond its end stops but its
1 Gohm. A Newton step from y = 0 sends y to R K x, some 3.5 MV, where the end stop gives zero
current and zero slope, so the next step returns y to 0: the iteration cycles, and the kit's
poly resistors in the pump and bias see node voltages far out of range on the way. The
transistor deck with a preset is close to the same edge: its first gmin steps also pass
through such voltages at ff.

ngspice's transient operating point (`optran 0 0 0 100n 10u 0`) avoided the printed errors but
was wrong: the bias's vcm came out at -1.34 V and vctrlb at 0.22 V, and it ignores `.ic`, so
the preset vd was lost.

**Fix.** Each behavioural ramp gets a 10 mS limiter beyond +-1 (`b_h` in the line, mux and
output buffer models); the ramp never reaches it, so the models' delays are unchanged. Every
deck of tworun400 after its first starts from the centred transistor core's operating point:
the first deck prints all node voltages, the later ones carry them as a `.nodeset` (without
the four replaced blocks' inner nodes in the hybrid decks) and use a plain Newton iteration
(no `noopiter`). The op of the hybrid deck then converges in the first iteration, with vcm
0.7602 V and vctrl / vctrlb 0.988 / 1.077 V at ss, as on transistors, and no error line.

## The preset decks at ff, and the held runs

**Seen.** The first whole run at ff after the smooth integrators (`signoff sim sweeps/rows.toml
tworun400 --corner ff`, branch tworun4, 2026-12-21, 09:23) lost its first tuning deck (vd preset
to +0.30 V) at the operating point. From the centred core's `.nodeset` the plain iteration
failed, true gmin stepping failed, and source stepping failed on a singular matrix at
`xcore.xbias.xrt5.t1`. ngspice then went on with its transient operating point, which ignores
`.ic`. The ff corner runs at -40 °C. A later run that retried such decks from zero with true
gmin stepping alone failed the same way (the 10:12 run, commit e23d60a). At ss the
held runs, preset to the hybrid's settled vd and its common mode some 45 mV below vcm, needed
source stepping from the `.nodeset`, and one of them (the probe at the settled vd, run by hand
on the files of the 09:22 ss run) failed it.

**Cause.** The `.nodeset` holds the centred core, with the pump at vcm and vd = 0. A preset far
from that (vd = +0.30 V at -40 °C, or a common mode 45 mV low) starts the plain iteration far
from the answer, and the steps that follow start from the same place.

**Fix.** Dynamic gmin stepping from zero, without the `.nodeset`, as the started-in-lock
benches start their preset decks. On the ff tuning deck it failed and handed over to true gmin
stepping, which converged; on the ss probe it converged alone in 639 iterations. The held runs
now always start that way. The tuning and hybrid decks keep the `.nodeset` start, which at ss
converges at once, and on the first failure of a kind the bench reruns that deck from zero and
starts every later deck of that kind in the run from zero. ss does not fall back; ff pays one
failed tuning deck, about 3.5 minutes of wall time.
