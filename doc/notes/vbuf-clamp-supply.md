# vbuf: the folded buffer's long-end clamp did not follow Ibias at ff

**Seen in.** The line bench on the folded buffer with Ifold mirrored from `pb`
(`signoff sim signoff/impasta.toml line --corner ff --at temp=-40` and `--corner tt`, branch
vbuf with the buffer of a35df49, 2026-12-21, schematic buffer, extracted line): every line
row met, but the fallback margin at 250 MHz was 6.1 % at ff, -40 C and 9.5 % at tt, -40 C, against 14.9 %
and 13.2 % for the follower buffer in the same bench (a copy of 75f6a7e, the same day). The
`vbuf` bench read I1 at the long end at 0.441 Ibias at ff, -40 C and 0.456 at ss, -40 C,
against 0.460 and 0.448 for the follower buffer.

**Cause.** Ibias comes from a pmos source whose drain is `vctrl`, one nmos Vgs above ground,
so it grows with the supply and at ff, where `vctrl` is lower. Ifold, mirrored from the `pb`
diode into a drain held 0.41 V below vdd, follows neither. In hand DC sweeps of the buffer
alone (run folder `build/hand`, `bufdc.py`), ff, -40 C at 1.71 V instead of 1.89 V left this
buffer's share at 0.440-0.441 while the follower buffer's fell by 0.012, and at the same
1.71 V this buffer's share was 0.015 lower at ff than at ss (0.003 for the follower buffer).

**Fix.** Ifold is mirrored from `nb` through a pmos diode (XMF, XPD). `nb` is itself the drain
of a `pb` source one nmos Vgs above ground, so Ifold now grows with the supply and the process
as Ibias does. In the same hand sweeps the share at the long end spans 0.450-0.455 over the
six corner and temperature pairs (0.433-0.456 before), and 0.435-0.456 over the crossings. XF
was then set 0.6 uA lower, so that ss, -40 C reads about 0.453. A replica of the 100 uA source
feeding a second mirror was tried first and widened the spread (0.451 at ff, -40 C against
0.481 at ss, -40 C). On the fixed buffer (branch vbuf at eddbac1) the line bench's fallback
margin is 10.4 % at ff, -40 C and 10.7 % at tt, -40 C; the other figures are in
`doc/blocks/vctrl_buf.md`.
