# Logic: a register write lost after reset, a long strobe writing many times

**Seen.** Logic bench with writes at random phases (strobes 1 to 8 `clk_div` cycles long, 400
MHz), run against the logic of the first closed loop: 24 MODE writes restarted the sequencer
111 times; a write in the first cycle after `rst_n` rose was lost (MODE read 0x02 after
writing 0x06) (`make -f logic.mk logic-bench` on a copy with the earlier `rtl/dll_seq.sv` and
`rtl/dll_logic.sv`, branch logic, 2026-12-20, model).

**Cause.** The restart was combinational from `reg_we`, which is asynchronous to `clk_div`:
every edge that saw the strobe high wrote and restarted again, and a strobe that ended inside
the two cycles of the reset synchroniser's release met flops still in reset. A strobe edge
close to a clock edge could also reach some flops and not others.

**Fix.** `reg_we` passes two flops and an edge detector, so each strobe writes once, on the
third `clk_div` edge after it rises. Those three flops leave reset with `rst_n` itself, two
edges before the rest, so a strobe raised in the first two cycles is taken on the first edge
out of reset. STATUS[7:6] count the writes taken (modulo 4) as the acknowledge, so no port was
added. With the fix: 24 writes, 24 restarts, each counted once; writes 0, 1 and 2 cycles after
reset all taken.
