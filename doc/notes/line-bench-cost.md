# line bench: CPU time over the 12-minute aim

**Seen.** CI run 628669c: 16.4 to 32.0 CPU minutes a run where printed (tt 125 C 18.0, ff -40 C
32.0, ff 125 C 16.4, ss -40 C 27.7), about 145 for the six. The aim is 12 a run.

**Where the time went.** A hand run of CI's taps deck at tt, -40 C, 50 % (`build/scratch`,
`rusage all`, 2026-12-21) took 65 s: 7 s to load the kit's models and the netlist, 38 s for
the operating point (dynamic gmin stepping failed, true gmin stepping found it) and 19 s for
the 6.2 ns transient at T/100 (357 timepoints). Every taps run at -40 C went the same way, so
the operating points were about 60 % of the 22 taps runs. The sampler run took 56 to 103 ns
at 40 ps steps (2 to 5 wall minutes on the loaded machine), the span run about a minute.

**Attempts**, each with its run:

1. A `.nodeset` of a converged deck's solution, plain Newton: gmin stepping restarted even
   from the exact solution, 70 to 86 s (hand runs `b05.sp`, `b13.sp`, tt, -40 C).
2. `rshunt` of 1e12, 1e10 and 1e9 ohm, `gmin=1e-11`, `itl1=400`, `gminsteps=20`: 25 to 45 s
   for the operating point, never the plain iteration (hand runs `e_op` to `q_op`).
3. A DC sweep of vd with the pump held, each point from the last: gmin stepping again at
   every point (hand runs `m_dc`, `n_dc`).
4. `uic` from every node of a stairs run: the kit's FETs have internal body nodes that `.ic`
   cannot name, which started at 0 V and stopped the run ("timestep too small", first line
   run at tt, -40 C).
5. Every node pinned by `.ic` to a stairs run's state, operating point kept: plain Newton in
   about 6 iterations, 1.7 s (hand run `s2.sp`); the delays equal those of the gmin-stepped
   deck to the picosecond (doc/notes/line-bench-taps-operating-point.md).
6. Longest step T/50 instead of T/100: 223 timepoints against 357, delays within 2 ps (hand
   run `r_full.sp`, tt, -40 C, 50 %).
7. The two inversions of a point in one ngspice run: 54 CPU seconds against 57 for two runs
   at tt, -40 C, 40 % (hand run `w.sp`), with the same D(16) to 0.1 ps.
8. A delay and a sampler run with the mux and the centring switch left free: 96 and 210 CPU
   seconds at ss, 125 C in gmin stepping; both are now pinned throughout.

The taps transients themselves are now the largest part: each is the warm-up period, the
line's delay and a period after tap 16's edge for its swing, about 6 Newton iterations a
timepoint, 2.7 CPU seconds a simulated ns at -40 C.

**Result.** With attempts 5 to 7 and the pinned delay and sampler runs (branch line,
`signoff sim signoff/impasta.toml line --corner C --at temp=T`, 2026-12-21, on a machine
running about 13 ngspice processes on 8 cores), CPU minutes a run, with span / stairs /
11 taps runs / delay / samplers in seconds: tt -40 C 16.0 (71 / 52 / 623 / 25 / 185 s); tt 125 C 12.9 (48 / 67 / 510 / 22 / 124 s); ss -40 C 13.6 (75 / 74 / 503 / 22 / 142 s); ss 125 C 12.7 (50 / 34 / 533 / 21 / 127 s); ff -40 C 20.6 (69 / 64 / 801 / 31 / 271 s); ff 125 C 12.2 (44 / 39 / 470 / 23 / 156 s). That is 88 CPU minutes for the
6 runs, against about 145 in CI run 628669c, but every run is still over 12 minutes.

**Not yet tried.** The sampler run is the next largest part (127 to 271 s): sweeping each
switching point with fewer, wider steps far from its expected place, or fewer skipped edges,
would cut it by a fifth or so. The stairs run's own operating point (gmin stepping, about 30 s
at -40 C) could be pinned to the span run's state at its +1 V hold. A taps run's length could
be bounded by extrapolating the previous points' delays instead of taking the last one, about
5 % of each transient.
