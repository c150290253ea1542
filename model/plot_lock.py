"""Plots a lock run from enable: frequency, vctrl and bank code, with the sequencer's phases."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRACE_COLUMNS = ["time_us", "error_hz", "vctrl_v"]
SEQUENCE_COLUMNS = ["time_us", "state", "window", "counting", "bank", "hold", "lock"]
BIAS, SEARCH = 1, 2
WINDOWS = 5
AVERAGE_CYCLES = 256
TOLERANCE_HZ = 1e3

CHANNEL = re.compile(r"^channel (\S+) MHz, word \d+, parameters (\S+) \(corner (\S+)\)$", re.M)
LOCK_TIME = re.compile(r"^lock_time_us = (\S+)$", re.M)
LOCKED = re.compile(r"^lock = ([01])$", re.M)


class TraceError(RuntimeError):
    pass


@dataclass
class Run:
    channel_hz: float
    parameters: str
    corner: str
    lock_time_us: float


@dataclass
class Phases:
    bias: tuple
    windows: list
    closed_us: float
    flag_us: float


def read_columns(path, names):
    """Rows of numbers under a header line that must read exactly names."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise TraceError(f"{path} does not start with the header {' '.join(names)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise TraceError(f"{path} is garbled") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise TraceError(f"{path} is empty or garbled")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TraceError(f"{path}: the times do not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_run(text):
    """Channel, parameter file, corner and lock time printed by a lock run that locked."""
    channel, lock_time, locked = CHANNEL.search(text), LOCK_TIME.search(text), LOCKED.search(text)
    if not channel or not lock_time or not locked:
        raise TraceError("the lock run's output has no channel, lock_time_us or lock line")
    if locked.group(1) != "1":
        raise TraceError("the lock run did not lock")
    try:
        return Run(float(channel.group(1)) * 1e6, channel.group(2), channel.group(3),
                   float(lock_time.group(1)))
    except ValueError:
        raise TraceError("the lock run printed a garbled channel or lock time") from None


def join(trace, sequence):
    """The sequencer's rows must be taken on the same reference edges as the frequency's."""
    if len(trace["time_us"]) != len(sequence["time_us"]):
        raise TraceError(f"the trace has {len(trace['time_us'])} cycles and the sequence "
                         f"{len(sequence['time_us'])}")
    if np.max(np.abs(trace["time_us"] - sequence["time_us"])) > 1e-4:
        raise TraceError("the trace and the sequence were not taken on the same edges")
    return {**sequence, **trace}


def spans(time_us, mask):
    """Start and end of each run of true rows. A row holds the value of the cycle that ends at its
    time, so a run starts at the row before its first."""
    result = []
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    for first, after in zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)):
        result.append((time_us[max(first - 1, 0)], time_us[after - 1]))
    return result


def phases(rows):
    """Bias wait, the settling and counting span of each search window, the loop closing and the
    lock flag."""
    time_us, state = rows["time_us"], rows["state"]
    bias = spans(time_us, state == BIAS)
    if len(bias) != 1:
        raise TraceError(f"the run shows {len(bias)} bias waits, not one")
    search = state == SEARCH
    windows = []
    for index in range(WINDOWS):
        settle = spans(time_us, search & (rows["window"] == index) & (rows["counting"] == 0))
        count = spans(time_us, search & (rows["window"] == index) & (rows["counting"] == 1))
        if len(settle) != 1 or len(count) != 1:
            raise TraceError(f"search window {index + 1} is missing or appears twice")
        windows.append((settle[0], count[0]))
    if any(later[0][0] < earlier[1][1] for earlier, later in zip(windows, windows[1:])):
        raise TraceError("the search windows are out of order")
    after = time_us > windows[-1][1][1] - 1e-9
    closed = np.flatnonzero(after & (rows["hold"] == 0))
    flagged = np.flatnonzero(rows["lock"] == 1)
    if not closed.size or not flagged.size:
        raise TraceError("the loop never closed or the lock flag never rose")
    closed_us = time_us[max(closed[0] - 1, 0)]
    flag_us = time_us[max(flagged[0] - 1, 0)]
    if not (bias[0][1] <= windows[0][0][0] and windows[-1][1][1] <= closed_us <= flag_us):
        raise TraceError("the bias wait, search, closing and lock flag are out of order")
    return Phases(bias[0], windows, closed_us, flag_us)


def centred_mean(values, cycles=AVERAGE_CYCLES):
    """Mean over the cycles centred on each row, as the lock run judges a cycle, with NaN where the
    span runs past either end."""
    result = np.full(len(values), np.nan)
    if len(values) >= cycles:
        sums = np.convolve(values, np.ones(cycles), "valid") / cycles
        result[cycles // 2:cycles // 2 + len(sums)] = sums
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock transient from enable")
    parser.add_argument("folder", type=Path,
                        help="a lock run's folder holding run.log, trace.txt and sequence.txt")
    parser.add_argument("image")
    parser.add_argument("--source", default="", help="the run, printed under the plot")
    parser.add_argument("--end-us", type=float, help="end of the time axis")
    args = parser.parse_args(argv)

    try:
        run = read_run((args.folder / "run.log").read_text())
        rows = join(read_columns(args.folder / "trace.txt", TRACE_COLUMNS),
                    read_columns(args.folder / "sequence.txt", SEQUENCE_COLUMNS))
        phase = phases(rows)
    except (OSError, TraceError) as error:
        print(f"lock plot: {error}", file=sys.stderr)
        return 1

    time_us = rows["time_us"]
    frequency = run.channel_hz + rows["error_hz"]
    frequency[frequency <= 0] = np.nan
    end_us = args.end_us or run.lock_time_us + 15
    print(f"{run.corner}, {run.channel_hz / 1e6:.1f} MHz: bias wait to {phase.bias[1]:.2f} us, "
          f"windows end " + ", ".join(f"{count[1]:.2f}" for _, count in phase.windows)
          + f" us, loop closed {phase.closed_us:.2f} us, lock flag {phase.flag_us:.2f} us, "
          f"within 1 kHz {run.lock_time_us:.2f} us")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 7.2), sharex=True,
                                                 gridspec_kw={"height_ratios": [1.3, 1, 1]})

    # phases on every panel
    for axes in (top, middle, bottom):
        axes.axvspan(*phase.bias, color="0.85", linewidth=0)
        for settle, count in phase.windows:
            axes.axvspan(*settle, color="tab:blue", alpha=0.08, linewidth=0)
            axes.axvspan(*count, color="tab:blue", alpha=0.2, linewidth=0)
        axes.axvline(phase.closed_us, color="tab:green", linewidth=1)
        axes.axvline(phase.flag_us, color="tab:orange", linewidth=1, linestyle="--")
        axes.axvline(run.lock_time_us, color="tab:red", linewidth=1)
        axes.grid(True, alpha=0.3)
    label = top.get_xaxis_transform()
    top.text(sum(phase.bias) / 2, 1.02, "bias wait", transform=label, ha="center", fontsize=8)
    for index, (settle, count) in enumerate(phase.windows, start=1):
        top.text((settle[0] + count[1]) / 2, 1.02, f"W{index}", transform=label, ha="center",
                 fontsize=8)
    top.text(phase.closed_us, 1.02, " closed", transform=label, fontsize=8, color="tab:green")
    top.text(phase.flag_us, 1.02, " lock flag", transform=label, fontsize=8, color="tab:orange")
    top.text(run.lock_time_us, 1.02, " within 1 kHz", transform=label, fontsize=8,
             color="tab:red")

    # frequency
    top.plot(time_us, frequency / 1e6, color="black", linewidth=1)
    top.axhline(run.channel_hz / 1e6, color="tab:red", linewidth=0.8, linestyle=":")
    top.set_ylabel("Frequency (MHz)")

    # The first cycle after the oscillator starts is partly empty, so the axis follows the search.
    searched = frequency[time_us >= phase.bias[1]]
    margin = 0.1 * (np.nanmax(searched) - np.nanmin(searched)) + 1e6
    top.set_ylim((np.nanmin(searched) - margin) / 1e6, (np.nanmax(searched) + margin) / 1e6)

    # control voltage and bank code
    middle.plot(time_us, rows["vctrl_v"], color="tab:purple", linewidth=1)
    middle.set_ylabel("vctrl (V)", color="tab:purple")
    code = middle.twinx()
    code.step(time_us, rows["bank"], where="pre", color="tab:brown", linewidth=1)
    code.set_ylabel("bank code", color="tab:brown")
    code.set_ylim(-0.5, 15.5)
    code.set_yticks(range(0, 16, 3))

    # error once the loop has closed
    closed = time_us >= phase.closed_us
    mean = centred_mean(rows["error_hz"])
    bottom.plot(time_us[closed], rows["error_hz"][closed] / 1e3, color="0.75", linewidth=0.4,
                label="each reference cycle")
    bottom.plot(time_us[closed], mean[closed] / 1e3, color="black", linewidth=1.2,
                label=f"mean of {AVERAGE_CYCLES} cycles")
    bottom.axhspan(-TOLERANCE_HZ / 1e3, TOLERANCE_HZ / 1e3, color="tab:red", alpha=0.15, linewidth=0,
                   label=f"within {TOLERANCE_HZ / 1e3:.0f} kHz")
    bottom.set_yscale("symlog", linthresh=1)
    bottom.set_ylabel("Frequency error (kHz)")
    bottom.set_xlabel("Time from enable (µs)")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.set_xlim(0, end_us)

    if args.source:
        figure.text(0.01, 0.005, args.source, fontsize=7, color="0.35")
    figure.subplots_adjust(left=0.1, right=0.9, top=0.95, bottom=0.1 if args.source else 0.07,
                           hspace=0.12)
    figure.savefig(args.image, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
