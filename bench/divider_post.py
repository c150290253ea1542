#!/usr/bin/env python3
"""Cycle counts of the divider bench against the word loaded at each divided edge."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_table  # noqa: E402

# the first periods of each run hold the start-up, the frequency step or the arrival change
SETTLE_PERIODS = 4
RATIOS = range(23, 32)
BITS = ("v(p1)", "v(p0)", "v(s1)", "v(s0)")
LABELS = ("v(fast)", "v(late)")
COLUMNS = ("time", "clock", "v(div_clk)") + BITS + LABELS
RUNS = ((0, 0), (0, 1), (1, 0), (1, 1))


def levels(table, names, times, threshold):
    return [np.interp(times, table["time"], table[name]) > threshold for name in names]


def word(p1, p0, s1, s0):
    return 4 * (4 + 2 * p1.astype(int) + p0.astype(int)) + 2 * s1.astype(int) + s0.astype(int)


def cycles(table, start, stop):
    """Whole oscillator cycles between two instants, from the clock's interpolated phase.
    A period that the clock does not span (the power-up edge) gets -1."""
    zeros = crossings(table["time"], table["clock"], 0.0, "rise")
    if zeros.size < 2:
        raise MeasureError("the input clock does not run")
    phase = np.arange(zeros.size, dtype=float)
    counts = np.rint(np.interp(stop, zeros, phase) - np.interp(start, zeros, phase)).astype(int)
    return np.where((start >= zeros[0]) & (stop <= zeros[-1]), counts, -1)


def arrivals(table, edges, threshold):
    """Delay from each divided edge to the first word bit that moves before the next edge."""
    moves = np.sort(np.concatenate([crossings(table["time"], table[name], threshold, edge)
                                    for name in BITS for edge in ("rise", "fall")]))
    delays = np.full(edges.size - 1, np.nan)
    for index in range(edges.size - 1):
        inside = moves[(moves > edges[index]) & (moves < edges[index + 1])]
        if inside.size:
            delays[index] = inside[0] - edges[index]
    return delays


def judge(path):
    table = read_table(path, COLUMNS)
    if table["time"].size < 1000:
        raise MeasureError(f"{path}: too short")
    divided = table["v(div_clk)"]
    threshold = 0.5 * (divided.min() + divided.max())
    if divided.max() - divided.min() < 0.5:
        raise MeasureError(f"{path}: div_clk never switches")
    edges = crossings(table["time"], divided, threshold, "rise")
    if edges.size < 2 * SETTLE_PERIODS:
        raise MeasureError(f"{path}: too few divided edges")

    words = word(*levels(table, BITS, edges, threshold))
    fast, late = levels(table, LABELS, edges, threshold)
    labels = list(zip(fast.astype(int), late.astype(int)))
    counts = cycles(table, edges[:-1], edges[1:])
    delays = arrivals(table, edges, threshold)

    # runs are the blocks of edges that share one label
    blocks = []
    for index, label in enumerate(labels):
        if not blocks or blocks[-1][0] != label:
            blocks.append((label, []))
        blocks[-1][1].append(index)
    if tuple(label for label, _ in blocks) != RUNS:
        raise MeasureError(f"{path}: runs seen {[label for label, _ in blocks]}, expected {list(RUNS)}")

    result = {"errors": 0, "periods": 0, "ratios": [], "transitions": [], "early": [], "late": []}
    for (_, is_late), indices in blocks:
        judged = [index for index in indices[SETTLE_PERIODS:] if index + 1 in indices]
        expected = words[judged]
        result["errors"] += int(np.count_nonzero(counts[judged] != expected))
        result["periods"] += len(judged)
        result["ratios"].append(len(set(expected.tolist()) & set(RATIOS)))
        pairs = {(int(a), int(b)) for a, b in zip(expected[:-1], expected[1:]) if a in RATIOS and b in RATIOS}
        result["transitions"].append(len(pairs))
        moved = delays[judged]
        result["late" if is_late else "early"].extend(moved[np.isfinite(moved)].tolist())
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "divider.txt"
    try:
        result = judge(path)
    except MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 2

    print(f"periods_checked = {result['periods']}")
    print(f"ratios_covered = {min(result['ratios'])}")
    print(f"transitions_covered = {min(result['transitions'])}")
    for name in ("early", "late"):
        if result[name]:
            print(f"arrival_{name}_ns = {1e9 * float(np.median(result[name])):.3f}")
    print(f"count_errors = {result['errors']}")
    if min(result["ratios"]) < len(RATIOS) or min(result["transitions"]) < len(RATIOS) ** 2:
        print("divider_post: a run does not cover every ratio and transition", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
