"""Runs the oscillator bench's deck at more control voltages for the datasheet's tuning curves."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from model.fit import FitError, prescaler_input  # noqa: E402

DECK = ROOT / "bench" / "vco.sp"
LOW_V = 0.45
CODES = 16
POINT = re.compile(r"^code (\d+), vctrl (\S+) V: (\S+) GHz, drift (\S+) MHz")
PROBLEMS = ("no settled oscillation at", "oscillation not settled at", "oscillator not running at")

POINT_LOOP = """foreach point 0 1 2 3 4 5 6
 let tune = 0.45 + $point*(vsupply - 0.9)/6
 let inner = 1
 if ($point = 0) | ($point = 6)
  let inner = 0
 end
"""
SETTLE = re.compile(r"^compose settle_(start|end|mid) values (.*)$", re.M)


class SweepError(RuntimeError):
    pass


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SweepError(f"the oscillator deck no longer holds exactly one {old.splitlines()[0]!r}")
    return text.replace(old, new)


def sweep_deck(deck_text, points):
    """The bench's deck with its seven control voltages replaced by points evenly spaced from
    0.45 V to vdd - 0.45 V, each point settled as long as the bench settles its inner points, and
    the bench's own figures, gain and bypass runs left out."""
    if points < 3 or points % 2 == 0:
        raise SweepError("the sweep needs an odd number of points, at least 3, so that vmid is one")
    last = points - 1
    # the bench gives the ends of the compliance shorter settling than its inner points, which
    # would not hold at points inside the range
    loop = (f"foreach point {' '.join(str(index) for index in range(points))}\n"
            f" let tune = {LOW_V} + (vhigh - {LOW_V})*$point/{last}\n"
            f" let inner = 1\n")
    text = replace_once(deck_text, POINT_LOOP, loop)
    settle = {match.group(1): match.group(2) for match in SETTLE.finditer(text)}
    if sorted(settle) != ["end", "mid", "start"]:
        raise SweepError("the oscillator deck's settling times are not where the sweep expects them")

    start = text.find("* gain and varactor charge at code 7")
    end = text.rfind(".endc")
    if start < 0 or end < start:
        raise SweepError("the oscillator deck's gain runs are not where the sweep expects them")
    tail = ('let stopped_points = stopped\n'
            'echo "stopped_points = $&stopped_points"\n'
            'if $failed = 1\n'
            ' echo "tuning sweep failed"\n'
            'end\n')
    return text[:start] + tail + text[end:]


def read_sweep(log, points=None):
    """Frequency in Hz by code and control voltage. Every code must appear at every voltage, with
    no point stopped or unsettled."""
    problems = [line.strip() for line in log.splitlines() if line.strip().startswith(PROBLEMS)]
    if problems or "tuning sweep failed" in log.splitlines():
        raise SweepError(f"the sweep has failed points: {problems[:3]}")
    curves = {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            code, vctrl, ghz = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise SweepError(f"garbled point: {line.strip()!r}") from None
        if not 0 <= code < CODES or ghz <= 0:
            raise SweepError(f"point out of range: {line.strip()!r}")
        curve = curves.setdefault(code, {})
        if vctrl in curve:
            raise SweepError(f"code {code} at {vctrl} V appears twice")
        curve[vctrl] = ghz * 1e9
    if sorted(curves) != list(range(CODES)):
        raise SweepError(f"the sweep holds codes {sorted(curves)}, not 0 to {CODES - 1}")
    voltages = {tuple(sorted(curve)) for curve in curves.values()}
    if len(voltages) != 1:
        raise SweepError("the codes were not run at the same control voltages")
    count = len(next(iter(voltages)))
    if count < 3 or (points is not None and count != points):
        raise SweepError(f"the sweep holds {count} control voltages")
    return {code: sorted(curve.items()) for code, curve in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator tuning curves at more control voltages")
    parser.add_argument("inputs", type=Path,
                        help="a vco run folder holding header.spice and cells.spice, such as a "
                             "sign-off run's spec/vco/CORNER")
    parser.add_argument("out", type=Path, help="run folder of the sweep")
    parser.add_argument("--points", type=int, default=9)
    args = parser.parse_args(argv)

    try:
        header = (args.inputs / "header.spice").read_text()
        cells = (args.inputs / "cells.spice").read_text()
        deck = spicerun.compose(DECK, header, cells, {"PRESCALER_INPUT": prescaler_input(cells)})
        deck = sweep_deck(deck, args.points)
        _, log = spicerun.run(deck, args.out, "tuning")
        curves = read_sweep(log, args.points)
    except (OSError, FitError, spicerun.SpiceError, SweepError) as error:
        print(f"tuning sweep: {error}", file=sys.stderr)
        return 1

    for code, curve in curves.items():
        print(f"code {code}: " + ", ".join(f"{vctrl:.4f} V {hz / 1e9:.5f} GHz" for vctrl, hz in curve))
    return 0


if __name__ == "__main__":
    sys.exit(main())
