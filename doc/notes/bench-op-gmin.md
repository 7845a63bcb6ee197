# Bench: the operating point printed an ngspice error in the bias's resistor

**Seen:** the second loop400 run at tt (`signoff sim signoff/impasta.toml loop400 --corner tt`)
stopped on its pre-run: the log held `Error: 1.43979e+229, 2 out of range for ^ in line
b.xcore.xbias.xrb4.brbody`. A deck with the kit's models alone and one resistor gave no error;
the full core did.

**Cause:** the first plain Newton step of the operating point, from all nodes at zero, drives
the body expression of the kit's poly resistor model (a B-source inside
`sky130_fd_pr__res_xhigh_po`) out of range; ngspice prints the error, gives up that step and
finds the operating point by gmin stepping. The result was right, but any ngspice error voids
a run (the benches' rule, `benches/deck.py`), and it should.

**Fix:** every command bench's options start the operating point with gmin stepping
(`.options noopiter`, `benches/deck.py` OPTIONS). The third loop400 run at tt and the line
bench at tt ran with no error line.
