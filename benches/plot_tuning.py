"""Plot the line's tuning curves: delay against span position for tap counts 4..16."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

import coarse                     # noqa: E402
from measure import MeasureError  # noqa: E402


def plot(table, path, title):
    figure, axes = plt.subplots(figsize=(8, 6), dpi=100)
    axes.axvspan(*coarse.FINE_BAND, color="0.92", zorder=0)
    colours = plt.get_cmap("viridis")
    for k in range(coarse.FIRST_TAP, coarse.TAPS + 1):
        colour = colours((k - coarse.FIRST_TAP) / (coarse.TAPS - coarse.FIRST_TAP))
        axes.plot(table.p, table.D[0, k - 1] / 1e3, color=colour, lw=1.4, label=f"{k}")
        axes.plot(table.p, table.D[1, k - 1] / 1e3, color=colour, lw=0.8, ls="--")
    top = table.D[:, coarse.TAPS - 1].max() / 1e3
    for n in range(1, int(top // 2) + 1):
        axes.axhline(2.0 * n, color="0.5", lw=0.6, ls=":")
    axes.set_xlim(0, 100)
    axes.set_xlabel("span position (%): 0 = shortest delay, 100 = longest")
    axes.set_ylabel("ext_clk to int_clk delay (ns)")
    axes.set_title(title)
    axes.legend(title="taps", ncol=2, fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the line bench's tuning table.")
    parser.add_argument("table")
    parser.add_argument("-o", "--output", default="tuning.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        table = coarse.read_table(args.table)
    except MeasureError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 2
    plot(table, args.output, args.title or f"line tuning, {table.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
