# model: the PD's arming cycles read as a weak UP current

**Seen in.** `benches/model_bench.py`, pump deck, tt (`signoff sim signoff/impasta.toml model
--corner tt`, branch model, 2026-12-20, first run): kcp up 2.90e7 V/s against dn 3.53e7 V/s,
`mismatch_pct` = -19.6 and `icp_ua` = 32.1, far outside the pump's own bench (40 uA, up/dn
within 2 %).

**Cause.** The first two cycles after pd_en rose had an edge error of 260-265 ps and no
change of vd at all: the self-initialising PD arms on the third ext_clk edge after `en`
(doc/blocks/pd_div8.md). The least-squares fit took them as UP pulses that moved nothing.

**Fix.** The first three ext_clk edges after pd_en rises are left out of the fit (the fourth
is the latest the PD arms on). Second run, same command: kcp up 4.00e7 V/s, dn 4.25e7 V/s,
`icp_ua` = 41.2, `mismatch_pct` = -5.9. The remaining gap between up and dn is measured on
different halves of the span (vd from 0 to +0.1 V for up, 0 to -0.1 V for dn), so it holds
the pump's change of current with its output voltage as well as its mismatch.
