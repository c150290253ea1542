"""Plots a phase-noise table written by the model bench, one curve a source."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402

PN_LEVEL = re.compile(r"^pn_(bias_)?dbc_at_(\d+)khz = (\S+)$", re.M)


def read_table(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise ValueError(f"{path} is empty")
    names = rows[0]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} is garbled") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or names[0] != "offset_hz":
        raise ValueError(f"{path} is empty or garbled")
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names[1:], start=1)}


def read_bias_curves(path):
    """The pn bench's whole curve and its bias block's part, by offset."""
    whole, part = {}, {}
    for match in PN_LEVEL.finditer(Path(path).read_text()):
        target = part if match.group(1) else whole
        target[float(match.group(2)) * 1e3] = float(match.group(3))
    if len(whole) < 2 or sorted(whole) != sorted(part):
        raise ValueError(f"{path} has no pair of pn_dbc_at and pn_bias_dbc_at curves")
    offsets = sorted(whole)
    return offsets, [whole[offset] for offset in offsets], [part[offset] for offset in offsets]


def split_bias(offsets, columns, pn_log):
    """The oscillator's column split into its own devices and its bias block."""
    sources = {name: noise.single_sided(level) for name, level in columns.items() if name != "total"}
    curve_offsets, whole, part = read_bias_curves(pn_log)
    sources = noise.split_source(offsets, sources, "oscillator", curve_offsets, whole, part,
                                 "oscillator_bias")
    split = {name: noise.dbc(density) for name, density in sources.items()}
    split["total"] = noise.dbc(sum(sources.values()))
    return split


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source")
    parser.add_argument("table", help="phase_noise_CORNER.csv from the model bench's run folder")
    parser.add_argument("image")
    parser.add_argument("--title", default="Output phase noise by source (model, estimate)")
    parser.add_argument("--bias-from", metavar="PN_LOG",
                        help="the pn bench's output at the same corner, whose bias block's curve "
                             "is drawn as its own source")
    args = parser.parse_args(argv)

    try:
        offsets, columns = read_table(args.table)
        if args.bias_from:
            columns = split_bias(offsets, columns, args.bias_from)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    for name, level in columns.items():
        degrees = noise.rms_degrees(offsets, noise.single_sided(level))
        print(f"{name}: {degrees:.3f} deg rms, 10 kHz to 32 MHz")

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, level in columns.items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {}
        axes.semilogx(offsets, level, label=name.replace("_", " "), **style)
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
