"""Plots the oscillator's tuning curves, every bank code at each corner, from tuning sweeps."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import cm, colors  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from model.tuning_sweep import CODES, SweepError, read_sweep  # noqa: E402

BAND_HZ = (1.705e9, 1.790e9)
ENDS = ("f_low_ghz", "f_vmid_ghz", "f_high_ghz")

# The bench settles the ends of the compliance shorter than the sweep, and its points there can
# sit up to 2 MHz off. A 1 us run of code 0 at ff and vdd - 0.45 V read within 60 kHz of the
# sweep and 1.8 MHz under the bench. A sweep on other netlists or another corner misses by a band
# step or more.
AGREEMENT_HZ = 3e6


def read_bench_points(log):
    """The oscillator bench's three frequencies of each code, in Hz, low, vmid and high."""
    try:
        figures = spicerun.parse_figures(log)
    except spicerun.SpiceError as error:
        raise SweepError(str(error)) from None
    points = {}
    for code in range(CODES):
        names = [f"{end}_c{code}" for end in ENDS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SweepError(f"the oscillator bench printed no {', '.join(missing)}")
        points[code] = [figures[name] * 1e9 for name in names]
    return points


def compare(curves, bench):
    """Largest difference between the sweep's end and middle points and the bench's own."""
    worst = 0.0
    for code, curve in curves.items():
        swept = [curve[0][1], curve[len(curve) // 2][1], curve[-1][1]]
        worst = max(worst, max(abs(a - b) for a, b in zip(swept, bench[code])))
    if worst > AGREEMENT_HZ:
        raise SweepError(f"the sweep and the oscillator bench differ by {worst / 1e6:.2f} MHz")
    return worst


def read_corner(sweep_log, bench_log):
    curves = read_sweep(Path(sweep_log).read_text())
    bench = read_bench_points(Path(bench_log).read_text())
    return curves, bench, compare(curves, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves at the corners")
    parser.add_argument("image")
    parser.add_argument("--corner", nargs=3, action="append", required=True,
                        metavar=("NAME", "SWEEP_LOG", "BENCH_LOG"),
                        help="a corner's tuning sweep log and the oscillator bench's output there")
    parser.add_argument("--source", default="", help="the runs, printed under the plot")
    args = parser.parse_args(argv)

    corners = []
    try:
        for name, sweep_log, bench_log in args.corner:
            curves, bench, worst = read_corner(sweep_log, bench_log)
            print(f"{name}: {len(curves[0])} control voltages a code, within {worst / 1e3:.0f} kHz "
                  f"of the oscillator bench's points")
            corners.append((name, curves, bench))
    except (OSError, SweepError) as error:
        print(f"tuning plot: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(corners), figsize=(10, 4.4), sharex=True, sharey=True,
                                squeeze=False)
    palette = plt.get_cmap("viridis", CODES)
    for panel, (name, curves, bench) in zip(axes[0], corners):
        panel.axhspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:red", alpha=0.12, linewidth=0,
                      label=f"band {BAND_HZ[0] / 1e9:.3f} to {BAND_HZ[1] / 1e9:.3f} GHz")
        for code, curve in curves.items():
            vctrl = [point[0] for point in curve]
            ghz = [point[1] / 1e9 for point in curve]
            panel.plot(vctrl, ghz, color=palette(code), linewidth=1.2)
            panel.plot([vctrl[0], vctrl[len(vctrl) // 2], vctrl[-1]],
                       [hz / 1e9 for hz in bench[code]], "o", color=palette(code), markersize=2.5,
                       label="vco bench" if code == 0 else None)
        panel.set_title(name)
        panel.set_xlabel("vctrl (V)")
        panel.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("Oscillator frequency (GHz)")
    axes[0][0].legend(fontsize=7, loc="lower right")

    scale = cm.ScalarMappable(norm=colors.BoundaryNorm(range(CODES + 1), CODES), cmap=palette)
    bar = figure.colorbar(scale, ax=axes[0].tolist(), ticks=[code + 0.5 for code in range(0, CODES, 3)],
                          fraction=0.03, pad=0.02)
    bar.set_ticklabels([str(code) for code in range(0, CODES, 3)])
    bar.set_label("bank code")
    if args.source:
        figure.text(0.01, 0.01, args.source, fontsize=7, color="0.35")
    figure.subplots_adjust(left=0.07, right=0.86, bottom=0.2 if args.source else 0.13, top=0.92,
                           wspace=0.08)
    figure.savefig(args.image, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
