#!/usr/bin/env python3
"""Input cycles in each prescaler period of the prescaler bench against the periods the pattern stretched."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, count_errors, crossings, cycle_counts, read_table  # noqa: E402

# the first periods hold the start from the operating point
SETTLE_PERIODS = 4
MIN_PERIODS = 24
PHASES = 4
RUN_LENGTHS = (1, 2, 3)
MIN_GAP = 2
COLUMNS = ("time", "clock", "v(mux)", "v(ck)", "v(step)", "v(stretch)")


def runs(marked):
    """Start and length of every run of marked periods."""
    padded = np.concatenate(([False], marked, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0]
    return starts, stops - starts


def mux_skew(clock, edges, selects):
    """Spread over the select phases of the mean delay from the input's rising crossing to mux."""
    period = float(np.mean(np.diff(clock)))
    phase = np.interp(edges, clock, np.arange(clock.size, dtype=float))

    # the edges can straddle an input crossing, so take them about their circular mean
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    offset = (phase - centre + 0.5) % 1.0 - 0.5
    means = [offset[selects == select].mean() for select in range(PHASES) if np.any(selects == select)]
    return (max(means) - min(means)) * period


def rising(table, name, threshold, clock):
    """Rising edges of a logic signal up to the last input crossing."""
    signal = table[name]
    if signal.max() - signal.min() < 0.5:
        raise MeasureError(f"{name} never switches")

    # a run that ends inside the input cycle after an edge cannot count that edge's period
    edges = crossings(table["time"], signal, threshold, "rise")
    edges = edges[edges <= clock[-1]]
    if edges.size - 1 < SETTLE_PERIODS + MIN_PERIODS:
        raise MeasureError(f"{max(edges.size - 1, 0)} periods of {name}, too few")
    return edges


def wrong_periods(table, edges, threshold, clock):
    """Periods from edge to edge whose input cycles differ from the 4 or 5 that the pattern marked."""
    starts, stops = edges[:-1], edges[1:]
    marked = np.interp(0.5 * (starts + stops), table["time"], table["v(stretch)"]) > threshold
    judged = slice(SETTLE_PERIODS, None)
    return count_errors(cycle_counts(clock, starts, stops)[judged], np.where(marked, 5, 4)[judged])


def judge(path):
    table = read_table(path, COLUMNS)
    time = table["time"]
    threshold = 0.5 * (table["v(mux)"].min() + table["v(mux)"].max())
    clock = crossings(time, table["clock"], 0.0, "rise")
    if clock.size < 2:
        raise MeasureError(f"{path}: the input clock does not run")
    try:
        edges = rising(table, "v(mux)", threshold, clock)
        buffered = rising(table, "v(ck)", threshold, clock)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # period i runs from edge i to edge i + 1, and the pattern marks it from edge i on
    starts, stops = edges[:-1], edges[1:]
    marked = np.interp(0.5 * (starts + stops), time, table["v(stretch)"]) > threshold

    # a step that rises in period i - 1 stretches period i
    rises = crossings(time, table["v(step)"], threshold, "rise")
    steps = np.histogram(rises, bins=edges)[0]
    judged = np.arange(SETTLE_PERIODS, starts.size)
    misplaced = int(np.count_nonzero(steps[judged - 1] != marked[judged]))

    # no edge tells which phase is ph0, so phases count from the one that mux starts on
    selects = np.concatenate(([0], np.cumsum(marked)))[:-1] % PHASES
    first, lengths = runs(marked[judged])
    first = first + judged[0]
    gaps = first[1:] - (first[:-1] + lengths[:-1])
    if np.any(lengths > max(RUN_LENGTHS)) or np.any(gaps < MIN_GAP):
        raise MeasureError(f"{path}: the pattern asks for steps that the counters cannot issue")
    whole = first + lengths < starts.size
    covered = {(int(length), int(selects[start])) for start, length, done in zip(first, lengths, whole) if done}
    every = {(length, phase) for length in RUN_LENGTHS for phase in range(PHASES)}
    wraps = int(np.count_nonzero(marked[judged] & (selects[judged] == PHASES - 1)))

    return {
        "mux": wrong_periods(table, edges, threshold, clock),
        "ck": wrong_periods(table, buffered, threshold, clock),
        "periods": judged.size,
        "steps": int(steps[judged - 1].sum()),
        "misplaced": misplaced,
        "covered": len(covered & every),
        "every": len(every),
        "phases": len({phase for _, phase in covered}),
        "wraps": wraps,
        "skew": mux_skew(clock, starts[judged], selects[judged]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "prescaler.txt"
    try:
        result = judge(path)
    except MeasureError as error:
        print(f"prescaler_post: {error}", file=sys.stderr)
        return 2

    print(f"periods_checked = {result['periods']}")
    print(f"steps_checked = {result['steps']}")
    print(f"runs_covered = {result['covered']}")
    print(f"phases_covered = {result['phases']}")
    print(f"wraps_checked = {result['wraps']}")
    print(f"phase_skew_ps = {1e12 * result['skew']:.2f}")
    print(f"mux_errors = {result['mux']}")
    print(f"ck_errors = {result['ck']}")
    print(f"swallow_errors = {max(result['mux'], result['ck'])}")
    status = 0
    if result["misplaced"]:
        print(f"prescaler_post: {result['misplaced']} periods where step does not match the pattern", file=sys.stderr)
        status = 1
    if result["covered"] < result["every"]:
        print(f"prescaler_post: the pattern covers {result['covered']} of {result['every']} runs and phases",
              file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
