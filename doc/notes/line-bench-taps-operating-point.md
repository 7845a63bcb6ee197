# line bench: a taps run lost its preset, and the long end read a period late

**Seen.** CI run 628669c, line bench at tt, -40 C: the table check stopped the bench with "D not
increasing in p: D[inv=1][tap 1] goes from 501.399 to 483.415 ps between 30 and 40 %". The same
run read D(16) = 7.23 ns at inv 1, 90 % against 5.18 ns at inv 0, and 7.59 ns at inv 0, 100 %;
ss, -40 C read 7.33 ns at inv 1, 100 % against 5.29 ns at inv 0. Neither of those broke the
check, since they still rose with p.

**Cause.** Two faults, one in the operating point and one in the reading.

- In taps_1_3 (inv 1, 30 %) dynamic gmin, true gmin and source stepping all failed, and ngspice
  fell back on its transient operating point. That one ignores `.ic`, so the pump's preset was
  lost: vcp_p and vcp_n started at 0.388 and 0.314 V instead of 0.902 and 0.698 V, vd at 74 mV
  instead of 204 mV, and the line ran at a point near 50 %. At -40 C every taps run's
  operating point failed dynamic gmin stepping before true gmin stepping found it, which took
  30 to 40 s of each 60 s deck. A `.nodeset` from a converged deck fixed taps_1_3 in a hand run
  but saved no time: gmin stepping restarted even from the exact solution.
- Near the long end the line, starting from rest, swallows its first pulse: at tt, -40 C, 90 %
  and inv 1, tap 15's first pulse reached +0.17 V differential and tap 16's only -0.04 V. The
  reader paired the n-th edge of every tap with the n-th causing edge, so from tap 16 on it
  took the next pulse and read the delay one period (2 ns) long.

**Fix.**

- A stairs run holds vd at each of the 11 control points in turn from the short end (vcp_p,
  vcp_n held by the span's elements, inv 0, ext_clk low), then at vd = 0; there inv and
  ext_clk go high and vd = 0 is held once more. It writes every node. Its one operating point,
  at the short end, is found by gmin stepping as before. Each taps run pins every node to the
  stairs run's state at its point with `.ic` (ngspice cannot name the devices' internal body
  nodes in `.ic`, so the run keeps its operating point rather than `uic`). With everything
  pinned, a plain Newton iteration converges in about 6 steps instead of 30 to 40 s of gmin
  stepping. inv 1's transient runs in the same ngspice run as inv 0's, pinned to the same
  state with inv and the source flipped: the flip at the centre moves only the receiver, PD,
  window, divider and driver (checked), which change over in the first 0.2 ns. At tt, -40 C,
  40 % this read D(16) 2765.1 ps and a 0.462 V swing, as inv 1's own pinned run had. The delay
  and sampler runs are pinned to the centre's state. With the mux, the output buffer and the
  pump's centring switch left free (they differ there: another tap, centre = 1) the delay
  run's operating point fell back on gmin stepping and took 107 CPU seconds (tt, -40 C), so
  every node is pinned and an int_clk edge before ext_clk's first is not counted.
- Holds are 40 ns, and 120 ns at 10 and 20 % of the span: near the short end I1 is about 1 uA
  and the buffer settles slowly. A first stairs run that went back down to the short end with
  inv 1 left vctrlb still falling 14 mV in the last 10 ns of a 40 ns hold (tt, -40 C), so the
  short end is now only the run's starting point. The bench stops if vctrl or vctrlb moves
  more than 0.5 mV over the last 10 ns of any hold.
- A run whose vd starts more than 1 mV from its preset, or whose stairs state was held at
  another vd, stops the bench.
- The reader follows the second causing edge down the line: tap k's edge is its first rising
  edge after tap k - 1's, and int_clk's the first after tap 16's. A step longer than half a
  period means a pulse was lost and is an error. Tap 16's swing is read over the period around
  that edge. At tt, -40 C, 100 % and inv 0 the long end now reads D(16) = 5.70 ns, where the
  run of CI 628669c read 7.59 ns.

Hand run of the pinned taps deck at tt, -40 C, 100 %, inv 0 (`build/scratch/s2.sp`,
2026-12-21): the same delays to the picosecond with and without gmin stepping after the pin.
