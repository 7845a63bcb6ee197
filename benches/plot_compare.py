#!/usr/bin/env python3
"""Plot the compare bench's responses, transistors against the model."""

import argparse
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("response", help="compare_response.json from the compare bench's run folder")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    with open(args.response) as file:
        data = json.load(file)

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, key, name in ((axes[0], "phase_ps", "100 ps step on the PD's ref"),
                            (axes[1], "frequency_ps", "400 to 416 MHz")):
        axis.plot(data[key]["transistors"], "o-", markersize=3, label="transistors")
        axis.plot(data[key]["model"], "s--", markersize=3, label="model")
        axis.set_xlabel("reference cycle after the step")
        axis.set_ylabel("edge error change (ps)")
        axis.set_title(name, fontsize=10)
        axis.grid(alpha=0.3)
    axes[0].legend()
    figure.suptitle(args.title or f"compare, {data['corner']}: {data['taps']} taps, m = {data['m']}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
