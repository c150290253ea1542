"""Edge, count and lock measurements on waveforms written by ngspice."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def parse_table(path):
    """The column names and rows of a wrdata file written with wr_singlescale and wr_vecnames: one
    header line, then numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: garbled row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns")
    return names, rows


def read_table(path, columns=()):
    """A wrdata file as columns by name, every value finite."""
    path = Path(path)
    names, rows = parse_table(path)
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: rows[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    # ngspice can write a breakpoint twice at one time, so equal times are kept
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more samples")
    if edge == "rise":
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    fraction = value[hits] / (value[hits] - value[hits + 1])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def frequency(edges):
    """Mean rate of a train of like edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a frequency needs two or more edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_counts(clock_edges, starts, stops):
    """Whole clock cycles from each start to its stop, read from the clock's interpolated phase.

    Rounding the phase difference puts the window's boundaries in mid-cycle, so an edge a few ps
    either side of a clock edge counts the same. A window that the clock does not span gets -1.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if clock_edges.size < 2:
        raise MeasureError("counting needs a clock of two or more edges")
    if np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("the clock edges are out of order")
    if starts.shape != stops.shape or starts.size == 0:
        raise MeasureError(f"{starts.size} window starts against {stops.size} stops")
    if np.any(stops <= starts):
        raise MeasureError("a window stops before it starts")
    phase = np.arange(clock_edges.size, dtype=float)
    counts = np.rint(np.interp(stops, clock_edges, phase) - np.interp(starts, clock_edges, phase))
    spanned = (starts >= clock_edges[0]) & (stops <= clock_edges[-1])
    return np.where(spanned, counts.astype(int), -1)


def count_errors(counts, expected):
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape or counts.size == 0:
        raise MeasureError(f"{counts.size} counts against {expected.size} expected words")
    return int(np.count_nonzero(counts != expected))


def phase_errors(ref_edges, div_edges, period):
    """t_div - t_ref for each reference edge that has a divided edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size < 2:
        raise MeasureError("phase errors need reference edges and two or more divided edges")
    nearest = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before = div_edges[nearest - 1] - ref_edges
    after = div_edges[nearest] - ref_edges
    errors = np.where(np.abs(before) <= np.abs(after), before, after)
    paired = np.abs(errors) < period / 2
    return ref_edges[paired], errors[paired]


def settled_ps(errors, window=64):
    """Drift of the mean phase error between the last two windows, in ps."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * window:
        raise MeasureError(f"{errors.size} phase errors, {2 * window} needed")
    last = errors[-window:].mean()
    previous = errors[-2 * window:-window].mean()
    return abs(last - previous) * 1e12


def cycle_charges(time, current, starts, period):
    """Charge of current over each interval [start, start + period), by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    starts = np.asarray(starts, dtype=float)
    ends = starts + period
    if starts.size == 0 or starts[0] < time[0] or ends[-1] > time[-1]:
        raise MeasureError("a charge interval lies outside the waveform")
    return np.interp(ends, time, charge) - np.interp(starts, time, charge)


def high_count(time, value, level, instants):
    """Instants at which value, interpolated linearly, stands above level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("sampling needs equal arrays of two or more samples")
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the waveform")
    return int(np.count_nonzero(np.interp(instants, time, value) > level))


def time_average(time, value):
    """Mean over time of a waveform sampled at uneven steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("an average needs two or more samples")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def wrong_corrections(errors, corrections, deadband):
    """Cycles whose correction has the sign opposite to the phase error (t_div - t_ref).

    A late divided edge must be answered by charge that raises the frequency.
    Errors within the dead band are not judged.
    """
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.shape != corrections.shape or errors.size == 0:
        raise MeasureError(f"{errors.size} phase errors against {corrections.size} corrections")
    judged = np.abs(errors) > deadband
    return int(np.count_nonzero(judged & (np.sign(corrections) != np.sign(errors))))


def step_error_pct(simulated, modelled, step):
    """Largest difference between two responses to one step, as a percentage of the step."""
    simulated = np.asarray(simulated, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if simulated.shape != modelled.shape or simulated.size < 2:
        raise MeasureError(f"{simulated.size} simulated against {modelled.size} modelled points")
    if not np.all(np.isfinite(simulated)) or not np.all(np.isfinite(modelled)):
        raise MeasureError("a response is not finite")
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"a step of {step} has no size")
    return float(np.max(np.abs(simulated - modelled)) / abs(step) * 100)


def window_average(time, value, start, stop):
    """Mean of a waveform over [start, stop], interpolated linearly at both ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("an average needs equal arrays of two or more samples")
    if not stop > start:
        raise MeasureError(f"an average from {start} to {stop} has no length")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(samples, span) / (stop - start))


def duty_cycles(time, value, level, start, stop):
    """High time over period of every whole cycle, rise to rise, that lies within [start, stop]."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges in the window, two or more needed")
    follow = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(follow >= falls.size) or np.any(falls[np.minimum(follow, falls.size - 1)] >= rises[1:]):
        raise MeasureError("a cycle has no falling edge between its rises")
    return (falls[follow] - rises[:-1]) / np.diff(rises)
