"""Plot the line's tuning curves: delay against span position for tap counts 4..16."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

import coarse                     # noqa: E402
from measure import MeasureError  # noqa: E402


def plot(table, path, title, against=None, labels=("", "")):
    figure, axes = plt.subplots(figsize=(8, 6), dpi=100)
    axes.axvspan(*coarse.FINE_BAND, color="0.92", zorder=0)
    colours = plt.get_cmap("viridis")
    if against is not None:
        for k in range(coarse.FIRST_TAP, coarse.TAPS + 1):
            axes.plot(against.p, against.D[0, k - 1] / 1e3, color="0.55", lw=0.9, ls=":",
                      label=labels[1] if k == coarse.FIRST_TAP else None)
    for k in range(coarse.FIRST_TAP, coarse.TAPS + 1):
        colour = colours((k - coarse.FIRST_TAP) / (coarse.TAPS - coarse.FIRST_TAP))
        axes.plot(table.p, table.D[0, k - 1] / 1e3, color=colour, lw=1.4, label=f"{k}")
        axes.plot(table.p, table.D[1, k - 1] / 1e3, color=colour, lw=0.8, ls="--")
    top = max(t.D[:, coarse.TAPS - 1].max() for t in (table, against) if t is not None) / 1e3
    for n in range(1, int(top // 2) + 1):
        axes.axhline(2.0 * n, color="0.5", lw=0.6, ls=":")
    axes.set_xlim(0, 100)
    axes.set_xlabel("span position (%): 0 = shortest delay, 100 = longest")
    axes.set_ylabel("ext_clk to int_clk delay (ns)")
    axes.set_title(title)
    axes.legend(title=f"taps, {labels[0]}" if labels[0] else "taps", ncol=2, fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the line bench's tuning table.")
    parser.add_argument("table")
    parser.add_argument("-o", "--output", default="tuning.png")
    parser.add_argument("--title", default="")
    parser.add_argument("--against", help="a second table, drawn in grey (no inversion only)")
    parser.add_argument("--labels", nargs=2, default=("", ""), metavar=("TABLE", "AGAINST"),
                        help="what each table is, for the legend")
    args = parser.parse_args(argv)
    try:
        table = coarse.read_table(args.table)
        against = coarse.read_table(args.against) if args.against else None
    except MeasureError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 2
    plot(table, args.output, args.title or f"line tuning, {table.corner}", against, args.labels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
