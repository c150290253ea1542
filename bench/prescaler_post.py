#!/usr/bin/env python3
"""Input cycles in each prescaler period of the prescaler bench against the periods the pattern stretched,
and the cell's current, duty cycles and phase edges over the same periods."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, count_errors, crossings, cycle_counts, duty_cycles,  # noqa: E402
                     read_table, window_average)

# the first periods hold the start from the operating point
SETTLE_PERIODS = 4
MIN_PERIODS = 24
PHASES = 4
RUN_LENGTHS = (1, 2, 3)
MIN_GAP = 2
COLUMNS = ("time", "clock", "v(mux)", "v(ck)", "v(step)", "v(stretch)", "supply", "bias",
           "ph0", "ph1", "ph2", "ph3")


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


def circular_mean(cycles, span):
    """Mean position of edges on a circle of span input cycles, in [0, span)."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(cycles) / span)))
    return (angle / (2 * np.pi) * span) % span


def converter_phases(table, clock, start, stop):
    """Duty cycle of each converter output, and each one's rising edge about the mean of the four.

    Phase k must rise k input cycles after ph0. Edges are placed on the input clock's interpolated
    phase, so the offsets are in input cycles before they are scaled by the mean input period.
    """
    time = table["time"]
    index = np.arange(clock.size, dtype=float)
    window = np.interp([start, stop], clock, index)
    duties, positions = [], []
    for phase in range(PHASES):
        name = f"ph{phase}"
        trace = table[name]
        if trace.max() - trace.min() < 0.5:
            raise MeasureError(f"{name} never switches")
        level = 0.5 * (trace.min() + trace.max())
        duties.append(float(np.mean(duty_cycles(time, trace, level, start, stop))))

        rises = crossings(time, trace, level, "rise")
        cycles = np.interp(rises[(rises >= start) & (rises <= stop)], clock, index)
        if cycles.size < 2 or np.any(np.rint(np.diff(cycles)) != PHASES):
            raise MeasureError(f"{name} does not divide the input by {PHASES}")
        if cycles[0] - window[0] > PHASES + 0.5 or window[1] - cycles[-1] > PHASES + 0.5:
            raise MeasureError(f"{name} stops inside the judged periods")
        positions.append(circular_mean(cycles, PHASES))

    lags = (np.array(positions) - positions[0]) % PHASES
    if np.any(np.rint(lags) % PHASES != np.arange(PHASES)):
        order = ", ".join(f"{lag:.2f}" for lag in lags)
        raise MeasureError(f"the phases rise {order} input cycles after ph0, not 0, 1, 2, 3")
    deviation = lags - np.arange(PHASES)
    period = float(np.mean(np.diff(clock)))
    return np.array(duties), (deviation - deviation.mean()) * period


def cell_figures(table, clock, start, stop):
    """Supply and bias current, duty cycles and phase offsets over the judged periods."""
    time = table["time"]
    supply = window_average(time, table["supply"], start, stop)
    bias = window_average(time, table["bias"], start, stop)
    if supply <= 0 or bias <= 0:
        raise MeasureError(f"the prescaler draws {supply:.3e} A from vdd and {bias:.3e} A of bias")
    duties, offsets = converter_phases(table, clock, start, stop)
    return {"supply": supply, "bias": bias, "duties": duties, "offsets": offsets}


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

    # the swallow figures stand even where the current or phase figures cannot be read
    start, stop = starts[judged[0]], edges[-1]
    try:
        cell = cell_figures(table, clock, start, stop)
    except MeasureError as error:
        cell = {"fault": f"{path}: {error}"}

    return cell | {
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
    if "fault" in result:
        print(f"prescaler_post: {result['fault']}", file=sys.stderr)
        status = 2
    else:
        print(f"supply_ma = {1e3 * result['supply']:.4f}")
        print(f"bias_ua = {1e6 * result['bias']:.3f}")
        for phase, duty in enumerate(result["duties"]):
            print(f"duty_ph{phase}_pct = {100 * duty:.2f}")
        print(f"duty_min_pct = {100 * result['duties'].min():.2f}")
        print(f"duty_max_pct = {100 * result['duties'].max():.2f}")
        for phase, offset in enumerate(result["offsets"]):
            print(f"edge_ph{phase}_ps = {1e12 * offset:.2f}")
        print(f"phase_edge_skew_ps = {1e12 * (result['offsets'].max() - result['offsets'].min()):.2f}")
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
