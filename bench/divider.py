#!/usr/bin/env python3
"""Divider bench: the walk of every ratio and transition as two ngspice runs side by side."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_post  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
DECK = ROOT / "bench" / "divider.sp"
PATTERN = ROOT / "build" / "logic" / "divider_pattern.vvp"

# each run walks the closed cycle of 81 transitions once, the second starting with the other
# arrival, so the two together bring every transition once at each arrival
ROUNDS = (0, 1)


def walk(round_index, models, cells, folder, clock):
    run_folder = folder / f"round{round_index}"
    text = spicerun.compose(DECK, models, cells, {"ROUND": round_index, "F_CLOCK": clock})
    figures, _ = spicerun.run(text, run_folder, "divider")
    return run_folder / "divider.txt", figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    args = parser.parse_args(argv)

    if not PATTERN.is_file():
        print(f"divider: {PATTERN} is missing (make views)", file=sys.stderr)
        return 2
    inputs = spicerun.corner_inputs(args.corner, args.folder or ROOT / "build" / "divider" / args.corner)
    models, cells, folder = inputs.header, inputs.cells, inputs.folder
    clock = os.environ.get("SIGNOFF_F_CLOCK", "2.0e9")

    try:
        with ThreadPoolExecutor(len(ROUNDS)) as pool:
            done = list(pool.map(lambda index: walk(index, models, cells, folder, clock), ROUNDS))
    except spicerun.SpiceError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 2

    # the bias and the supply current do not depend on the round
    for name in ("supply_ma", "bias_early_ua", "bias_ua"):
        values = [figures.get(name) for _, figures in done]
        if None in values:
            print(f"divider: a run printed no {name}", file=sys.stderr)
            return 2
        print(f"{name} = {min(values):.4f}")
    return divider_post.main([str(path) for path, _ in done])


if __name__ == "__main__":
    sys.exit(main())
