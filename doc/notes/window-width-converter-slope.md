# Window: W / td_c fell to 1.20 at ff because the converters read the replica cell's slow edge

**Block:** `dll_window`. **Seen:** CI run 628669c, window bench, schematic: W / td_c 1.31 at
tt, 1.44 at ss and 1.20 at ff (W 243.5 ps on td_c 202.9 ps at ff), against 1.25-1.5.

**Symptom.** The control buffer that landed before that run moved td_c to 203-229 ps, and W
did not follow it over the corners. The spread from ff to ss (0.24) was nearly the whole band
(0.25), so no size of the replica cell's fixed load could meet it at all three corners.

**Cause.** The replica cell itself tracked the line. A hand deck of dll_core (400 MHz, Vctrl
centred, 16 taps, e0, e2 and the line's taps read on the last three edges; run folder
`build/hand`, 2026-12-21) gave the cell's own delay as 1.34, 1.34 and 1.32 td_c at ff, tt and
ss. The rest of W is the difference between two CML-to-CMOS converters (`dll_window_l2c`):
e0's reads the c2l's output (20-80 % in 200-230 ps, 0.52 V swing) and e2's reads the replica
cell's (430-475 ps, and a swing of 0.50 V at ff down to 0.43 V at ss). The converter's
pair-and-mirror stage slows down with its input's slope and speeds up with its swing, so e2's
converter ran 27 ps ahead of e0's at ff, level with it at tt and 36 ps behind it at ss.

**Fix.** Every converter now reads the same edge: two CML buffers (`dll_window_cbuf`, 25 uA,
lvt pair W = 4, the c2l's loads) sit ahead of each of the three converters. The converter
difference became -11 ps at ff and -13 ps at ss in the hand deck. In the window bench, with
the replica's MIM at 3.0 um, W / td_c then read 1.30 at tt, 1.37 at ss and 1.38 at ff, but
early's zero had moved to 29 ps after the PD's at ff. The six buffers' tails and loads hang on
ib and vbp, where the int path's edges can kick both while ext's edges are in flight. With a
12 x 12 um MIM on each (ib to vss, vbp to vdd) the ff run read W 26 ps shorter (1.25) and
early's zero 15 ps earlier (9 ps after the PD's). That run also had the longest time step at
T/50 against T/100, so part of the change may be numerical. The MIM went to 3.2 um to centre W again.
The window bench's figures after the fix are in doc/blocks/window.md.

## Attempts (hand deck unless named)

- Faster converters (followers 20 uA, pair 60 uA, wider mirror): at ss the converter difference
  fell only from 36 to 29 ps, W / td_c 1.474 to 1.442.
- One CML buffer (lvt pair W = 1) ahead of each converter: W / td_c 1.226 at ff and 1.410 at
  ss. The buffer has too little gain to restore the slow edge.
- One CML buffer with an lvt pair of W = 4: 1.446 at ss, the converter's pair stage still 20 ps
  slower on e2's side.
- Two such buffers, MIM 2.9 um: 1.321 at ff and 1.387 at ss; MIM 3.2 um: 1.380 and 1.483.
- Two buffers, MIM 3.0 um, window bench (`signoff sim signoff/impasta.toml window`, old
  stretches at tt, the new ones at ss and ff, 2026-12-21): 1.304 at tt, 1.370 at ss, 1.383 at
  ff; early's zero 14.6, 2.9 and 29.1 ps after the PD's (ff out of its +-20 ps).
- The same with ib and vbp decoupled, ff: 1.255, early's zero 8.8 ps after the PD's.
- Decoupled, MIM 3.35 um: 1.462 at ff (early's zero 16.4 ps after the PD's); at tt late had
  not switched by 1.43 td_c, the top of that run's stretch.
- Decoupled, MIM 3.2 um (kept), window bench at every corner: 1.437, 1.424 and 1.411 at tt, ss
  and ff.
