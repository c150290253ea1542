"""Model bench: block measurements at the corner, the fitted loop model and its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import spicerun  # noqa: E402
from model import fit, noise, spur  # noqa: E402
from model.loop import LoopParameters, loop_metrics  # noqa: E402
from spicerun import SpiceError  # noqa: E402

CHANNELS_HZ = (1710.2e6, 1747.4e6, 1784.8e6)
BUDGET_ENDS = (0.71, 1.34)
COIL_H = 4e-9
COIL_Q = 10.0
LOCK_RUN = Path(os.environ.get("ESPARTO_LOCK_RUN", ROOT / "build" / "model" / "esparto_lock_run.vvp"))
LOCK_TIME = re.compile(r"^lock_time_us = (\S+)$", re.M)
LOCKED = re.compile(r"^lock = ([01])$", re.M)
SEARCH = re.compile(r"^search: code (\d+) at (\S+) us, vmid frequency (\S+) MHz from the target$", re.M)
SEQUENCER = ROOT / "rtl" / "esparto_sequencer.sv"
REGISTERS = ROOT / "rtl" / "esparto_registers.sv"

# the threshold and reach registers count in steps of 1024 word LSBs of a 22-bit fraction
WORD_STEP_HZ = fit.REFERENCE_HZ / 2 ** 22 * 1024

# the loop must stay this far inside the pump's compliance at every accepted word
COMPLIANCE_MARGIN_V = 0.05

# a landing's gain is checked on a pair of points this far either side of it
CHECK_SPAN_V = 0.04
CHECK_GAIN_TOLERANCE = 0.1

# every code's landing range is judged at pulls this far apart
RANGE_STEP_HZ = 0.5e6

# the pull table: its bounds above and below vmid in word LSBs, the chosen codes that mark a slow
# and a fast tank, and the scales past the bounds, in eighths of the pump register's code
PULL_BOUNDS = ("FAR_BELOW_BOUND", "BELOW_BOUND", "ABOVE_BOUND")
PULL_CODES = ("SLOW_CODES", "FAST_CODES", "FAR_CODES")
PULL_SCALES = ("SLOW_ABOVE_SCALE", "MID_ABOVE_SCALE", "FAST_ABOVE_SCALE", "FAST_BELOW_SCALE",
               "FAR_BELOW_SCALE")
WORD_LSB_HZ = fit.REFERENCE_HZ / 2 ** 22


class BenchError(RuntimeError):
    pass


def logic_number(path, pattern):
    """An integer the logic sets, from the first match of pattern in its source."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the logic's source could not be read: {error}") from None
    match = re.search(pattern, text, re.M)
    if not match:
        raise BenchError(f"{Path(path).name} has no line matching {pattern!r}")
    return int(match.group(1))


def pull_table(sequencer):
    """The sequencer's pump scale by pull and chosen code: the bound in word LSBs, the slow and
    fast codes and the scales in eighths, or None for a sequencer that keeps the pump register's
    code."""
    try:
        text = Path(sequencer).read_text()
    except OSError as error:
        raise BenchError(f"the logic's source could not be read: {error}") from None
    bounds = [re.search(rf"\b{name}\s*=\s*(-?)\d+'sd(\d+)\s*;", text) for name in PULL_BOUNDS]
    codes = [re.search(rf"\b{name}\s*=\s*\d+'d(\d+)\s*;", text) for name in PULL_CODES]
    scales = [re.search(rf"\b{name}\s*=\s*\d+'d(\d+)\s*;", text) for name in PULL_SCALES]
    found = bounds + codes + scales
    if not any(found):
        return None
    if not all(found):
        raise BenchError(f"{Path(sequencer).name} holds part of a pull table")
    slow, fast, far = (int(match.group(1)) for match in codes)
    if not 0 <= slow < fast <= far <= 15:
        raise BenchError(f"the pull table's codes {slow}, {fast} and {far} are not rising inside "
                         f"0 to 15")
    far_below, below, above = (int(match.group(2)) * (-1 if match.group(1) else 1) for match in bounds)
    if not far_below <= below < 0 < above:
        raise BenchError(f"the pull table's bounds {far_below}, {below} and {above} do not lie "
                         f"either side of 0 in order")
    return {"bounds": [far_below, below, above], "codes": [slow, fast, far],
            "scales": [int(match.group(1)) for match in scales]}


def read_logic(registers=REGISTERS, sequencer=SEQUENCER):
    """Window lengths, re-search threshold and reach, the pump register's reset and the pull
    table, from the RTL. The deciding windows count the window length unless the sequencer gives
    them their own."""
    window = logic_number(registers, r"^\s*window_length\s*<=\s*12'd(\d+)\s*;")
    try:
        deciding = logic_number(sequencer, r"^\s*localparam\b[^=]*\bDECIDING\w*\s*=\s*(?:\d+'d)?(\d+)\s*;")
        source = "the sequencer's deciding length"
    except BenchError:
        deciding, source = window, "the window length's reset"
    return {"window_cycles": window, "deciding_cycles": deciding, "deciding_source": source,
            "threshold_hz": logic_number(registers, r"THRESHOLD_RESET\s*=\s*16'd(\d+)") * WORD_STEP_HZ,
            "reach_hz": logic_number(registers, r"REACH_RESET\s*=\s*16'd(\d+)") * WORD_STEP_HZ,
            "icp_code": logic_number(registers, r"^\s*icp\s*<=\s*4'd(\d+)\s*;"),
            "pull_table": pull_table(sequencer)}


LOGIC = read_logic()

# the two switches: reference cycles a deciding window counts, and how the pump code is chosen
# ("register": the pump register's reset everywhere; "pull": the sequencer's table)
DECIDING_CYCLES = LOGIC["deciding_cycles"]
PUMP_RULE = "pull" if LOGIC["pull_table"] else "register"


def pump_code(pull_hz, code, rule=PUMP_RULE, logic=None):
    """Pump code at a signed pull (target less the chosen code's vmid frequency) and chosen bank
    code, rounded from the register's code times the table's scale as the sequencer does, and
    limited to 15."""
    logic = logic or LOGIC
    base = logic["icp_code"]
    if rule == "register":
        return base
    if rule != "pull":
        raise BenchError(f"unknown pump rule {rule!r}")
    table = logic["pull_table"]
    if not table:
        raise BenchError("the logic has no pull table")
    (far_below, below, above), (slow, fast, far) = table["bounds"], table["codes"]
    slow_scale, mid_scale, fast_scale, fast_below_scale, far_below_scale = table["scales"]
    distance = pull_hz / WORD_LSB_HZ
    if distance <= far_below and code >= far:
        scale = far_below_scale
    elif distance <= below and code >= fast:
        scale = fast_below_scale
    elif distance < above:
        scale = 8
    elif code <= slow:
        scale = slow_scale
    elif code >= fast:
        scale = fast_scale
    else:
        scale = mid_scale
    return min(15, (base * scale + 4) // 8)


def corner_from_environment(name):
    inputs = spicerun.corner_inputs(name, ROOT / "build" / "model" / name)
    return fit.Corner(inputs.name, inputs.vdd, inputs.header, inputs.cells, inputs.folder)


def search_code(tank, vmid, target_hz):
    """The code whose vmid frequency lies nearest the target, as the search's last window keeps."""
    return min(range(16), key=lambda code: abs(tank.frequency(code, vmid) - target_hz))


def band_step(tank, vmid, code):
    if code == 0:
        return tank.frequency(0, vmid) - tank.frequency(1, vmid)
    if code == 15:
        return tank.frequency(14, vmid) - tank.frequency(15, vmid)
    return (tank.frequency(code - 1, vmid) - tank.frequency(code + 1, vmid)) / 2


def operating_points(tank, vmid, vdd, cycles=DECIDING_CYCLES):
    """Channels at their chosen codes, and the two landings of each: the target half a band step
    and one count above and below the code's vmid frequency, the widest miss the fifth search
    window leaves. A landing that the code reaches only past the pump's compliance is taken there,
    up to the pump's measured overrun, and its label says so. A landing the code cannot reach even
    there comes with vctrl None, since the loop cannot lock at it."""
    low, high = fit.COMPLIANCE_V, vdd - fit.COMPLIANCE_V
    points = []
    for channel in CHANNELS_HZ:
        code = search_code(tank, vmid, channel)
        vctrl = tank.control_for(code, channel, low, high)
        if vctrl is None:
            raise BenchError(f"channel {channel / 1e6:.1f} MHz lies outside code {code}'s reach "
                             f"inside the pump's compliance")
        points.append((f"channel {channel / 1e6:.1f} MHz, code {code}", code, channel, vctrl))
    for channel in CHANNELS_HZ:
        code = search_code(tank, vmid, channel)
        reach = band_step(tank, vmid, code) / 2 + channel / cycles
        for side in (1, -1):
            target = tank.frequency(code, vmid) + side * reach
            label, vctrl = at_compliance(tank, code, target, vdd, (
                f"landing {'above' if side > 0 else 'below'} code {code} near {channel / 1e6:.1f} MHz"))
            points.append((label, code, target, vctrl))
    return points


def at_compliance(tank, code, target, vdd, label):
    """vctrl for a landing inside the pump's compliance, or past it up to the overrun with the label
    saying so, or None with the label saying that it is out of reach."""
    low, high = fit.COMPLIANCE_V, vdd - fit.COMPLIANCE_V
    vctrl = tank.control_for(code, target, low, high)
    if vctrl is not None:
        return label, vctrl
    vctrl = tank.control_for(code, target, low - fit.OVERRUN_V, high + fit.OVERRUN_V)
    if vctrl is None:
        return (f"{label}, {target / 1e6:.1f} MHz, out of reach {fit.OVERRUN_V * 1e3:.0f} mV past "
                f"the pump's compliance"), None
    past = max(low - vctrl, vctrl - high)
    return f"{label}, {past * 1e3:.0f} mV past the pump's compliance", vctrl


def landing_ranges(tank, vmid, vdd, cycles=DECIDING_CYCLES, step=RANGE_STEP_HZ):
    """Every code at pulls across its landing range, from half a band step and one count below its
    vmid frequency to as far above, where the range holds channels. The search keeps the code for
    any target there, so the loop must meet its rows at each. Returns (label, code, target, vctrl
    or None) as operating_points does, labelled by the range."""
    first_channel, last_channel = min(CHANNELS_HZ), max(CHANNELS_HZ)
    points = []
    for code in range(16):
        middle = tank.frequency(code, vmid)
        reach = band_step(tank, vmid, code) / 2 + middle / cycles
        first, last = max(middle - reach, first_channel), min(middle + reach, last_channel)
        if first > last:
            continue
        for target in np.linspace(first, last, int(np.ceil((last - first) / step)) + 1):
            label, vctrl = at_compliance(tank, code, target, vdd, f"range of code {code}, pull "
                                         f"{(target - middle) / 1e6:+.2f} MHz")
            points.append((label, code, float(target), vctrl))
    return points


def reachable(points):
    """The points the loop can lock at, and the landings it cannot reach."""
    return ([point for point in points if point[3] is not None],
            [point for point in points if point[3] is None])


def pump_codes(tank, vmid, label, code, target, cycles=DECIDING_CYCLES, rule=PUMP_RULE):
    """Pump codes the logic can choose at a landing. The logic takes the pull from the search's
    miss, a whole number of counts, which can read a count either way of the true pull, so each
    whole count within one count of it is kept. A channel is taken at its own pull."""
    pull = target - tank.frequency(code, vmid)
    if not label.startswith(("landing", "range")):
        return [pump_code(pull, code, rule)]
    count = target / cycles
    counts = range(int(np.ceil(pull / count - 1 - 1e-9)), int(np.floor(pull / count + 1 + 1e-9)) + 1)
    return sorted({pump_code(miss * count, code, rule) for miss in counts})


def loop_at(values, report, code, target, vctrl, icp_code=fit.ICP_CODE, gain_factor=1.0):
    """Loop at a point; the pump's currents, measured at fit.ICP_CODE, scale with its code."""
    up, dn, _ = fit.pump_at(report["pump"], vctrl)
    return LoopParameters(kvco_hz_per_v=report["tank"].gain(code, vctrl),
                          icp_a=(up + dn) / 2 * icp_code / fit.ICP_CODE * gain_factor,
                          r1_ohm=values["r1_ohm"], c1_f=values["c1_f"], c2_f=values["c2_f"],
                          r3_ohm=values["r3_ohm"], c3_f=values["c3_f"],
                          ratio=target / values["ref_hz"], ref_hz=values["ref_hz"])


def point_rows(values, report, points, cycles=DECIDING_CYCLES, rule=PUMP_RULE, show=True):
    """Loop figures at every point and every pump code the logic can choose there, and the
    loop gain (Kvco times Icp) of each, with its point and pump code."""
    results = []
    for label, code, target, vctrl in points:
        for icp_code in pump_codes(report["tank"], values["vmid_v"], label, code, target, cycles, rule):
            params = loop_at(values, report, code, target, vctrl, icp_code)
            metrics = loop_metrics(params)
            metrics.update(loop_gain=params.kvco_hz_per_v * params.icp_a, label=label, code=code,
                           vctrl=vctrl, kvco_hz_per_v=params.kvco_hz_per_v, icp_code=icp_code)
            results.append(metrics)
            if show:
                print(f"{label}: vctrl {vctrl:.3f} V, Kvco {params.kvco_hz_per_v / 1e6:.1f} MHz/V, "
                      f"pump code {icp_code}, Icp {params.icp_a * 1e6:.2f} uA, bandwidth "
                      f"{metrics['bandwidth_hz'] / 1e3:.1f} kHz, margin "
                      f"{metrics['phase_margin_deg']:.1f} deg, peaking {metrics['peaking_db']:.2f} dB")
    return results


def gain_spread(results):
    gains = [r["loop_gain"] for r in results]
    return max(gains) / min(gains)


def moved_word_cases(tank, vmid, vdd, points, logic=LOGIC, cycles=DECIDING_CYCLES):
    """From each landing, the word moved toward and away from vmid as far as it can go without a
    new search: up to the threshold, and outward only while the pull stays inside the reach or
    inside the search's own miss. Returns (label, code, target, vctrl or None)."""
    cases = []
    for label, code, target, _ in points:
        if not label.startswith("landing"):
            continue
        pull = target - tank.frequency(code, vmid)
        side = np.sign(pull)
        count = target / cycles
        miss = np.ceil(abs(pull) / count) * count
        outward = max(min(logic["threshold_hz"], max(logic["reach_hz"], miss) - abs(pull)), 0.0)
        for name, move in (("toward", -logic["threshold_hz"]), ("away from", outward)):
            moved = target + side * move
            vctrl = tank.control_for(code, moved, fit.COMPLIANCE_V - fit.OVERRUN_V,
                                     vdd - fit.COMPLIANCE_V + fit.OVERRUN_V)
            cases.append((f"{label.split(',')[0]}, word moved {abs(move) / 1e6:.2f} MHz {name} "
                           f"vmid", code, moved, vctrl))
    return cases


def worst_points(results):
    """The result that sets each worst figure: lowest and highest bandwidth, lowest margin and
    highest peaking."""
    return {"bandwidth_low": min(results, key=lambda r: r["bandwidth_hz"]),
            "bandwidth_high": max(results, key=lambda r: r["bandwidth_hz"]),
            "phase_margin": min(results, key=lambda r: r["phase_margin_deg"]),
            "peaking": max(results, key=lambda r: r["peaking_db"])}


def range_rows(values, report, ranges, cycles=DECIDING_CYCLES, rule=PUMP_RULE):
    """Loop figures across every code's landing range, one line a code with the point and pump
    code that set each worst figure."""
    results = point_rows(values, report, ranges, cycles, rule, show=False)
    vmid = values["vmid_v"]
    for code in sorted({r["code"] for r in results}):
        own = [r for r in results if r["code"] == code]
        pulls = [target - report["tank"].frequency(code, vmid) for _, at, target, _ in ranges
                 if at == code]
        controls = [r["vctrl"] for r in own]
        worst = worst_dynamics(own)
        print(f"landing range of code {code}, pulls {min(pulls) / 1e6:+.2f} to {max(pulls) / 1e6:+.2f} "
              f"MHz, vctrl {min(controls):.3f} to {max(controls):.3f} V, pump codes "
              f"{', '.join(str(c) for c in sorted({r['icp_code'] for r in own}))}: {format_worst(worst)}")
        for name, result in worst_points(own).items():
            print(f"  {name.replace('_', ' ')} at {result['label'].split(', ', 1)[1]}: vctrl "
                  f"{result['vctrl']:.3f} V, Kvco {result['kvco_hz_per_v'] / 1e6:.1f} MHz/V, pump code "
                  f"{result['icp_code']}, bandwidth {result['bandwidth_hz'] / 1e3:.1f} kHz, margin "
                  f"{result['phase_margin_deg']:.1f} deg, peaking {result['peaking_db']:.2f} dB")
    return results


def worst_dynamics(results):
    """Lowest and highest bandwidth, lowest margin, highest peaking over the cases."""
    bandwidths = [r["bandwidth_hz"] for r in results]
    return {"bandwidth_low_khz": min(bandwidths) / 1e3, "bandwidth_high_khz": max(bandwidths) / 1e3,
            "phase_margin_deg": min(r["phase_margin_deg"] for r in results),
            "peaking_db": max(r["peaking_db"] for r in results)}


def oscillator_noise(corner, values, report):
    """The pn bench's oscillator curve, or None with Leeson's estimate when it is not there."""
    try:
        import pn
    except ImportError:
        pn = None
    if pn is not None and hasattr(pn, "oscillator_noise"):
        result = pn.oscillator_noise(corner.header, corner.cells, corner.vdd, corner.folder / "pn")
        return (np.asarray(result["offsets_hz"]), np.asarray(result["pn_dbc"]), None,
                np.asarray(result["bias_pn_dbc"]))
    offsets = noise.offsets(50)
    carrier = values["f_mid_hz_c7"]
    estimate = noise.leeson_dbc(offsets, carrier, report["swing_v"], COIL_H, COIL_Q)
    return None, None, (offsets, estimate), None


def lock_runs(parameter_file, cases, folder):
    """Worst lock time over the channels and landings from the SystemVerilog model, with the code
    each search kept and its vmid miss."""
    if not LOCK_RUN.exists():
        raise BenchError(f"lock time could not be run: {LOCK_RUN} is not built (make model)")
    times = []
    for label, arguments in cases:
        result = subprocess.run(["vvp", "-n", str(LOCK_RUN), f"+params={parameter_file}"] + arguments,
                                capture_output=True, text=True, cwd=folder)
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise BenchError(f"lock run {label} failed: {output.strip().splitlines()[-1:]}")
        run = lock_outcome(output, label)
        times.append((run["lock_us"], label))
        print(f"lock run {label}: search kept code {run['code']} at {run['miss_mhz']:+.2f} MHz from "
              f"the target, loop closed at {run['closed_us']:.2f} us, within 1 kHz "
              f"{run['tail_us']:.2f} us later, lock {run['lock_us']:.2f} us")
    return max(times)


def lock_outcome(output, label):
    """Code kept, its vmid miss, the time the loop closed and the settling tail after it."""
    match, locked, search = LOCK_TIME.search(output), LOCKED.search(output), SEARCH.search(output)
    if not match or not locked or locked.group(1) != "1" or not search:
        raise BenchError(f"lock run {label} failed: {output.strip().splitlines()[-1:]}")
    try:
        lock_us, closed_us = float(match.group(1)), float(search.group(2))
        miss_mhz = float(search.group(3))
    except ValueError:
        raise BenchError(f"lock run {label} printed a garbled time") from None
    if not 0 < closed_us < lock_us:
        raise BenchError(f"lock run {label}: the loop closed at {closed_us} us, lock at {lock_us} us")
    return {"code": int(search.group(1)), "miss_mhz": miss_mhz, "closed_us": closed_us,
            "lock_us": lock_us, "tail_us": lock_us - closed_us}


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", help="also write the fitted parameters to this file")
    parser.add_argument("--deciding-cycles", type=int, default=DECIDING_CYCLES,
                        help="reference cycles a deciding window counts (default: the logic's)")
    parser.add_argument("--pump-rule", choices=("register", "pull"), default=PUMP_RULE)
    args = parser.parse_args(argv)
    cycles, rule = args.deciding_cycles, args.pump_rule
    corner = corner_from_environment(args.corner)
    corner.folder.mkdir(parents=True, exist_ok=True)
    failures = []

    try:
        values, report = fit.measure(corner)
    except (SpiceError, fit.FitError) as error:
        print(f"model bench failed in the block measurements: {error}", file=sys.stderr)
        return 1
    command = "python3 bench/model.py --corner " + corner.name
    parameter_file = corner.folder / f"params_{corner.name}.txt"
    fit.write_parameters(parameter_file, values, command)
    if args.params:
        fit.write_parameters(args.params, values, command + f" --params {args.params}")
    print_fit(values, report)

    tank, vmid, vdd = report["tank"], values["vmid_v"], values["vdd_v"]
    print(f"logic: deciding windows of {cycles} reference cycles ({LOGIC['deciding_source']} in the "
          f"RTL is {LOGIC['deciding_cycles']}), re-search threshold {LOGIC['threshold_hz'] / 1e6:.2f} "
          f"MHz, reach {LOGIC['reach_hz'] / 1e6:.2f} MHz, pump code by the {rule} rule")
    try:
        points, unreachable = reachable(operating_points(tank, vmid, vdd, cycles))
        ranges, beyond = reachable(landing_ranges(tank, vmid, vdd, cycles))
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for label, *_ in unreachable + beyond:
        print(f"{label}: the loop cannot lock there")
        failure = f"{label.split(',')[0]} lies out of the code's reach"
        if failure not in failures:
            failures.append(failure)

    results = point_rows(values, report, points, cycles, rule)
    results += range_rows(values, report, ranges, cycles, rule)

    # the fit is checked where the rows are judged: the lowest and highest landings and the
    # points that set each worst figure
    judged = extreme_landings(points + ranges)
    for name, result in worst_points(results).items():
        if all(abs(result["vctrl"] - vctrl) > 1e-3 or result["code"] != code
               for _, code, _, vctrl in judged):
            judged.append((f"{name.replace('_', ' ')}, {result['label']}", result["code"], None,
                           result["vctrl"]))
    checks = [(code, vctrl + side * CHECK_SPAN_V) for _, code, _, vctrl in judged for side in (-1, 1)]
    try:
        checked = fit.check_tank(corner, tank, checks)
    except (SpiceError, fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    failures += print_check(judged, checked)
    middle = points[1]
    middle_code = pump_code(middle[2] - tank.frequency(middle[1], vmid), middle[1], rule)
    for factor in BUDGET_ENDS:
        metrics = loop_metrics(loop_at(values, report, *middle[1:], middle_code, factor))
        print(f"loop-gain budget end {factor:.2f} at {middle[0]}: bandwidth "
              f"{metrics['bandwidth_hz'] / 1e3:.1f} kHz, margin {metrics['phase_margin_deg']:.1f} deg, "
              f"peaking {metrics['peaking_db']:.2f} dB")
    print(f"loop-gain spread over the channels and landings, largest over smallest Kvco times Icp: "
          f"{gain_spread(results):.2f}")
    moved_word(values, report, points, cycles, rule)
    other = 256 if cycles != 256 else 512
    print(f"with deciding windows of {other} cycles instead (a count of "
          f"{CHANNELS_HZ[1] / other / 1e6:.2f} MHz at 1747.4 MHz), landings only:")
    try:
        others, beyond = reachable(operating_points(tank, vmid, vdd, other))
        alternative = point_rows(values, report, others, other, rule, show=False)
        print(f"  {format_worst(worst_dynamics(alternative))}, loop-gain spread "
              f"{gain_spread(alternative):.2f}"
              + "".join(f"; {label.split(',')[0]} out of reach" for label, *_ in beyond))
    except BenchError as error:
        print(f"  not judged: {error}")

    worst = worst_dynamics(results)
    print("worst over the channels and landings (model):")
    print(f"bandwidth_khz = {worst['bandwidth_low_khz']:.2f}")
    print(f"bandwidth_khz = {worst['bandwidth_high_khz']:.2f}")
    print(f"phase_margin_deg = {worst['phase_margin_deg']:.2f}")
    print(f"peaking_db = {worst['peaking_db']:.3f}")

    # phase noise at the middle channel
    middle_params = loop_at(values, report, *middle[1:], middle_code)
    temperature = float(os.environ.get("SIGNOFF_TEMP", spicerun.corners()[corner.name]["temp"]))
    try:
        offsets, pn_dbc, placeholder, bias_dbc = oscillator_noise(corner, values, report)
    except (SpiceError, RuntimeError, KeyError, ValueError) as error:
        failures.append(f"the oscillator's phase noise could not be run: {error}")
        offsets, pn_dbc, placeholder, bias_dbc = None, None, None, None
    if placeholder is not None:
        total, by_source, *_ = noise.phase_error(middle_params, *placeholder, values["sink_a"],
                                                 values["reset_s"], temperature + 273.15)
        print(f"phase error with Leeson's oscillator estimate, a placeholder until the pn bench's "
              f"figure: {total:.3f} deg rms ({format_sources(by_source)})")
        failures.append("phase_error_deg not printed: the pn bench's oscillator_noise is not there")
    elif offsets is not None:
        total, by_source, frequency, sources = noise.phase_error(
            middle_params, offsets, pn_dbc, values["sink_a"], values["reset_s"], temperature + 273.15)
        noise.write_table(corner.folder / f"phase_noise_{corner.name}.csv", frequency, sources)
        print(f"integrated phase error, 10 kHz to 32 MHz, an estimate from the model with the pn "
              f"bench's oscillator curve ({format_sources(by_source)}):")
        print(f"phase_error_deg = {total:.4f}")
        bias_deg = noise.part_degrees(frequency, sources, "oscillator", offsets, pn_dbc, bias_dbc)
        print(f"phase_error_bias_deg = {bias_deg:.4f}")

    # fractional spurs, pump taken at the worse landing
    try:
        program = spur.compile_sequence(corner.folder)
        spur_dbc, where = worst_channel_spur(values, report, points, program)
        print(f"worst fractional spur (model, pump mismatch from this corner's pump at the "
              f"landing extremes): {where}")
        print(f"spur_dbc = {spur_dbc:.2f}")
    except (spur.SpurError, fit.FitError) as error:
        failures.append(f"the spur run failed: {error}")

    # lock time from the SystemVerilog model
    try:
        lock_cases = [(f"{channel / 1e6:.1f} MHz", [f"+channel_hz={channel:.0f}"])
                      for channel in CHANNELS_HZ]
        code = points[1][1]
        for side in ("above", "below"):
            lock_cases.append((f"1747.4 MHz, target {side} code {code}",
                               [f"+channel_hz={CHANNELS_HZ[1]:.0f}", f"+landing={code}",
                                f"+side={side}"]))
        lock_us, label = lock_runs(parameter_file, lock_cases, corner.folder)
        print(f"worst lock time (model) at {label}:")
        print(f"lock_time_us = {lock_us:.3f}")
    except BenchError as error:
        failures.append(str(error))

    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


def extreme_landings(points):
    """The landings at the lowest and the highest vctrl, where the gain is least."""
    landings = [point for point in points if point[0].startswith(("landing", "range"))]
    return [min(landings, key=lambda point: point[3]), max(landings, key=lambda point: point[3])]


def print_check(landings, checked):
    """Fit against the circuit on a pair of points either side of each landing given, which the
    fit did not use: frequency error at each and the error of the pair's slope. Returns the
    failures."""
    failures = []
    worst_hz, worst_gain = 0.0, 0.0
    for (label, *_), below, above in zip(landings, checked[0::2], checked[1::2]):
        (code, v_below, hz_below, fit_below), (_, v_above, hz_above, fit_above) = below, above
        measured = (hz_above - hz_below) / (v_above - v_below)
        fitted = (fit_above - fit_below) / (v_above - v_below)
        error = fitted / measured - 1
        print(f"fit check at {label}: {v_below:.3f} V {(fit_below - hz_below) / 1e6:+.3f} MHz, "
              f"{v_above:.3f} V {(fit_above - hz_above) / 1e6:+.3f} MHz, slope "
              f"{measured / 1e6:.1f} MHz/V measured, {fitted / 1e6:.1f} fitted ({100 * error:+.1f} %)")
        worst_hz = max(worst_hz, abs(fit_below - hz_below), abs(fit_above - hz_above))
        worst_gain = max(worst_gain, abs(error))
    print(f"fit check worst: {worst_hz / 1e6:.3f} MHz, slope {100 * worst_gain:.1f} %")
    if worst_hz > fit.TANK_RESIDUAL_HZ:
        failures.append(f"the tank fit misses a check point by {worst_hz / 1e6:.2f} MHz, over "
                        f"{fit.TANK_RESIDUAL_HZ / 1e6:.1f} MHz")
    if worst_gain > CHECK_GAIN_TOLERANCE:
        failures.append(f"the tank fit's slope at a landing is off by {100 * worst_gain:.1f} %, over "
                        f"{100 * CHECK_GAIN_TOLERANCE:.0f} %")
    return failures


def moved_word(values, report, points, cycles, rule):
    """Loop figures after the word moves from each landing by as much as the logic accepts without
    a new search, against the pump's compliance less its margin. The pump code follows the moved
    pull, which carries the search's miss, so a count either way is kept as at the landing."""
    tank, vmid, vdd = report["tank"], values["vmid_v"], values["vdd_v"]
    low, high = fit.COMPLIANCE_V + COMPLIANCE_MARGIN_V, vdd - fit.COMPLIANCE_V - COMPLIANCE_MARGIN_V
    print(f"word moved from each landing without a new search, vctrl against {low:.2f} to {high:.2f} V:")
    results, inside = [], np.inf
    for label, code, target, vctrl in moved_word_cases(tank, vmid, vdd, points, LOGIC, cycles):
        if vctrl is None:
            print(f"  {label}: outside the code's reach, {fit.OVERRUN_V * 1e3:.0f} mV past the "
                  f"pump's compliance")
            inside = -np.inf
            continue
        margin = min(vctrl - low, high - vctrl)
        inside = min(inside, margin)
        for icp_code in pump_codes(tank, vmid, label, code, target, cycles, rule):
            params = loop_at(values, report, code, target, vctrl, icp_code)
            metrics = loop_metrics(params)
            metrics["loop_gain"] = params.kvco_hz_per_v * params.icp_a
            results.append(metrics)
            print(f"  {label}: vctrl {vctrl:.3f} V ({1e3 * margin:+.0f} mV inside the margin), Kvco "
                  f"{params.kvco_hz_per_v / 1e6:.1f} MHz/V, pump code {icp_code}, bandwidth "
                  f"{metrics['bandwidth_hz'] / 1e3:.1f} kHz, margin "
                  f"{metrics['phase_margin_deg']:.1f} deg, peaking {metrics['peaking_db']:.2f} dB")
    if results:
        print(f"  worst of the moved words: {format_worst(worst_dynamics(results))}, vctrl "
              f"{1e3 * inside:+.0f} mV inside the margin, loop-gain spread {gain_spread(results):.2f}")


def format_worst(worst):
    return (f"bandwidth {worst['bandwidth_low_khz']:.1f} to {worst['bandwidth_high_khz']:.1f} kHz, "
            f"margin {worst['phase_margin_deg']:.1f} deg, peaking {worst['peaking_db']:.2f} dB")


def worst_channel_spur(values, report, points, program):
    """Worst spur over the spur channels, with the pump at whichever landing extreme is worse."""
    tank, vmid = report["tank"], values["vmid_v"]
    extremes = [vctrl for label, _, _, vctrl in points if label.startswith("landing")]
    worst = (-np.inf, "")
    for channel in spur.CHANNELS_HZ:
        code = search_code(tank, vmid, channel)
        vctrl = tank.control_for(code, channel, fit.COMPLIANCE_V, values["vdd_v"] - fit.COMPLIANCE_V)
        if vctrl is None:
            raise fit.FitError(f"{channel / 1e6:.1f} MHz lies outside code {code}'s reach")
        params = loop_at(values, report, code, channel, vctrl)
        for extreme in (min(extremes), max(extremes)):
            up, dn, sink = fit.pump_at(report["pump"], extreme)
            pump = spur.Pump(up, dn, sink, values["reset_s"])
            level, offset = spur.channel_spur(params, pump, program, channel)
            if level > worst[0]:
                worst = (level, f"{level:.1f} dBc at {offset / 1e3:.0f} kHz from "
                                f"{channel / 1e6:.1f} MHz, pump at {extreme:.2f} V "
                                f"(mismatch {100 * (up - dn) / dn:+.1f} %)")
    return worst


def format_sources(by_source):
    return ", ".join(f"{name} {value:.3f}" for name, value in by_source.items())


def print_fit(values, report):
    tank = report["tank"]
    print(f"fit at {values['corner']} (block measurements at this corner):")
    print(f"vmid {values['vmid_v']:.4f} V, pump {values['icp_lsb_a'] * fit.ICP_CODE * 1e6:.2f} uA at "
          f"code {fit.ICP_CODE}, sink {values['sink_a'] * 1e6:.3f} uA, mismatch at vmid "
          f"{100 * values['mismatch']:+.2f} %, pfd reset {values['reset_s'] * 1e12:.0f} ps")
    for vctrl, up, dn, sink in report["pump"]:
        print(f"pump at {vctrl:.3f} V: up {up * 1e6:.3f} uA, dn {dn * 1e6:.3f} uA, "
              f"sink {sink * 1e6:.3f} uA")
    print(f"filter R1 {values['r1_ohm'] / 1e3:.2f} kohm, C1 {values['c1_f'] * 1e12:.1f} pF, "
          f"C2 {values['c2_f'] * 1e12:.3f} pF, R3 {values['r3_ohm'] / 1e3:.2f} kohm, "
          f"C3 {report['ladder']['c3_f'] * 1e12:.3f} pF plus {report['varactor_f'] * 1e12:.3f} pF "
          f"of varactors and {fit.VCTRL_WIRE_F * 1e15:.0f} fF of wire")
    print(f"bias start {report['bias_s'] * 1e9:.0f} ns, oscillator tail filter "
          f"{report['tail_tau_s'] * 1e9:.0f} ns in circuit and {report['bypass_tau_s'] * 1e9:.0f} ns "
          f"bypassed, start taken as {values['bias_start_s'] * 1e6:.2f} us and "
          f"{values['bias_bypass_start_s'] * 1e6:.2f} us")
    for code, vctrl, hz in report["measured"]:
        print(f"oscillator code {code} at {vctrl:.3f} V: {hz / 1e6:.2f} MHz measured, "
              f"{(tank.frequency(code, vctrl) - hz) / 1e6:+.2f} MHz fit")
    print(f"tank fit worst miss {report['tank_residual_hz'] / 1e6:.2f} MHz, knots "
          f"{', '.join(f'{v:.3f}' for v in report['voltages'])} V, each point read from "
          f"{fit.SETTLED_FROM_NS} ns, worst move over its last 10 ns "
          f"{report['settled_move_hz'] / 1e6:.3f} MHz")


if __name__ == "__main__":
    sys.exit(main())
