#!/usr/bin/env python3
"""Switching activity of the routed logic's flip-flops, read from the logic's simulation in lock.

OpenSTA's read_vcd finds only the ports in a dump of the RTL, since Yosys flattens the logic and
names each flip-flop after its RTL register and bit: the register sequencer.timer's bit 3 becomes
the instance "sequencer.timer[3]$_DFF_PN0_". This takes each flip-flop of the routed netlist back
to its RTL bit, counts that bit's transitions and time high over the dump, and writes one
set_power_activity line a flip-flop, for the power step to source after read_vcd. OpenSTA then
propagates the activity from the flip-flops and ports through the gates.
"""

import argparse
import re
import sys

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SEQUENTIAL = re.compile(r"^\s*(sky130_fd_sc_hd__(?:df|edf|sdf|dlx|dlr)\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(")
INDEXED = re.compile(r"^(.*)\[(\d+)\]$")
CLOCK = "ref_clk"


class ActivityError(Exception):
    pass


class Dump:
    """The variables of one instance's scope, with dotted names, and the value changes."""

    def __init__(self, lines, top):
        self.vars = {}          # dotted name -> (code, msb, lsb)
        self.scale = None
        self.lines = lines
        self.body = self._header(top)

    def _header(self, top):
        path, found, timescale = [], False, None
        for number, line in enumerate(self.lines):
            words = line.split()
            if timescale is not None:
                timescale += words
                if "$end" in words:
                    self.scale = _timescale(timescale[:timescale.index("$end")])
                    timescale = None
                continue
            if not words:
                continue
            if words[0] == "$timescale":
                timescale = words[1:]
                if "$end" in timescale:
                    self.scale = _timescale(timescale[:timescale.index("$end")])
                    timescale = None
            elif words[0] == "$scope":
                if len(words) != 4:
                    raise ActivityError(f"line {number + 1}: unparsed scope: {line.strip()!r}")
                path.append((words[1], words[2]))
                found = found or [name for _, name in path] == top
            elif words[0] == "$upscope":
                if not path:
                    raise ActivityError(f"line {number + 1}: $upscope outside any scope")
                path.pop()
            elif words[0] == "$var":
                self._variable(words, path, top, number + 1, line)
            elif words[0] == "$enddefinitions":
                if not found:
                    raise ActivityError(f"no scope {'.'.join(top)} in the dump")
                if self.scale is None:
                    raise ActivityError("the dump gives no timescale")
                return number + 1
        raise ActivityError("the dump ends before its definitions do")

    def _variable(self, words, path, top, number, line):
        if len(words) < 6 or words[-1] != "$end":
            raise ActivityError(f"line {number}: unparsed variable: {line.strip()!r}")
        names = [name for _, name in path]
        inner = path[len(top):]
        if names[:len(top)] != top or any(kind != "module" for kind, _ in inner):
            return
        width, code, name = int(words[2]), words[3], words[4]
        msb, lsb = width - 1, 0
        if len(words) == 7:
            bounds = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", words[5])
            if not bounds:
                raise ActivityError(f"line {number}: unparsed range: {line.strip()!r}")
            msb = int(bounds.group(1))
            lsb = int(bounds.group(2)) if bounds.group(2) is not None else msb
        if abs(msb - lsb) + 1 != width:
            raise ActivityError(f"line {number}: range of {name} does not match its width {width}")
        self.vars[".".join([scope for _, scope in inner] + [name])] = (code, msb, lsb)

    def bit(self, name, index):
        """The code and the position in its value string (from the right) of one RTL bit."""
        if name not in self.vars:
            return None
        code, msb, lsb = self.vars[name]
        if index is None:
            return (code, 0) if msb == lsb else None
        low, high = min(msb, lsb), max(msb, lsb)
        if not low <= index <= high:
            return None
        return code, (index - lsb) if msb >= lsb else (lsb - index)

    def activity(self, wanted):
        """Transitions and time high of each (code, position) in wanted, and the dump's span."""
        state = {key: None for key in wanted}
        toggles = {key: 0 for key in wanted}
        high = {key: 0 for key in wanted}
        since = {key: None for key in wanted}
        by_code = {}
        for code, position in wanted:
            by_code.setdefault(code, []).append(position)
        first = last = None
        for number, line in enumerate(self.lines[self.body:], self.body + 1):
            text = line.strip()
            if not text or text.startswith("$"):
                continue
            if text[0] == "#":
                try:
                    last = int(text[1:])
                except ValueError:
                    raise ActivityError(f"line {number}: unparsed time: {text!r}") from None
                first = last if first is None else first
                continue
            if text[0] in "bB":
                parts = text.split()
                if len(parts) != 2:
                    raise ActivityError(f"line {number}: unparsed change: {text!r}")
                value, code = parts[0][1:], parts[1]
            elif text[0] in "rR":
                continue
            elif text[0] in "01xXzZ":
                value, code = text[0], text[1:]
            else:
                raise ActivityError(f"line {number}: unparsed change: {text!r}")
            # values before the first time are the dump's starting state
            for position in by_code.get(code, ()):
                key = (code, position)
                # a vector's string may be shorter than the vector: it extends with 0, or x or z
                digit = value[-1 - position] if position < len(value) else ("0" if value[0] == "1" else value[0])
                old = state[key]
                if old == "1" and last is not None:
                    high[key] += last - (first if since[key] is None else since[key])
                if last is not None and old in ("0", "1") and digit in ("0", "1") and digit != old:
                    toggles[key] += 1
                state[key] = digit
                since[key] = last
        if first is None or last is None or last <= first:
            raise ActivityError("the dump spans no time")
        for key in wanted:
            if since[key] is None:
                since[key] = first
            if state[key] == "1":
                high[key] += last - since[key]
        span = last - first
        return {key: (toggles[key], high[key] / span) for key in wanted}, span * self.scale


def _timescale(words):
    match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(words))
    if not match:
        raise ActivityError(f"unparsed timescale: {' '.join(words)!r}")
    return int(match.group(1)) * UNITS[match.group(2)]


def flip_flops(netlist):
    """Instance names of the netlist's flip-flops and latches."""
    names = []
    for line in netlist.splitlines():
        match = SEQUENTIAL.match(line)
        if match:
            name = match.group(2)
            names.append(name[1:] if name.startswith("\\") else name)
    if not names:
        raise ActivityError("the netlist has no flip-flops")
    return names


def rtl_bit(instance):
    """The RTL register and bit that Yosys named a flip-flop after, or None."""
    if "$_" not in instance:
        return None
    base = instance[:instance.index("$_")]
    match = INDEXED.match(base)
    return (match.group(1), int(match.group(2))) if match else (base, None)


def tcl_pattern(instance):
    return re.sub(r"([\[\]*?\\])", r"\\\1", instance) + "/Q"


def activities(dump, instances):
    """Density (transitions a second) and duty of each flip-flop, and the ones left unmatched."""
    placed, unmatched = {}, []
    for instance in instances:
        found = rtl_bit(instance)
        key = dump.bit(*found) if found else None
        if key is None:
            unmatched.append(instance)
        else:
            placed[instance] = key
    clock = dump.bit(CLOCK, None)
    if clock is None:
        raise ActivityError(f"the dump has no {CLOCK}")
    counted, span_s = dump.activity(set(placed.values()) | {clock})
    clock_hz = counted[clock][0] / 2.0 / span_s
    result = {instance: (counted[key][0] / span_s, counted[key][1]) for instance, key in placed.items()}
    return result, unmatched, span_s, clock_hz


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("dump", help="the logic's simulation dump (VCD)")
    parser.add_argument("scope", help="dotted path of the logic's instance in the dump")
    parser.add_argument("netlist", help="the routed Verilog netlist")
    parser.add_argument("output", help="Tcl file of set_power_activity lines")
    parser.add_argument("--least", type=float, default=0.95,
                        help="least share of the flip-flops that must be matched to the dump")
    args = parser.parse_args(argv)
    try:
        with open(args.dump) as source:
            dump = Dump(source.readlines(), args.scope.split("."))
        with open(args.netlist) as source:
            instances = flip_flops(source.read())
        result, unmatched, span_s, clock_hz = activities(dump, instances)
    except (OSError, ActivityError) as error:
        print(f"flop_activity: {error}", file=sys.stderr)
        return 1
    share = len(result) / len(instances)
    print(f"flop_activity: {len(result)} of {len(instances)} flip-flops matched, over "
          f"{span_s * 1e6:.3f} us with {CLOCK} at {clock_hz / 1e6:.3f} MHz", file=sys.stderr)
    for instance in unmatched:
        print(f"flop_activity: unmatched {instance}", file=sys.stderr)
    if share < args.least:
        print(f"flop_activity: only {share:.1%} of the flip-flops matched", file=sys.stderr)
        return 1
    with open(args.output, "w") as target:
        target.write(f"# generated by flow/flop_activity.py from {args.dump}\n"
                     "# set_power_activity takes a density in transitions per user time unit\n"
                     "set per_unit [sta::time_ui_sta 1.0]\n")
        for instance, (density, duty) in sorted(result.items()):
            target.write(f"set_power_activity -pins [get_pins {{{tcl_pattern(instance)}}}] "
                         f"-density [expr {{{density:.6g} * $per_unit}}] -duty {duty:.6f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
