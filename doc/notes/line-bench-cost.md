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
