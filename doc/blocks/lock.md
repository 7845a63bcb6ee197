# The loop at lock

The benches that read the loop at lock (`power`, `jitter`, `supply`, `spe`) start the whole
transistor core already locked instead of running the sequencer from reset, which would take
700-800 cycles (45 CPU minutes). `benches/inlock.py` holds that start; every block is in
transistors through `dll_core`, and only the logic is replaced by level sources.

## Started in lock

A bench calls `inlock.start(corner, name, f_ref)`, which runs two ngspice processes.

1. **Pre-run.** One open-loop transient with the logic's outputs held (tap 8 selected, no
   inversion, centre and pd_en low, clr low) and the pump's capacitors preset by `.ic` on
   `xcore.vcp_p` and `xcore.vcp_n` to vd = +150 mV about 4/9 vdd (the bias's vcm). One
   ext_clk edge is read through all 16 taps at once (rising edge to each tap's rising
   crossing, falling edge to each falling crossing, the selected tap to `int_clk`). A 4 ns
   `centre` pulse then brings vd to 0 and the reading is repeated. The vd of each reading is
   measured, not assumed. With `supply_steps`, two more readings follow at vdd + 18 mV and
   vdd - 18 mV.
2. **Codes.** `inlock.choose` fits each tap count's edge error in vd through the two readings
   and takes the codes the sequencer would reach from vd = 0: inverted when the edge at 4 taps
   lies within half a period after ext_clk's, then the fewest taps from 4 whose edge is at or
   after ext_clk's. The lock point vd is where that tap count's error crosses zero inside the
   span, which is on the short side of the centre, as the fine loop finds it. The slope there
   gives the loop's per-cycle gain β = 2 Icp |dD/dvd| / C (Icp = 40 uA, C = 2 pF) and the
   delay gives the latency m = ceil(D/T).
3. **Main run.** A new deck with those codes as level sources, the pump preset to the lock
   point, and pd_en low for m + 2 cycles while the line fills. ngspice runs in pipe mode
   (`ngspice -p`), so the bench can stop the transient every 16 cycles, read the edges and
   decide whether to go on. The loop is settled when the mean edge errors of the last three
   successive 32-cycle windows each agree with the one before within 1 ps, no sooner than 5/β
   cycles after pd_en rises. The bench prints the larger of the two differences as
   `settle_ps` and the cycles since pd_en rose as `settle_cycles`. A run that does not settle
   within its cycle limit prints both, says so and exits non-zero.

   The plan asks for two windows. A pair either side of the loop's overshoot agreed within
   0.61 ps at 80 cycles in the first power run at tt, while the error went on to move 5 ps, so
   the benches ask for a third window.

The bench then runs on from the settled point (`Locked.run_to`), can change a source between
pieces (`Locked.alter`, used for the supply ripple) and reads its figures from the same
waveform.

`ext_clk` comes from an ideal pulse source through two kit inverters (nfet 1 / 4 um, pfet 2 / 8
um) on a supply of their own, so the ripple of the supply bench reaches only the DLL. `int_clk`
carries the port's 50 fF (`deck.core()`). Edges are read at vdd/2 with a 0.2 vdd hysteresis
band; the edge error is `int_clk`'s rising edge minus the nearest `ext_clk` rising edge, both at
the ports, so late is positive.

| bench | frequency | longest step | cycle limit | figures |
|---|---|---|---|---|
| power | 500 MHz | T/50 | 400 | `power_mw` (mean vdd power over 32 cycles, ext_clk edge to edge) |
| jitter | 400 MHz | T/200 | 160 | `dj_pp_ps` (peak-to-peak error over 64 cycles after settling) |
| supply | 400 MHz | T/100 | 160 | `sij_pp_ps`, `quiet_pp_ps`, `static_ps_per_mv` |
| spe | 400 MHz | T/50 | 400 | `offset_ps` (mean error over 32 cycles), `pd_skew_ps`, `up_minus_dn_ps` |

Every bench also prints `settle_ps`, `settle_cycles` and `cpu_minutes`. All use ngspice's
default tolerances.

## Mismatch in the spe samples

Under `samples = 8` signoff builds each sample's header from the kit's `tt_mm` (`ss_mm`,
`ff_mm`) section with `.option seed=N`; that section sets `MC_MM_SWITCH=1`. In the kit's
continuous models this switch turns on the AGAUSS mismatch term of every device type the
design uses: `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt` (threshold and
mobility terms), `res_xhigh_po` (and its `_0p69` wrapper), `res_high_po` and `cap_mim_m3_1`.
The pump and the detector are ordinary instances of these devices, so their mismatch is on in
every sample. The pre-run and the main run of one sample use the same seed and the same order
of device instances, so they draw the same sample.
