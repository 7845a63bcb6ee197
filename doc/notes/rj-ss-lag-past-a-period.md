# rj: the kicked cell's edge paired with the wrong tap edge at ss

**Seen.** The model bench at ss (`signoff sim signoff/impasta.toml model --corner ss`, branch
rj4, commit 604ac94, 2026-12-21) made its fits and printed the lock-time and bandwidth figures,
then stopped in the noise part: "tap 10 shows no edge within a period of cell 3's". The bench
exited with 1, so signoff read no figure of the model bench at ss.

**Cause.** The lock point at ss uses 10 taps. Seven cells lie between cell 3 and tap 10, about
1.5 ns, and the pre-run paired cell 3's last edge with the first tap edge after it, which came
after the run's end. With more taps the lag passes a period, and the first tap edge after a
cell edge belongs to the cell's previous edge.

**Fix.** The tap edge is looked for at the model's lag, D_k - D_3 at the lock point, from the
last of the cell's edges for which it lies inside the pre-run, and the kicked run ends a lag
after its last kicked cycle. A hand run of the noise part at that run's lock point (10 taps, no
inversion, vd +62 mV, beta 0.104) gave 8.75 ps, and the bench rerun at commit ab89179
finished cleanly with 8.70 ps (3.9 CPU minutes for the noise part, 14.5 for the bench).
