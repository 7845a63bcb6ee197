#!/usr/bin/env python3
"""sign: UP-only pulses through PD, pump, buffer and line must shorten the delay."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402

T_PROBE = 2.5e-9
LAG = 0.3                     # int_clk's lag at the start, share of T
CENTRED_CYCLES = 10
UP_CYCLES = 24


def core_deck(c, title, period, cycles, t_on=None):
    t_stop = (cycles + 0.5) * period + 1e-9
    centre = deck.level("centre", c.vdd, 1) if t_on is None else (
        f"vcentre centre 0 pwl(0 {c.vdd:.4f} {t_on:.6g} {c.vdd:.4f} {t_on + 50e-12:.6g} 0)\n")
    pd_en = deck.level("pd_en", c.vdd, 0) if t_on is None else (
        f"vpd_en pd_en 0 pwl(0 0 {t_on:.6g} 0 {t_on + 50e-12:.6g} {c.vdd:.4f})\n")
    return (f"sign bench, {title}\n"
            + c.includes()
            + f"vdd vdd 0 {c.vdd:.4f}\n"
            + deck.core()
            + deck.DRIVER + deck.driven("ext_clk", "ext_src")
            + deck.clock("ext_src", c.vdd, period, delay=1e-9)
            + "".join(deck.level(n, c.vdd, v) for n, v in
                      [("inv", 0), ("sel0", 1), ("sel1", 1), ("sel2", 1), ("sel3", 1), ("clr", 0)])
            + centre + pd_en
            + deck.OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 2p {t_stop:.6g} 0 {period / 50:.6g}\n"
            + f"wrdata {title}.txt v(ext_clk) v(int_clk) v(xcore.vcp_p) v(xcore.vcp_n)\n"
            + deck.DONE + ".endc\n.end\n")


def path_delays(c, name):
    """ext_clk's n-th rising edge to int_clk's n-th (the line starts empty), and the waveforms."""
    w = measure.read_wrdata(os.path.join(c.dir, name + ".txt"))
    half, hyst = c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(w.time, w["ext_clk"], half, "rise", hysteresis=hyst)
    out = measure.edges(w.time, w["int_clk"], half, "rise", hysteresis=hyst)
    n = min(ext.size, out.size)
    if n < 2:
        raise measure.MeasureError(f"sign: {name}: int_clk passed {out.size} rising edges")
    return ext[:n], out[:n] - ext[:n], w


def sign_period(delay, lag=LAG, target=T_PROBE):
    """The period near `target` at which a path of `delay` ends `lag` of a period late."""
    n = max(0, round(delay / target - lag))
    return delay / (n + lag)


def read_sign(ext, delays, w, t_on):
    """Delay of the last edge launched before pd_en rose and of the last one, vd then and at the end."""
    before = np.flatnonzero(ext + delays < t_on)
    if before.size == 0 or before[-1] >= delays.size - 1:
        raise measure.MeasureError("sign: no int_clk edge before, or none after, pd_en rose")
    d_start, d_end = delays[before[-1]], delays[-1]
    vd = w["xcore.vcp_p"] - w["xcore.vcp_n"]
    vd_start = float(vd[np.searchsorted(w.time, t_on)])
    return d_start, d_end, vd_start, float(vd[-1])


def main():
    c = deck.Corner()
    _, cpu_probe = deck.run(c, "probe", core_deck(c, "probe", T_PROBE, 4))
    _, delays, _ = path_delays(c, "probe")
    period = sign_period(float(delays[-1]))
    t_on = 1e-9 + CENTRED_CYCLES * period
    _, cpu_sign = deck.run(c, "sign", core_deck(c, "sign", period, CENTRED_CYCLES + UP_CYCLES, t_on))
    ext, delays, w = path_delays(c, "sign")
    d_start, d_end, vd_start, vd_end = read_sign(ext, delays, w, t_on)
    note(f"{c.name}: path {delays[0] * 1e12:.0f} ps centred, clock {1e-6 / period:.1f} MHz; "
         f"vd {vd_start * 1e3:.0f} -> {vd_end * 1e3:.0f} mV, path {d_start * 1e12:.0f} -> "
         f"{d_end * 1e12:.0f} ps over {UP_CYCLES} cycles")
    figure("sign_dvd_mv", (vd_end - vd_start) * 1e3)
    figure("sign_dtd_ps", (d_end - d_start) * 1e12)
    figure("sign_ok", int(vd_end > vd_start + 0.02 and d_end < d_start - 5e-12))
    figure("cpu_minutes", (cpu_probe + cpu_sign) / 60)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"sign: {error}")
