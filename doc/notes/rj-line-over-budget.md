# rj: the line's random jitter over 3 ps

**Seen.** The model bench at tt (`signoff sim signoff/impasta.toml model --corner tt`, branch
rj4, 2026-12-21, schematic, model estimate) printed `rj_rms_ps` = 4.03 against the stretch
row's 3 ps, and `rj_cell_sigma_ps` = 1.08 against the architecture's 0.7 ps a cell.

The other corners, on the same code (design notes on the ss lag and the ff noise deck say how
they were taken): 8.70 ps at ss (10 taps at lock, 1.34 ps a cell) and 4.83 ps at ff (5 taps,
1.26 ps a cell).

**Cause.** Two sources carry it. The bias and control devices that every cell shares move all
five cells at lock together, so their variance grows with the square of the tap count: 714 fs
a cell, 3.6 ps for the line. At 10 MHz 64 % of that comes from the line's replica bias (its
reference diode XMB0 and sink XMB1, through vbp into every load) and most of the rest from the
control buffer's mirrors. The cell's own I2 and I1 tails come next with 0.69 ps a cell. The ISF
is wide: a kick still moves the edge by half its peak 250 ps before the cell's crossing, so
the settled output's noise counts almost as much as the transition's.

**Attempts at the figure** (all at tt, on the same lock point: 5 taps, inversion on, vd
+93 mV, beta 0.062):

- Every source read as broadband white at 1 MHz, the shared one included (hand run of the
  isf and noise decks at tt, branch rj4): 13.9 ps. The shared group's noise reaches the cell
  through the bias rails, which roll it off inside the band, so this overstates it.
- The shared group read as slow against the cycle at 0.1, 1, 10 and 100 MHz, its flicker at
  100 kHz only (the model bench's run above): 4.03 ps.
- As the last, the shared flicker also read at each frequency (commit 604ac94, the same run's
  files read again): 4.00 ps.

**Open.** No change to the circuit was tried here. The first candidates are a kit capacitor on
vbp and on the control buffer's outputs, to roll the shared noise off below the loop's
bandwidth (where the loop removes it), if the replica loop's settling allows, and longer tails
for less gm at the same current. The row is a stretch row, so it stays printed as missed.
