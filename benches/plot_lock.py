"""Plot a lock run: phase error per reference cycle, vd and the logic's codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

import measure


def _envelope(x, y, points=1600):
    """Min and max of y in about points/2 bins of x: keeps ripple and steps visible, and the PNG small."""
    if x.size <= points:
        return x, y
    bins = points // 2
    edges = np.linspace(0, x.size, bins + 1).astype(int)
    xs, ys = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        part = y[start:stop]
        low, high = int(np.argmin(part)), int(np.argmax(part))
        for i in sorted((low, high)):
            xs.append(x[start + i])
            ys.append(part[i])
    return np.array(xs), np.array(ys)


def _swing(name, v):
    low, high = float(v.min()), float(v.max())
    if high - low < 0.1:
        raise measure.MeasureError(f"{name} never switches (it stays within {low:.3f}..{high:.3f} V)")
    return low, high


def lock_data(waves, names):
    """The three panels' data from a run's columns: (cycles, error_ps, x, vd, taps, inv, locked, period)."""
    t = waves.time
    ext, intc = waves[names.ext], waves[names.int]
    low, high = _swing(names.ext, ext)
    level, hysteresis = (low + high) / 2, 0.2 * (high - low)
    ref = measure.edges(t, ext, level, "rise", hysteresis)
    if ref.size < 2:
        raise measure.MeasureError(f"{names.ext} has {ref.size} rising edges: not a clock")
    period = float(np.median(np.diff(ref)))
    _swing(names.int, intc)
    fb = measure.edges(t, intc, level, "rise", hysteresis)
    if fb.size == 0:
        raise measure.MeasureError(f"{names.int} has no rising edge")
    error_ps = measure.phase_error(ref, fb, period, strict=False) * 1e12
    x = (t - ref[0]) / period                      # time in reference cycles from the first edge
    vd = waves[names.vcp_p] - waves[names.vcp_n]
    bits = [waves[name] > level for name in names.sel.split(",")]
    taps = 1 + sum(bit.astype(int) << k for k, bit in enumerate(bits))
    inv = (waves[names.inv] > level).astype(int)
    locked = (waves[names.locked] > level).astype(int)
    return np.arange(ref.size), error_ps, x, vd, taps, inv, locked, period


def plot(data, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles, error_ps, x, vd, taps, inv, locked, period = data
    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(8, 6), dpi=100, sharex=True)
    top.plot(cycles, error_ps, ".", markersize=2, color="tab:blue")
    top.axhline(80, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-80, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("phase error (ps)")
    top.set_title(title or f"lock run, reference {1e-6 / period:.0f} MHz", fontsize=10)
    mid.plot(*_envelope(x, vd), linewidth=0.7, color="tab:red")
    mid.set_ylabel("vd (V)")
    low.plot(*_envelope(x, taps.astype(float)), linewidth=0.9, color="tab:green", label="taps")
    low.set_ylabel("taps")
    low.set_ylim(0, 17)
    flags = low.twinx()
    flags.plot(*_envelope(x, inv + 0.02), linewidth=0.8, color="tab:purple", label="inv")
    flags.plot(*_envelope(x, locked - 0.02), linewidth=0.8, color="black", label="locked")
    flags.set_ylim(-0.1, 1.1)
    flags.set_yticks([0, 1])
    flags.set_ylabel("inv, locked")
    low.legend(handles=low.get_lines() + flags.get_lines(), loc="center right", fontsize=8)
    low.set_xlabel("reference cycle")
    for axis in (top, mid, low):
        axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata", help="the lock run's wrdata file")
    parser.add_argument("-o", "--out", help="PNG to write (default: the wrdata file's name with .png)")
    parser.add_argument("--ext", default="ext_clk")
    parser.add_argument("--int", default="int_clk")
    parser.add_argument("--vcp-p", default="vcp_p")
    parser.add_argument("--vcp-n", default="vcp_n")
    parser.add_argument("--sel", default="sel0,sel1,sel2,sel3", help="the four select bits, LSB first")
    parser.add_argument("--inv", default="inv")
    parser.add_argument("--locked", default="locked")
    parser.add_argument("--title", default="")
    names = parser.parse_args(argv)
    out = Path(names.out) if names.out else Path(names.wrdata).with_suffix(".png")
    if len(names.sel.split(",")) != 4:
        parser.error("--sel needs four names, LSB first")
    try:
        data = lock_data(measure.read_wrdata(names.wrdata), names)
    except (measure.MeasureError, OSError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 2
    plot(data, out, names.title)
    print(f"plot_lock: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
