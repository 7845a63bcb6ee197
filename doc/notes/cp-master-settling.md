# cp: Icp took longer than the bench's 120 ns to follow a code change

**Seen.** Code 0 read 126-140 uA against 180 uA when the bench measured it 120 ns after code 15
(16 taps), while codes 1-3 read 145-166 uA (tt, both temperature ends); the code-15 sweep read
-8 to -11 % of up/dn mismatch at its low end, which its DN pulses crossed right after the
change from code 3.

**Cause.** The P sources' master `pk` carried Icp / 18 (2.2 uA at 16 taps) into about 9 pF of
the sources' and followers' gates, a time constant of 100-150 ns.

**Fix.** The master runs at a quarter of Icp (four cascoded units), which brings the time
constant to about 10 ns at 4 taps and 40 ns at 16. The bench measures the codes from 15 down
to 0, so that each step is small, and waits 60 cycles (150 ns) after the change to code 15.

**Runs.** `signoff sim signoff/impasta.toml pump --corner tt --out build/pump/tt4` and `tt5` (seen), `tt6` (after the fix: codes 0-3 within 0.2 uA of each other);
branch pump, 2026-12-21, schematic.

**Seen again, with the P trim.** After the change from code 3 to code 15 the trim moves the P
master for some 20 cycles once the pulses start, so the first DN train at 16 taps ran 1.7 %
weaker than the later ones (20.6 against 21.0 mV a pulse, hand run of the bench to 1115 ns at
tt, -40 C, `build/hand/c15.sp`), and the bench read it as 1.5-1.8 % of mismatch at the span's
low end (`build/pump/tt8`, `ss2`, `ff2`). The bench now gives the new code 40 cycles of reset
pulses, as FINE does at lock, before its trains, which took tt, -40 C from 1.62 to 1.44 %
(`build/pump/tt9`). The rest is the trim answering the trains themselves: one-sided pulses
carry a different P/N balance from reset pulses, and the trim follows it over tens of cycles,
so the first train after a change of pattern runs about 1.5 % off the later ones. It stays
inside the 2 % row at every corner and crossing run, and it does not arise at lock, where the
pattern does not change.
