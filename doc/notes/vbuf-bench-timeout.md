# vbuf: the first bench run timed out

**Seen in.** `signoff sim signoff/impasta.toml vbuf --corner tt` (branch buf, 2026-12-20): the
bench had not finished after its 10 minutes, with three sweeps of vd in 5 mV steps over
dll_core.

**Cause.** Each DC point of the whole core costs 0.1-0.3 s of CPU (hand runs `v2/s1.sp`,
`v2/s2.sp`: 1.7-1.8 CPU minutes for three sweeps in 10 mV steps), more while other benches
share the machine; 5 mV steps doubled the points for no gain, since the span reader
interpolates between points.

**Fix.** 10 mV steps and a 20-minute limit.
