#!/usr/bin/env python3
"""Oscillator bench: every bank code over the pump's compliance, the tank loaded by the prescaler's
input stages as drawn."""

import argparse
import math
import re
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
POINTS = range(7)
ALWAYS = ("min_swing_v", "stopped_points", "tail_bias_ua", "prescaler_bias_ua", "supply_v",
          "tail_filter_us", "tail_bypassed_ns")
TUNING = tuple(f"f_ghz_c{code}_p{point}" for code in CODES for point in POINTS)
SETTLED = (("fmin_ghz", "fmax_ghz", "overlap_mhz")
           + tuple(f"{name}_c{code}" for code in CODES
                   for name in ("f_low_ghz", "f_vmid_ghz", "f_high_ghz", "reach_up_mhz",
                                "reach_down_mhz"))
           + ("kvco_mhz_per_v", "cvar_ff", "osc_power_mw", "buffer_power_mw",
              "settling_drift_mhz")
           + TUNING)
WITHHELD = "vco bench failed: figures withheld"
PROBLEMS = ("no settled oscillation at", "oscillation not settled at", "oscillator not running at",
            "step run lost its crossings", "bypass run lost its crossings")

# the search's landings and the compliance
BAND_GHZ = (1.705, 1.790)
COUNT_MHZ = 6.8
COMPLIANCE_V = 0.45

# frequency step when bypass falls
BYPASS_CODES = (0, 15)
BYPASS_WINDOW = re.compile(r"^bypass code (\d+), window at (\S+) ns: (\S+) GHz$")
BYPASS_OFFSET = re.compile(r"^bypass code (\d+): tail gate offset (\S+) mV shut, (\S+) mV open$")
SETTLED_MHZ = 0.1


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
    for name in ("tail_filter_us", "tail_bypassed_ns"):
        if figures[name] <= 0:
            raise VcoError(f"the run found no corner for {name}")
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


def control_voltages(vdd):
    return [COMPLIANCE_V + point * (vdd - 2 * COMPLIANCE_V) / 6 for point in POINTS]


def tuning_curves(figures):
    """Frequency in GHz at the seven control voltages, by code."""
    curves = {}
    for code in CODES:
        curve = [figures[f"f_ghz_c{code}_p{point}"] for point in POINTS]
        if any(not math.isfinite(value) or value <= 0 for value in curve):
            raise VcoError(f"code {code} has no frequency at some control voltage")
        steps = [later - earlier for earlier, later in zip(curve, curve[1:])]
        if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
            raise VcoError(f"the tuning curve of code {code} is not monotonic")
        curves[code] = curve
    return curves


def local_quadratic(volts, curve, index):
    """Coefficients of the parabola through three neighbouring points centred on index."""
    centre = min(max(index, 1), len(volts) - 2)
    xs = volts[centre - 1:centre + 2]
    ys = curve[centre - 1:centre + 2]
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    a = (d12 - d01) / (x2 - x0)
    b = d01 - a * (x0 + x1)
    c = y0 - a * x0 * x0 - b * x0
    return a, b, c


def landing(volts, curve, target):
    """Control voltage where the curve reaches target, and the gain there in units of the
    curve per volt. A target outside the curve is taken at the nearer end of the compliance."""
    rising = curve[-1] > curve[0]
    ordered = curve if rising else curve[::-1]
    if not ordered[0] <= target <= ordered[-1]:
        end = 0 if (target < ordered[0]) == rising else len(volts) - 1
        a, b, _ = local_quadratic(volts, curve, end)
        return volts[end], 2 * a * volts[end] + b, False
    segment = next(index for index in range(len(volts) - 1)
                   if min(curve[index], curve[index + 1]) <= target <= max(curve[index], curve[index + 1]))
    low, high = volts[segment], volts[segment + 1]
    nearest = segment if abs(curve[segment] - target) <= abs(curve[segment + 1] - target) else segment + 1
    a, b, c = local_quadratic(volts, curve, nearest)

    # root of the parabola inside the segment, by bisection
    def error(volt):
        return a * volt * volt + b * volt + c - target
    if error(low) * error(high) > 0:
        fraction = (target - curve[segment]) / (curve[segment + 1] - curve[segment])
        volt = low + fraction * (high - low)
    else:
        for _ in range(60):
            middle = (low + high) / 2
            if error(low) * error(middle) <= 0:
                high = middle
            else:
                low = middle
        volt = (low + high) / 2
    return volt, 2 * a * volt + b, True


def landing_gains(curves, vdd):
    """Gain in MHz/V at both extremes of the landings that the search allows, vmid's frequency
    plus and minus half the band step to the neighbouring code and one count, for every code
    that reaches into the band."""
    if not curves:
        raise VcoError("no tuning curves")
    volts = control_voltages(vdd)
    vmid = {code: curve[3] for code, curve in curves.items()}
    figures = {}
    gains = []
    voltages = []
    unreachable = 0
    for code, curve in sorted(curves.items()):
        if max(curve) < BAND_GHZ[0] or min(curve) > BAND_GHZ[1]:
            continue
        reach = {}
        for side, neighbour in (("high", code - 1), ("low", code + 1)):
            if neighbour not in vmid:
                neighbour = code + 1 if side == "high" else code - 1
            reach[side] = abs(vmid[neighbour] - vmid[code]) / 2 + COUNT_MHZ * 1e-3
        for side, target in (("low", vmid[code] - reach["low"]), ("high", vmid[code] + reach["high"])):
            volt, slope, reached = landing(volts, curve, target)
            gain = slope * 1e3
            figures[f"kvco_{side}_c{code}"] = gain
            gains.append(abs(gain))
            voltages.append(volt)
            unreachable += 0 if reached else 1
    if not gains:
        raise VcoError("no code reaches into the band")
    if min(gains) <= 0:
        raise VcoError("a landing has no gain")
    figures["kvco_spread"] = max(gains) / min(gains)
    figures["landing_vctrl_min_v"] = min(voltages)
    figures["landing_vctrl_max_v"] = max(voltages)
    figures["unreachable_landings"] = unreachable
    return figures


def bypass_windows(log):
    """Frequency windows of the bypass runs, by code: (start in ns after the fall, GHz)."""
    windows = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("bypass code "):
            continue
        if "tail gate offset" in line:
            continue
        match = BYPASS_WINDOW.match(line)
        if not match:
            raise VcoError(f"unreadable bypass line: {line!r}")
        code, start, freq = match.groups()
        try:
            start, freq = float(start), float(freq)
        except ValueError:
            raise VcoError(f"unreadable bypass line: {line!r}") from None
        if not (math.isfinite(start) and math.isfinite(freq) and freq > 0):
            raise VcoError(f"unreadable bypass line: {line!r}")
        windows.setdefault(int(code), []).append((start, freq))
    return windows


def bypass_step(windows):
    """Signed frequency step in MHz from the last window before the fall to the last one, and
    the time in us after the fall from which every window lies within 0.1 MHz of the last."""
    windows = sorted(windows)
    before = [freq for start, freq in windows if start < 0]
    after = [(start, freq) for start, freq in windows if start >= 0]
    if not before or len(after) < 3:
        raise VcoError("the bypass run has too few windows")
    final = after[-1][1]
    if abs(after[-2][1] - final) * 1e3 > SETTLED_MHZ:
        raise VcoError("the frequency still moves at the end of the bypass run")
    settle = 0.0
    for start, freq in after:
        if abs(freq - final) * 1e3 > SETTLED_MHZ:
            settle = None
        elif settle is None:
            settle = start * 1e-3
    return (final - before[-1]) * 1e3, settle


def bypass_offsets(log):
    """Change of the tail gate's offset against ibias when bypass falls, in mV, by code."""
    offsets = {}
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("bypass code ") and "tail gate offset" in line:
            match = BYPASS_OFFSET.match(line)
            values = match and [float(value) for value in match.groups()[1:]
                                if spicerun.SPICE_NUMBER.match(value)]
            if not match or len(values) != 2:
                raise VcoError(f"unreadable bypass line: {line!r}")
            offsets[int(match.group(1))] = values[1] - values[0]
    return offsets


def bypass_figures(log):
    windows = bypass_windows(log)
    offsets = bypass_offsets(log)
    missing = [code for code in BYPASS_CODES if code not in windows or code not in offsets]
    if missing:
        raise VcoError(f"no bypass run at code {missing[0]}")
    steps = [bypass_step(windows[code]) for code in BYPASS_CODES]
    return {"bypass_step_mhz": max((step for step, _ in steps), key=abs),
            "bypass_settle_us": max(settle for _, settle in steps),
            "bypass_offset_mv": max((offsets[code] for code in BYPASS_CODES), key=abs)}


def derived_figures(figures, log):
    """Landing gains and the bypass step, from a run that gave its figures."""
    derived = landing_gains(tuning_curves(figures), figures["supply_v"])
    derived.update(bypass_figures(log))
    return derived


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
        if not problems:
            figures.update(derived_figures(figures, log))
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
