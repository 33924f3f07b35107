"""Reading shift against ripple frequency for the datasheet: python3 scripts/ripple_plot.py VALUES PNG.

VALUES is the values.csv of `make ripple-sweep` (needs matplotlib). Prints the points as a Markdown table.
"""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = "ripple_shift_sweep"
COLOURS = {"typical": "black", "slow": "tab:blue"}


def points(path):
    """(MHz, shift in C) of each corner, sorted by frequency."""
    found = defaultdict(list)
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            if record["row"] != ROW:
                continue
            corner, *settings = record["where"].split()
            values = dict(setting.split("=", 1) for setting in settings)
            if "ripple_mhz" not in values:
                sys.exit(f"ripple_plot: no ripple_mhz in '{record['where']}'")
            found[corner].append((float(values["ripple_mhz"]), float(record["value"])))
    if not found:
        sys.exit(f"ripple_plot: no {ROW} row in {path}")
    return {corner: sorted(pairs) for corner, pairs in found.items()}


def main(values, png):
    found = points(values)
    corners = list(found)
    print("| Ripple frequency | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for frequency in sorted({mhz for pairs in found.values() for mhz, _ in pairs}):
        shifts = [dict(found[corner]).get(frequency) for corner in corners]
        cells = ["not run" if shift is None else f"{shift:.3f} C" for shift in shifts]
        print(f"| {frequency:g} MHz | " + " | ".join(cells) + " |")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, pairs in found.items():
        frequencies, shifts = zip(*pairs)
        axes.plot(frequencies, shifts, "o-", color=COLOURS.get(corner, "tab:green"), label=corner)
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=1, label="limit at 10 MHz")
    axes.set_xscale("log")
    axes.set_xlabel("Ripple frequency (MHz)")
    axes.set_ylabel("Reading shift (C)")
    axes.set_title("50 mV peak-to-peak square ripple on VDD")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
