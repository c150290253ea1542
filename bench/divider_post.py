#!/usr/bin/env python3
"""Cycle counts of the divider bench against the word loaded at each divided edge."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, cycle_counts, read_table  # noqa: E402

# the first periods hold the start-up from 0 V
SETTLE_PERIODS = 4
RATIOS = range(23, 32)
BITS = ("v(p1)", "v(p0)", "v(s1)", "v(s0)")
COLUMNS = ("time", "clock", "v(div_clk)") + BITS + ("v(late)",)
ARRIVALS = ("early", "late")


def levels(table, names, times, threshold):
    return [np.interp(times, table["time"], table[name]) > threshold for name in names]


def word(p1, p0, s1, s0):
    return 4 * (4 + 2 * p1.astype(int) + p0.astype(int)) + 2 * s1.astype(int) + s0.astype(int)


def cycles(table, start, stop):
    """Whole oscillator cycles between two instants; the power-up edge's period gets -1."""
    zeros = crossings(table["time"], table["clock"], 0.0, "rise")
    if zeros.size < 2:
        raise MeasureError("the input clock does not run")
    return cycle_counts(zeros, start, stop)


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

    # a run that ends inside the input cycle after a divided edge cannot count that edge's period
    clock = crossings(table["time"], table["clock"], 0.0, "rise")
    if clock.size:
        edges = edges[edges <= clock[-1]]
    if edges.size < 2 * SETTLE_PERIODS:
        raise MeasureError(f"{path}: too few divided edges")

    # word i sets the count from edge i to edge i + 1, and arrived after edge i - 1
    words = word(*levels(table, BITS, edges, threshold))
    late = levels(table, ("v(late)",), edges, threshold)[0]
    counts = cycles(table, edges[:-1], edges[1:])
    delays = arrivals(table, edges, threshold)

    judged = np.arange(SETTLE_PERIODS, edges.size - 1)
    result = {"errors": int(np.count_nonzero(counts[judged] != words[judged])), "periods": judged.size}
    for name, is_late in zip(ARRIVALS, (False, True)):
        loaded = judged[late[judged] == is_late]
        entered = loaded[loaded - 1 >= SETTLE_PERIODS]
        pairs = {(int(a), int(b)) for a, b in zip(words[entered - 1], words[entered])}
        result[f"ratios_{name}"] = set(words[loaded].tolist()) & set(RATIOS)
        result[f"transitions_{name}"] = {pair for pair in pairs if set(pair) <= set(RATIOS)}
        moved = delays[entered - 1]
        result[f"arrival_{name}"] = moved[np.isfinite(moved)]
    return result


def combine(results):
    """One walk split over several runs: errors and periods add, coverage is their union."""
    if not results:
        raise MeasureError("no divider run to judge")
    total = {"errors": sum(result["errors"] for result in results),
             "periods": sum(result["periods"] for result in results)}
    for name in ARRIVALS:
        total[f"ratios_{name}"] = set().union(*(result[f"ratios_{name}"] for result in results))
        total[f"transitions_{name}"] = set().union(*(result[f"transitions_{name}"] for result in results))
        total[f"arrival_{name}"] = np.concatenate([result[f"arrival_{name}"] for result in results])
        if not total[f"arrival_{name}"].size:
            raise MeasureError(f"no word moved at the {name} arrival")
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = [Path(name) for name in argv] or [folder / "divider.txt"]
    try:
        result = combine([judge(path) for path in paths])
    except MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 2

    ratios = min(len(result[f"ratios_{name}"]) for name in ARRIVALS)
    transitions = min(len(result[f"transitions_{name}"]) for name in ARRIVALS)
    print(f"periods_checked = {result['periods']}")
    print(f"ratios_covered = {ratios}")
    print(f"transitions_covered = {transitions}")
    for name in ARRIVALS:
        print(f"arrival_{name}_ns = {1e9 * float(np.median(result[f'arrival_{name}'])):.3f}")
    print(f"count_errors = {result['errors']}")
    if ratios < len(RATIOS) or transitions < len(RATIOS) ** 2:
        print("divider_post: an arrival does not cover every ratio and transition", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
