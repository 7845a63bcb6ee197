# line: the locking range read the frequency grid's ends

**Seen in.** CI run e278a33: wide_fmin_mhz = 150 and wide_fmax_mhz = 798 at every corner, the
two ends of the 150-800 MHz grid of `benches/coarse.py`. The figures met their limits but said
nothing about the line (design review L10).

**Cause.** The wide range is the run of grid points around 375 MHz that lock inside 20-80 %
of the span; where the line locks at every grid point, the run stops at the grid's ends and the
ends were printed as the range (with a note only).

**Fix.** The grid now spans 50 MHz to 2.5 GHz (150 x 1.01^j, j = -110..282), so that a real
line fails at both ends: below about 1 / (2 D(16)) no tap count reaches T/2, and at high
frequency W >= T/2 or the lock points leave the band. A range that reaches either end of the
grid raises an error and the bench exits non-zero. The test
`test_range_on_the_grid_end_is_an_error` runs the ideal table on the old grid, where it locks
everywhere, and expects that error.
