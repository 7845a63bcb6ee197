# vbuf: the follower buffer lost its common-mode rejection cold at low supply (V3)

**Seen in.** `signoff sim signoff/impasta.toml vbuf --corner ss --at temp=-40` (branch vbuf at
75f6a7e, 2026-12-21, schematic): `cm_ratio_max` 1.081 against 0.1, span +0.356 / -0.334 V,
1.1 CPU minutes. The crossings run had read 1.081 at ss_cold and 0.136 at ff_hot
(`doc/notes/crossings.md`). The same bench at the temperature ends that CI's corners do not
run (a copy of 75f6a7e, 2026-12-21) read 0.107 at ff, 125 C and 0.094 at tt, 125 C. Hand DC
sweeps of the buffer alone (ideal 20 uA into `ib`, 16 gate copies of the cells' tails on each
output, run folder `build/hand` of branch vbuf, `bufdc.py`) gave the same picture: 1.13 at
ss, -40 C, and above 0.1 at tt and ff, 125 C (0.109, 0.116) and at ff_hot (0.141).

**Cause.** Two separate ones.

- Cold. The lvt pmos followers' shift is mostly the device's threshold: 0.73 V at ss, -40 C
  and 0.29 V at ff_hot at the same 10 uA. At 1.71 V and -40 C the follower on the higher input
  reached 1.62-1.65 V, leaving its current source less than 0.1 V, and at the long end the I1
  side's source `sa` sat at 0.78 V under a drain `da` of 0.85 V (one lvt Vsg below vdd), so P1
  was in triode. I1 then followed the common mode (hand sweep: dI1/dVcm +21 uA/V against
  dI1/dvd -42 uA/V at vd = -0.2 V).
- Hot. At the long end I1 = Ta + Tb - Ioff, so every uA/V of the tails' common-mode response
  reached I1 in full while I1's own slope had fallen to a tenth of its peak. At ff_hot the
  buffer's I1 moved 1.1-1.6 uA/V with the common mode over the whole span, enough for 0.14
  where the span's long end is read.

No sizing of the followers fits both ends: at the density that lowers their shift to 0.58 V at
ss, -40 C (W/L = 256 at 5 uA) it is 0.09 V at ff_hot, where the pair's Vgs of about 0.6 V
would leave its sources near 0.1 V at the span's ends (an estimate from the same operating
points).

**Fix.** A new input stage and output (`spice/dll_vctrl_buf.spice`, `doc/blocks/vctrl_buf.md`).

- A pair of native 3.3 V nmos (`nfet_03v3_nvt`, L = 0.9 um) on the pump's outputs, without
  followers. Their Vgs is 0.08-0.31 V over the corners (hand operating points at 40-76 uA), so
  the sources sit at 0.46-0.83 V over the span, where the cascoded tails keep saturation.
- The I1 side folded: its drain `da` is fed by a current Ifold from the reference and passes
  the rest through a pmos cascode into the `vctrlb` diode, less a 5 uA bleed. `da` sits
  0.4-0.6 V below vdd instead of one Vsg below it, and both of I1's limits are ratios of the
  reference, so neither clamp depends on the tails or on the common mode.

`signoff sim signoff/impasta.toml vbuf --corner ss --at temp=-40` on the new buffer (branch
vbuf, 2026-12-21, schematic): `cm_ratio_max` 0.013; the other corners and crossings are in
`doc/blocks/vctrl_buf.md`.
