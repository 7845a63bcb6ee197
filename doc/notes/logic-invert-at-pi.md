# Logic: a start at π ended in FAIL (lock)

**Seen.** Logic bench, tt-like model at 400 MHz, 4,000 starts with the edge at 4 taps within
±2 ps of T/2 (±3 ps of random jitter on top), run against the logic of the first closed loop:
137 starts (3.4 %) ended in FAIL (lock), STATUS 0x14 (`make -f logic.mk logic-bench` on a copy
with the earlier `rtl/dll_seq.sv` and `rtl/dll_logic.sv`, branch logic, 2026-12-20, model).

**Cause.** At π `early` is a fair coin each sample. INVERT needed 4 agreeing samples in a row and
gave up after 32 without them; 32 fair samples hold no run of 4 about 4 % of the time. Either
inversion is right at π, so the failure was the rule's, not the part's.

**Fix.** When 32 samples pass without agreement INVERT takes the majority of them (`early` = 1
in more than 16). SEARCH does the same for each bit of (early, late) instead of ending in
FAIL (lock), since a tap count whose edge sits on a region's boundary chatters the same way.
With INVERT's majority in and SEARCH's old rule kept, the same 4,000 starts all locked:
137 INVERT decisions went by majority, 2,021 starts ended inverted, and no SEARCH count ran out
of samples. SEARCH's majority is thus a guard for a boundary case the bench has not met. The
bench keeps 400 of these starts (14 decisions by majority, none failed).
