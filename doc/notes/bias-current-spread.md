# bias: output current follows temperature and the resistor corner

**Seen.** The constant-gm core gave 14.5 / 19.8 / 30.1 uA at -40 / 27 / 125 C (tt, nominal
resistor) and 11.3-42.6 uA over process x resistor corner x temperature, -42.7 % to +115.3 % of
its tt value against a +-15 % budget (design review L3). The CI corners hid it, since ss pairs
the high resistor with 125 C and ff the low one with -40 C, and the two trends cancel there.

**Cause.** A constant-gm core gives I = 2 / (mu Cox (W/L) R^2) (1 - 1/sqrt(K))^2. The kit's
xhigh_po has a +-15 % corner, worth +38 / -24 % through R^2, and mobility falls with
temperature. The kit's process corners barely move mobility (ss and ff within 2 % of tt here).

**Attempts.** Each was swept with benches/bias_spread.py (tt / ss / ff x res low / nominal /
high x -40 / 27 / 125 C at 1.80 V, branch bias, 2026-12-20, schematic).

1. Constant-gm as built: -42.7 % to +115.3 %.
2. Constant-gm with an iso_pw resistor (tc about +3.5e-3/K) in series with the xhigh_po, seven
   tenths of the resistance at 27 C: temperature flattened to -10..+1 % at each resistor
   corner, but the p-well's +-27 % corner widened the resistor spread to -36 % / +67 %.
3. The resistor replaced by a triode NMOS whose gate sits on `ng`: in strong inversion such a
   core has no current of its own (both sides scale as sqrt(I)), and the start-up set it near
   0.7 uA, whatever the device's length.
4. The triode NMOS (`xmn3`) with its gate on a separate long diode in strong inversion (`xmn4`,
   fed from the PMOS mirror), the pair `xmn1` / `xmn2` near weak inversion, core at 5 uA and
   outputs at 4 times that: -0.6 % to +6.9 %, 19.99 uA at tt. But the current rose 6 % from
   1.71 to 1.89 V (2.8 % before): `xmn2`'s drain follows `pg`, and its output conductance
   shifts the pair's 47 mV by 1.2 mV.
5. As 4, with a low-Vt cascode (`xmc`, W10 L0.5 x 16, gate on `ng`) holding `xmn2`'s drain at
   0.12-0.17 V, and `xmn3` widened from 2.855 to 3.065 um for 20 uA: -0.3 % to +7.2 %,
   20.00 uA at tt, 2 % from 1.71 to 1.89 V. Kept.

**Fix.** Attempt 5. I = 2 b3^2 (n UT ln K)^2 / b4, with b3 / b4 kept well above 1 (the core
has no operating point of its own below it: a W1 L1 triode device against a W1 L2 diode fell
back to the start-up's current). Lengths 4 and 8 um put `gb` near 1.2 V and bring the
current's sensitivity to `xmn3`'s width down from 3.5 to 2.2 % per %. The cascode is low-Vt
and wide because `pg` falls to 0.33 V at ss, -40 C, 1.71 V, which leaves it 0.2 V. Over
temperature, supply and the three corners the outputs stay within 19.67-21.85 uA (-1.7 % to
+9.3 %). Mismatch sigma at tt is 4.7 % (7.1 % before). The wide pair and cascode on `pg` also
held it to ground at high frequency, so the outputs rejected supply ripple by only 21 dB from
1 MHz up (33 dB before); about 7 pF of PMOS gate from `pg` to vdd (`xcpg`) brings it back to
32 dB up to 30 MHz.

**Run.** `python3 benches/bias_spread.py` (about 6 CPU seconds) and `signoff sim
signoff/impasta.toml bias --corner tt` (and ss, ff), branch bias, 2026-12-20, schematic; the
figures are in doc/blocks/cp_bias.md. The row bias_current (17-23 uA at every corner,
temperature and supply end) keeps it in CI.
