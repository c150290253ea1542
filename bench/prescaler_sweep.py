#!/usr/bin/env python3
"""Highest input frequency at which the drawn prescaler still counts, from its own bench."""

import argparse
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/esparto_prescaler.toml"
BENCH = "prescaler"
FREQUENCIES_GHZ = (2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2, 3.4, 3.6, 3.8, 4.0, 4.2, 4.4, 4.6, 4.8, 5.0)
SHOWN = ("swallow_errors", "mux_errors", "ck_errors", "supply_ma", "duty_min_pct", "duty_max_pct",
         "phase_edge_skew_ps")

PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")


class SweepError(RuntimeError):
    pass


def parse_summary(text, corner):
    """Figures of the bench's summary line, or the reason signoff gives for having none."""
    prefix = f"{BENCH} {corner} f_clock="
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise SweepError(f"{len(lines)} summary lines of bench {BENCH} at {corner}, one expected")
    _, _, rest = lines[0].partition(": ")
    figures = {}
    for item in rest.split(", "):
        match = PAIR.match(item.strip())
        if not match:
            return None, rest.strip()
        figures[match.group(1)] = float(match.group(2))
    if "swallow_errors" not in figures:
        return None, f"no swallow_errors in {rest.strip()!r}"
    return figures, None


def outcome(figures, fault):
    """A point counts only with a figure of 0 wrong periods; a run without one fails."""
    if fault is not None:
        return False, f"no figure: {fault}"
    errors = figures["swallow_errors"]
    return errors == 0, f"{errors:.0f} wrong periods" if errors else "counts"


def run_point(ghz, corner, folder):
    out = Path(folder) / f"f{ghz:.1f}"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"f_clock={ghz:.1f}e9",
               "-j", "1", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return None, f"signoff does not start: {error}"
    log = done.stdout + done.stderr
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.log").write_text(log)
    try:
        return parse_summary(log, corner)
    except SweepError as error:
        return None, f"{error} (exit {done.returncode}); see {out}.log"


def sweep(frequencies, measure, jobs=2):
    """Runs measure(ghz) at most jobs at once, in rising order, and starts none above a failure."""
    frequencies = sorted(frequencies)
    results = {}
    waiting = list(frequencies)
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while waiting or running:
            while waiting and len(running) < jobs:
                ghz = waiting.pop(0)
                running[pool.submit(measure, ghz)] = ghz
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                ghz = running.pop(future)
                results[ghz] = outcome(*future.result())
                if not results[ghz][0]:
                    waiting = [other for other in waiting if other < ghz]
    return results


def verdict(results):
    """Highest frequency below which every point counts, and the first that does not."""
    highest = failing = None
    for ghz in sorted(results):
        if not results[ghz][0]:
            failing = ghz
            break
        highest = ghz
    return highest, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="prescaler bench at rising input frequencies")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build" / "prescaler_sweep" / args.corner).resolve()

    lock = threading.Lock()
    figures = {}

    def measure(ghz):
        result = run_point(ghz, args.corner, folder)
        with lock:
            figures[ghz] = result[0] or {}
            print(f"{ghz:.1f} GHz: {outcome(*result)[1]}", file=sys.stderr, flush=True)
        return result

    results = sweep(FREQUENCIES_GHZ, measure, args.jobs)

    print(f"{'GHz':>5} " + " ".join(f"{name:>18}" for name in SHOWN) + "  result")
    for ghz in sorted(results):
        values = [figures[ghz].get(name) for name in SHOWN]
        cells = " ".join(f"{value:>18g}" if value is not None else f"{'-':>18}" for value in values)
        print(f"{ghz:5.1f} {cells}  {results[ghz][1]}")

    highest, failing = verdict(results)
    above = [ghz for ghz in sorted(results) if failing is not None and ghz > failing and results[ghz][0]]
    if above:
        print(f"note: {', '.join(f'{ghz:.1f}' for ghz in above)} GHz counted above the first failure")
    if highest is not None:
        print(f"highest_counting_ghz = {highest:.1f}")
    if failing is not None:
        print(f"first_failing_ghz = {failing:.1f}")
    else:
        print(f"note: every point up to {max(results):.1f} GHz counts; the list has no failure")
    return 0 if highest is not None else 1


if __name__ == "__main__":
    sys.exit(main())
