#!/usr/bin/env python3
"""Merge the parallel transistors of a Magic extraction into one device with m copies."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

FIELD = re.compile(r"^([a-z]+)=(\S+)$", re.IGNORECASE)
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)


class ExtractionError(Exception):
    pass


def parse_transistor(line):
    words = line.split()
    if len(words) < 6:
        raise ExtractionError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    fields = {}
    for word in words[6:]:
        match = FIELD.match(word)
        if not match:
            raise ExtractionError(f"unread field {word!r} in: {line}")
        fields[match.group(1).lower()] = float(match.group(2))
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in fields:
            raise ExtractionError(f"no {key} in: {line}")
    if "m" in fields or "nf" in fields:
        raise ExtractionError(f"already multiplied: {line}")
    return name, drain, gate, source, bulk, model, fields


def merge(lines):
    """Device lines with the same model, size, gate, bulk and channel nets become one, in the order
    of their first copy. A copy drawn with drain and source swapped gives its areas swapped too."""
    groups = OrderedDict()
    out = []
    for line in lines:
        if not TRANSISTOR.search(line) or not line[:1] in "xX":
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, fields = parse_transistor(line)
        key = (model.lower(), fields["w"], fields["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"line": len(out), "name": name, "drain": drain, "source": source,
                           "sums": dict.fromkeys(("ad", "as", "pd", "ps"), 0.0), "count": 0,
                           "model": model, "gate": gate, "bulk": bulk, "w": fields["w"],
                           "l": fields["l"]}
            out.append(None)
        group = groups[key]
        swapped = drain != group["drain"]
        for own, other in (("ad", "as"), ("pd", "ps")):
            group["sums"][own] += fields[other if swapped else own]
            group["sums"][other] += fields[own if swapped else other]
        group["count"] += 1

    for group in groups.values():
        count = group["count"]
        sizes = " ".join(f"{key}={group['sums'][key] / count:.8g}" for key in ("ad", "pd", "as", "ps"))
        out[group["line"]] = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                              f"{group['bulk']} {group['model']} {sizes} w={group['w']:g} "
                              f"l={group['l']:g} m={count}")
    return out, sum(group["count"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        lines = args.extraction.read_text().splitlines()
        if any(line.startswith("+") for line in lines):
            raise ExtractionError("continuation lines are not read")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ExtractionError(f"no subcircuit in {args.extraction}")
        merged, before, after = merge(lines)
    except (OSError, ExtractionError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 2

    header = f"* merged by layout/merge_parallel.py: {before} transistors as {after} devices"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join([header] + merged) + "\n")
    print(f"{args.output}: {before} transistors as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
