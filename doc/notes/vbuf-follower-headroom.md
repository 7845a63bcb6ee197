# vbuf: the level-shift followers ran out of headroom

**Seen in.** DC sweeps of the second buffer (run folder `/tmp/bufrun`, decks `d/r_*.sp`):
first with W = 8 / L = 1 followers at 20 uA, which lifted the inputs by 0.74 V, so the high
side's follower reached 1.69 V and its source stopped; then, with W = 32 / L = 1 followers,
I1's common-mode ratio was 0.06 at tt but 0.15-0.20 at ss near the short end.

**Cause.** At ss (1.71 V) the follower on the higher input sat at 1.45-1.52 V, leaving its
current source (lvt W = 16, L = 2-4, at pb's density) 0.19-0.26 V. Its current then moved
10-17 uA/V with the common mode, and only on that side, so part of the common mode became an
offset in vd.

**Fix.** A second pmos reference at a quarter of pb's density (W = 64 / L = 2 at 20 uA) feeds
the followers' sources (W = 32 / L = 2, 10 uA each), which stay in saturation down to
~0.15 V. The ratio at ss fell to 0.09, and after the cascode change to 0.08.
