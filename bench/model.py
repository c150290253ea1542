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
LOCK_RUN = ROOT / "build" / "model" / "esparto_lock_run.vvp"
LOCK_TIME = re.compile(r"^lock_time_us = (\S+)$", re.M)
LOCKED = re.compile(r"^lock = ([01])$", re.M)
SEARCH = re.compile(r"^search: code (\d+) at (\S+) us, vmid frequency (\S+) MHz from the target$", re.M)


class BenchError(RuntimeError):
    pass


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


def operating_points(tank, vmid, vdd):
    """Channels at their chosen codes, and the two landings of each: the target half a band step
    and one count above and below the code's vmid frequency, the widest miss the fifth search
    window leaves. A landing that the code reaches only past the pump's compliance is taken there,
    up to the pump's measured overrun, and its label says so."""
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
        reach = band_step(tank, vmid, code) / 2 + channel / fit.WINDOW_CYCLES
        for side in (1, -1):
            target = tank.frequency(code, vmid) + side * reach
            label = (f"landing {'above' if side > 0 else 'below'} code {code} near "
                     f"{channel / 1e6:.1f} MHz")
            vctrl = tank.control_for(code, target, low, high)
            if vctrl is None:
                vctrl = tank.control_for(code, target, low - fit.OVERRUN_V, high + fit.OVERRUN_V)
                if vctrl is None:
                    raise BenchError(f"{label}: {target / 1e6:.1f} MHz lies outside code {code}'s "
                                     f"reach, {fit.OVERRUN_V * 1e3:.0f} mV past the pump's compliance")
                past = max(low - vctrl, vctrl - high)
                label += f", {past * 1e3:.0f} mV past the pump's compliance"
            points.append((label, code, target, vctrl))
    return points


def loop_at(values, report, code, target, vctrl, gain_factor=1.0):
    up, dn, _ = fit.pump_at(report["pump"], vctrl)
    return LoopParameters(kvco_hz_per_v=report["tank"].gain(code, vctrl),
                          icp_a=(up + dn) / 2 * gain_factor,
                          r1_ohm=values["r1_ohm"], c1_f=values["c1_f"], c2_f=values["c2_f"],
                          r3_ohm=values["r3_ohm"], c3_f=values["c3_f"],
                          ratio=target / values["ref_hz"], ref_hz=values["ref_hz"])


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
        return np.asarray(result["offsets_hz"]), np.asarray(result["pn_dbc"]), None
    offsets = noise.offsets(50)
    carrier = values["f_mid_hz_c7"]
    estimate = noise.leeson_dbc(offsets, carrier, report["swing_v"], COIL_H, COIL_Q)
    return None, None, (offsets, estimate)


def lock_runs(parameter_file, cases, folder):
    """Worst lock time over the channels and landings from the SystemVerilog model, with the code
    each search kept and its vmid miss."""
    if not LOCK_RUN.exists():
        raise BenchError(f"lock time could not be run: {LOCK_RUN.relative_to(ROOT)} is not built "
                         "(make model)")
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
    args = parser.parse_args(argv)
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

    try:
        points = operating_points(report["tank"], values["vmid_v"], values["vdd_v"])
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    results = []
    for label, code, target, vctrl in points:
        params = loop_at(values, report, code, target, vctrl)
        metrics = loop_metrics(params)
        results.append(metrics)
        print(f"{label}: vctrl {vctrl:.3f} V, Kvco {params.kvco_hz_per_v / 1e6:.1f} MHz/V, "
              f"Icp {params.icp_a * 1e6:.2f} uA, bandwidth {metrics['bandwidth_hz'] / 1e3:.1f} kHz, "
              f"margin {metrics['phase_margin_deg']:.1f} deg, peaking {metrics['peaking_db']:.2f} dB")
    middle = points[1]
    for factor in BUDGET_ENDS:
        metrics = loop_metrics(loop_at(values, report, *middle[1:], gain_factor=factor))
        print(f"loop-gain budget end {factor:.2f} at {middle[0]}: bandwidth "
              f"{metrics['bandwidth_hz'] / 1e3:.1f} kHz, margin {metrics['phase_margin_deg']:.1f} deg, "
              f"peaking {metrics['peaking_db']:.2f} dB")
    worst = worst_dynamics(results)
    print("worst over the channels and landings (model):")
    print(f"bandwidth_khz = {worst['bandwidth_low_khz']:.2f}")
    print(f"bandwidth_khz = {worst['bandwidth_high_khz']:.2f}")
    print(f"phase_margin_deg = {worst['phase_margin_deg']:.2f}")
    print(f"peaking_db = {worst['peaking_db']:.3f}")

    # phase noise at the middle channel
    middle_params = loop_at(values, report, *middle[1:])
    temperature = float(os.environ.get("SIGNOFF_TEMP", spicerun.corners()[corner.name]["temp"]))
    try:
        offsets, pn_dbc, placeholder = oscillator_noise(corner, values, report)
    except (SpiceError, RuntimeError, KeyError, ValueError) as error:
        failures.append(f"the oscillator's phase noise could not be run: {error}")
        offsets, pn_dbc, placeholder = None, None, None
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
          f"{report['tail_tau_s'] * 1e9:.0f} ns, start taken as {values['bias_start_s'] * 1e6:.2f} us")
    for code, vctrl, hz in report["measured"]:
        print(f"oscillator code {code} at {vctrl:.3f} V: {hz / 1e6:.2f} MHz measured, "
              f"{(tank.frequency(code, vctrl) - hz) / 1e6:+.2f} MHz fit")
    print(f"tank fit worst miss {report['tank_residual_hz'] / 1e6:.2f} MHz, checked code "
          f"{fit.CHECK_CODE} off vmid {report['check_error_hz'] / 1e6:+.2f} MHz")


if __name__ == "__main__":
    sys.exit(main())
