#!/usr/bin/env python3
"""Plot the line's added phase noise by source from the model bench's noise_spectra.json."""

import argparse
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectra", help="noise_spectra.json from the model bench's run folder")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    with open(args.spectra) as file:
        data = json.load(file)

    f = np.array(data["frequency"])
    figure, axis = plt.subplots(figsize=(7, 4))
    total = np.zeros_like(f)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (name, parts) in zip(colours, sorted(data["sources"].items())):
        for kind, style in (("thermal", "-"), ("flicker", "--")):
            level = np.array(parts[kind])
            total += 10 ** (level / 10)
            if level.max() > -200:
                axis.semilogx(f, level, style, color=colour, linewidth=1.2, label=f"{name}, {kind}")
    axis.semilogx(f, 10 * np.log10(total), "k-", linewidth=2, label="total")

    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("added phase noise (dBc/Hz)")
    axis.set_title(f"Line's added phase noise at {data['f_ref'] / 1e6:.0f} MHz, {data['corner']}, "
                   f"{data['taps']} taps, closed loop (model)", fontsize=10)
    axis.set_xlim(f[0], f[-1])
    axis.set_ylim(10 * np.log10(total).max() - 80, 10 * np.log10(total).max() + 5)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
