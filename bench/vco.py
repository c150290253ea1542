#!/usr/bin/env python3
"""Oscillator bench: every bank code over the pump's compliance, the tank loaded by the prescaler's
input stages as drawn."""

import argparse
import sys
from pathlib import Path

# the project root goes first, where model is the package and not the model bench's script
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicerun  # noqa: E402
from model.fit import FitError, prescaler_input  # noqa: E402

ROOT = spicerun.ROOT
DECK = ROOT / "bench" / "vco.sp"

CODES = range(16)
ALWAYS = ("min_swing_v", "stopped_points", "tail_bias_ua", "prescaler_bias_ua")
SETTLED = (("fmin_ghz", "fmax_ghz", "overlap_mhz")
           + tuple(f"{name}_c{code}" for code in CODES
                   for name in ("f_low_ghz", "f_vmid_ghz", "f_high_ghz", "reach_up_mhz",
                                "reach_down_mhz"))
           + ("kvco_mhz_per_v", "cvar_ff", "osc_power_mw", "buffer_power_mw",
              "settling_drift_mhz"))
WITHHELD = "vco bench failed: figures withheld"
PROBLEMS = ("no settled oscillation at", "oscillation not settled at", "oscillator not running at",
            "step run lost its crossings")


class VcoError(RuntimeError):
    pass


def compose(models, cells):
    """The deck with the models, the cells and the prescaler's input stages cut from its netlist."""
    return spicerun.compose(DECK, models, cells, {"PRESCALER_INPUT": prescaler_input(cells)})


def read_figures(log):
    """Figures in the deck's order, and the deck's own complaints. A run that stopped or did not
    settle withholds the tuning figures, so every complaint must come with the withheld line."""
    figures = spicerun.parse_figures(log)
    lines = [line.strip() for line in log.splitlines()]
    problems = [line for line in lines if line.startswith(PROBLEMS)]
    withheld = WITHHELD in lines

    missing = [name for name in ALWAYS if name not in figures]
    if missing:
        raise VcoError(f"the run printed no {', '.join(missing)}")
    if figures["stopped_points"] != int(figures["stopped_points"]) or figures["stopped_points"] < 0:
        raise VcoError(f"stopped_points is {figures['stopped_points']}")
    if withheld:
        if not problems:
            raise VcoError("the run withheld its figures without saying why")
        return figures, problems
    if problems or figures["stopped_points"] > 0:
        raise VcoError("the run gave figures after a point failed")
    missing = [name for name in SETTLED if name not in figures]
    if missing:
        raise VcoError(f"the run printed no {', '.join(missing)}")
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    args = parser.parse_args(argv)

    try:
        inputs = spicerun.corner_inputs(args.corner, args.folder or ROOT / "build" / "vco" / args.corner)
        text = compose(inputs.header, inputs.cells)
        _, log = spicerun.run(text, inputs.folder, "vco")
        figures, problems = read_figures(log)
    except (OSError, FitError, spicerun.SpiceError, VcoError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    if problems:
        for line in problems:
            print(f"vco: {line}", file=sys.stderr)
        print(f"vco: {WITHHELD}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
