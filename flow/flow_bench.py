#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "esparto_digital" / "base"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(log):
    """Violations left by the last detailed route in the log."""
    lines = log.splitlines()
    done = [index for index, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not done:
        raise ReportError("detailed route did not complete")
    count = None
    for line in lines[: done[-1]]:
        if "Number of violations" in line:
            match = VIOLATIONS.search(line)
            if not match:
                raise ReportError(f"unparsed line: {line.strip()!r}")
            count = int(match.group(1))
    if count is None:
        raise ReportError("no violation count before the end of detailed route")
    return count


def corner_slacks(report):
    """Worst setup (max) and hold (min) slack of one corner's report, in ns."""
    found = {}
    for line in report.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed line: {line.strip()!r}")
        kind, value = match.groups()
        if kind in found:
            raise ReportError(f"worst {kind} slack given twice")
        found[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst {kind} slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports."""
    if not reports:
        raise ReportError("no corner reports")
    slacks = [corner_slacks(report) for report in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def total_power_mw(report):
    """Total power from OpenSTA's report_power, in mW."""
    lines = report.splitlines()
    if not any("(Watts)" in line for line in lines):
        raise ReportError("no power table in watts")
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} total lines in the power report")
    fields = totals[0].split()
    try:
        watts = float(fields[4])
    except (IndexError, ValueError):
        raise ReportError(f"unparsed line: {totals[0].strip()!r}") from None
    if not math.isfinite(watts) or watts <= 0:
        raise ReportError(f"total power of {watts} W")
    return watts * 1e3


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    violations = route_violations(read(logs / "5_2_route.log"))
    timing = [read(reports / f"timing_{corner}.rpt") for corner in CORNERS]
    for corner, report in zip(CORNERS, timing):
        setup, hold = corner_slacks(report)
        print(f"flow_bench: {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
    setup, hold = worst_slacks(timing)
    power = total_power_mw(read(reports / "power_typ.rpt"))
    default = total_power_mw(read(reports / "power_default.rpt"))
    print(f"flow_bench: power {power:.3f} mW at the lock run's activity, "
          f"{default:.3f} mW at OpenSTA's default activity", file=sys.stderr)
    return violations, setup, hold, power


def main():
    run = subprocess.run(["sh", str(ROOT / "flow" / "run_flow.sh")], stdout=sys.stderr)
    if run.returncode != 0:
        print(f"flow_bench: the flow stopped with exit code {run.returncode}", file=sys.stderr)
        return 1
    try:
        violations, setup, hold, power = figures(WORK)
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
