# cp: lvt PMOS switches drawn at L = 0.15 um

**Seen.** The first netlist of `dll_cp` used `pfet_01v8_lvt` W = 2 L = 0.15 for the steering
and centring switches; ngspice stopped with "could not find a valid modelname" for
`xsp1o`.

**Cause.** The kit has no pfet_01v8_lvt bin below L = 0.35 um (nfet_01v8_lvt goes to 0.15 um).
The switches need lvt because the regular pfet_01v8's |Vth| is about 1.0 V at tt: with its gate
at 0 V it would barely conduct at the pump's low output (0.55 V).

**Fix.** Every pfet_01v8_lvt switch at L = 0.35 um (steering and centring gates).

**Run.** /work/runs/cp, first `benches/cp_char.sp` at tt.
