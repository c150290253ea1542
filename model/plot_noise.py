"""Plots a phase-noise table written by the model bench, one curve a source."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source")
    parser.add_argument("table", help="phase_noise_CORNER.csv from the model bench's run folder")
    parser.add_argument("image")
    parser.add_argument("--title", default="Output phase noise by source (model, estimate)")
    args = parser.parse_args(argv)

    with open(args.table) as handle:
        rows = list(csv.reader(handle))
    names, data = rows[0], [[float(value) for value in row] for row in rows[1:]]
    if not data or any(len(row) != len(names) for row in data):
        print(f"{args.table} is empty or garbled", file=sys.stderr)
        return 1
    offsets = [row[0] for row in data]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for column, name in enumerate(names[1:], start=1):
        style = {"color": "black", "linewidth": 2} if name == "total" else {}
        axes.semilogx(offsets, [row[column] for row in data], label=name.replace("_", " "), **style)
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.image, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
