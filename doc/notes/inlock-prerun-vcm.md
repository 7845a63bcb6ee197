# Started-in-lock pre-run: vcm read at the low supply step

**Seen in.** The supply run at tt (`signoff sim signoff/impasta.toml supply --corner tt`,
branch jitter, 2026-12-21, schematic). Its pre-run noted vcm 0.7919 V where the jitter run's
pre-run at the same corner noted 0.8002 V, and the main run's pump started at a common mode of
791.9 mV.

**Cause.** `inlock.pre_run` takes vcm from the last sample of the pre-run's waveform. With
`supply_steps` the last reading is at vdd - 18 mV, and vcm follows the supply (4/9 of it), so
the preset common mode is 8.3 mV low.

**Effect and fix.** The supply run still settled by the rule (0.76 ps at 143 cycles), since
the common mode drifts towards about 778 mV in any case, so no figure is wrong. The fix is to
read vcm inside the vd = 0 reading at the nominal supply; it is not made yet.
