"""Loop bench: block measurements at the corner, the settling run and the transistor run."""

import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SpiceError  # noqa: E402

ROOT = spicerun.ROOT
BENCH = ROOT / "bench"

REFERENCE = 64e6
REF_PERIOD = 1 / REFERENCE
CHANNEL = 1747.4e6
FRACTION_BITS = 22
ICP_CODE = 8
WINDOW = 64

SETTLE_STOP = 8e-6
REF_DELAY = 6.0e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_STARTUP = 25e-9
SLICE = 20e-9

COSIMULATED = "esparto_mash_cosim running"
POINTS = re.compile(r"^transient points (\d+)$", re.M)
TUNING = re.compile(r"^tuning code (\d+) vctrl (\S+) ghz (\S+)$")
VARACTOR = re.compile(r"^varactor ff (\S+)$", re.M)


@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    cells: str
    folder: Path


def command_word(channel):
    return round(channel / REFERENCE * 2 ** FRACTION_BITS)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def tuning_points(log):
    """(code, vctrl, GHz) from the tuning deck's lines."""
    points = []
    for line in log.splitlines():
        match = TUNING.match(line.strip())
        if match:
            code, vctrl, ghz = match.groups()
            points.append((int(code), float(vctrl), float(ghz)))
    return points


def control_for(table, target_ghz):
    """Control voltage that gives the target on a tuning curve that must rise monotonically."""
    vctrl, ghz = np.array(table).T
    if np.any(np.diff(ghz) <= 0):
        raise MeasureError("the tuning curve does not rise with vctrl")
    if not ghz[0] <= target_ghz <= ghz[-1]:
        raise MeasureError(f"{target_ghz:.4f} GHz lies outside {ghz[0]:.4f} to {ghz[-1]:.4f} GHz")
    return float(np.interp(target_ghz, ghz, vctrl))


def run_deck(corner, deck, name, substitutions=None, cwd=None):
    text = spicerun.compose(BENCH / deck, corner.header, corner.cells, substitutions)
    return spicerun.run(text, corner.folder, name, cwd=cwd)


def run_cosimulated(corner, deck, name, substitutions):
    """A deck with the modulator, which must show that Icarus really ran it."""
    figures, log = run_deck(corner, deck, name, substitutions, cwd=ROOT)
    if COSIMULATED not in log:
        raise MeasureError(f"the {name} run did not co-simulate the modulator")
    return figures, log


def tune(corner, target_ghz):
    """Picks a code as the bank search does, then measures its tuning curve inside compliance."""
    vmid = corner.vdd / 2
    measured = {}

    def at_vmid(code):
        if code not in measured:
            _, log = run_deck(corner, "loop_vco.sp", f"tune_code{code}",
                              {"CODES": str(code), "TUNES": f"{vmid:.4f}", "VARACTOR": 0})
            points = tuning_points(log)
            if not points:
                raise MeasureError(f"code {code} did not oscillate at vmid")
            measured[code] = points[0][2]
        return measured[code]

    code = search_code(at_vmid, target_ghz)

    controls = [0.3, vmid - 0.3, vmid + 0.3, corner.vdd - 0.3]
    _, log = run_deck(corner, "loop_vco.sp", "tune_curve",
                      {"CODES": str(code), "TUNES": " ".join(f"{v:.4f}" for v in controls),
                       "VARACTOR": 0})
    table = sorted([(vctrl, ghz) for _, vctrl, ghz in tuning_points(log)] + [(vmid, measured[code])])
    if len(table) != len(controls) + 1:
        raise MeasureError(f"{len(table) - 1} of {len(controls)} tuning points oscillated at code {code}")

    vctrl_lock = control_for(table, target_ghz)
    _, log = run_deck(corner, "loop_vco.sp", "tune_varactor",
                      {"CODES": str(code), "TUNES": f"{vctrl_lock:.4f}", "VARACTOR": 1})
    varactor = VARACTOR.search(log)
    if not varactor:
        raise MeasureError("the varactor step gave no charge")
    return code, table, float(varactor.group(1))


def search_code(frequency_at, target_ghz, bits=4):
    """Successive approximation from the top band down, then the nearer of the last two codes.

    A 1 in the code adds capacitance, so frequency falls as the code rises.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency_at(trial) >= target_ghz:
            code = trial
    if frequency_at(code) < target_ghz:
        return code
    if code + 1 < 1 << bits and \
            abs(frequency_at(code + 1) - target_ghz) < abs(frequency_at(code) - target_ghz):
        return code + 1
    return code


def oscillator_model(table):
    """The tuning curve in MHz as a function of vctrl, extended linearly past its ends."""
    points = ", ".join(f"{vctrl:.4f}, {ghz * 1e3:.4f}" for vctrl, ghz in table)
    return f".func esparto_osc_rate(v) {{pwl(v, {points})}}"


def icp_bits(vdd):
    return {f"ICP{index}": f"{vdd * bit:.3f}" for index, bit in zip((3, 2, 1, 0), bits(ICP_CODE, 4))}


def pfd_phase_errors(data, vdd):
    """Reference edges and t_div - t_ref at the PFD's inputs."""
    ref = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2)
    div = measure.crossings(data["time"], data["v(div_clk)"], vdd / 2)
    return measure.phase_errors(ref, div, REF_PERIOD)


def settle(corner, code, table, word, cvar_ff):
    vctrl0 = control_for(table, CHANNEL / 1e9)
    wave = corner.folder / "settle.txt"
    substitutions = {"OSC_MODEL": oscillator_model(table), "FCW": word,
                     "VCTRL0": f"{vctrl0:.4f}", "REF_DELAY": f"{REF_DELAY:.3e}",
                     "STOP": f"{SETTLE_STOP:.3e}", "WAVE": wave, "CVAR": f"{cvar_ff:.2f}f"}
    substitutions.update(icp_bits(corner.vdd))
    run_cosimulated(corner, "loop_settle.sp", "settle", substitutions)

    data = measure.read_table(wave, ["v(ref_clk)", "v(div_clk)", "v(vctrl)",
                                     "v(xcore.xfilter.c1_top)"])
    starts, errors = pfd_phase_errors(data, corner.vdd)

    # the modulator moves each divided edge by up to four oscillator cycles, so the oscillator's
    # frequency is read from its own tuning curve at the mean control voltage instead
    window = data["time"] >= starts[-WINDOW]
    vctrl_mean = measure.time_average(data["time"][window], data["v(vctrl)"][window])
    vctrl, ghz = np.array(table).T
    frequency_error = np.interp(vctrl_mean, vctrl, ghz) * 1e9 - CHANNEL
    return {"settled_ps": measure.settled_ps(errors, WINDOW),
            "phase_error_ns": float(np.mean(errors[-WINDOW:]) * 1e9),
            "frequency_error_khz": frequency_error / 1e3,
            "vctrl_final": measure.time_average(data["time"][window],
                                                data["v(xcore.xfilter.c1_top)"][window])}


def divided_words(time, p1, p0, s1, s0, edges, level):
    """4P + S at each divided edge, sampled just before it, where the counters load it."""
    before = np.asarray(edges) - 50e-12
    sample = [np.interp(before, time, wave) > level for wave in (p1, p0, s1, s0)]
    program = 4 + 2 * sample[0].astype(int) + sample[1].astype(int)
    swallow = 2 * sample[2].astype(int) + sample[3].astype(int)
    return 4 * program + swallow


def pulse_widths(time, wave, level, starts, period):
    """Time that wave spends above level within each interval [start, start + period)."""
    high = (np.asarray(wave) > level).astype(float)
    return measure.cycle_charges(time, high, starts, period)


def transistor_run(corner, code, word, vctrl0, stop, name="transistor", tmax=10e-12):
    wave = corner.folder / f"{name}.txt"
    substitutions = {"FCW": word, "TMAX": f"{tmax:.3e}", "VCTRL0": f"{vctrl0:.4f}",
                     "REF_DELAY": f"{REF_DELAY:.3e}", "STOP": f"{stop:.4e}", "WAVE": wave}
    substitutions.update(icp_bits(corner.vdd))
    substitutions.update({f"BANK{index}": f"{corner.vdd * bit:.3f}"
                          for index, bit in zip((3, 2, 1, 0), bits(code, 4))})
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, log = run_cosimulated(corner, "loop_transistor.sp", name, substitutions)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = POINTS.search(log)
    if not points:
        raise MeasureError(f"the {name} run did not report its time points")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wave, int(points.group(1)), seconds


def judge_transistor_run(wave, vdd, first):
    names = ["v(xsynth.outp)", "v(xsynth.outn)", "v(ref_clk)", "v(div_clk)", "v(p1)", "v(p0)",
             "v(s1)", "v(s0)", "v(xsynth.xcore.up)", "v(xsynth.xcore.dn)", "i(vdd)"]
    data = measure.read_table(wave, names)
    t = data["time"]
    level = vdd / 2
    oscillator = measure.crossings(t, data["v(xsynth.outp)"] - data["v(xsynth.outn)"], 0.0)
    ref = measure.crossings(t, data["v(ref_clk)"], level)
    div = measure.crossings(t, data["v(div_clk)"], level)

    ref = ref[ref >= first]
    div_judged = div[div >= first - REF_PERIOD]
    if ref.size < TRANSISTOR_CYCLES or div_judged.size < 2:
        raise MeasureError(f"{ref.size} reference and {div_judged.size} divided edges "
                           f"after {first * 1e9:.0f} ns")
    ref = ref[:TRANSISTOR_CYCLES]

    words = divided_words(t, data["v(p1)"], data["v(p0)"], data["v(s1)"], data["v(s0)"],
                          div_judged[:-1], level)
    counts = measure.cycle_counts(oscillator, div_judged[:-1], div_judged[1:])
    if np.any(counts < 0):
        raise MeasureError("a judged divided period lies outside the oscillator's run")
    count_errors = measure.count_errors(counts, words)

    starts, errors = measure.phase_errors(ref, div, REF_PERIOD)
    window_starts = starts - REF_PERIOD / 2
    keep = window_starts + REF_PERIOD <= t[-1]
    up = pulse_widths(t, data["v(xsynth.xcore.up)"], level, window_starts[keep], REF_PERIOD)
    dn = pulse_widths(t, data["v(xsynth.xcore.dn)"], level, window_starts[keep], REF_PERIOD)
    wrong = measure.wrong_corrections(errors[keep], up - dn, deadband=20e-12)

    span = (ref[0], ref[-1])
    inside = (t >= span[0]) & (t <= span[1])
    current = measure.time_average(t[inside], data["i(vdd)"][inside])
    return {"count_errors": count_errors, "periods_counted": int(counts.size),
            "wrong_corrections": wrong, "cycles_judged": int(np.count_nonzero(keep)),
            "power_mw": -current * vdd * 1e3,
            "frequency_ghz": measure.frequency(oscillator[oscillator >= span[0]]) / 1e9}


def judge_whole_run(wave, vdd):
    _, errors = pfd_phase_errors(measure.read_table(wave, ["v(ref_clk)", "v(div_clk)"]), vdd)
    return {"settled_ps": measure.settled_ps(errors, WINDOW),
            "phase_error_ns": float(np.mean(errors[-WINDOW:]) * 1e9)}


def corner_from_environment(args):
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                      Path(os.environ["SIGNOFF_NETLIST"]).read_text(), folder)
    table = spicerun.corners()
    if args.corner not in table:
        raise SystemExit(f"unknown corner {args.corner}")
    folder = ROOT / "build" / "loop" / args.corner
    return Corner(args.corner, float(table[args.corner]["vdd"]),
                  spicerun.header(table[args.corner]), spicerun.cell_netlists(), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--slice", action="store_true",
                        help="time a 20 ns slice of the whole transistor deck and stop")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor loop instead of the event-driven one")
    args = parser.parse_args(argv)
    corner = corner_from_environment(args)
    corner.folder.mkdir(parents=True, exist_ok=True)
    word = command_word(CHANNEL)

    try:
        code, table, cvar = tune(corner, CHANNEL / 1e9)
        vctrl_lock = control_for(table, CHANNEL / 1e9)
        print(f"oscillator at {corner.name}: code {code}, vctrl {vctrl_lock:.3f} V for "
              f"{CHANNEL / 1e6:.1f} MHz, tuning {table[0][1]:.4f} to {table[-1][1]:.4f} GHz, "
              f"varactors {cvar:.0f} fF at vctrl")

        if args.slice:
            _, steps, seconds = transistor_run(corner, code, word, vctrl_lock, SLICE, "slice")
            print(f"slice of {SLICE * 1e9:.0f} ns of the whole transistor deck: {steps} steps, "
                  f"{seconds:.1f} s of CPU, {seconds / steps * 1e3:.2f} ms a step")
            return 0

        if args.whole:
            wave, steps, seconds = transistor_run(corner, code, word, vctrl_lock, SETTLE_STOP, "whole")
            result = judge_whole_run(wave, corner.vdd)
            print(f"whole transistor loop, {SETTLE_STOP * 1e6:.0f} us from the same start "
                  f"({steps} steps, {seconds:.0f} s of CPU):")
            for name, value in result.items():
                print(f"whole_{name} = {value:.4g}")
            return 0

        settled = settle(corner, code, table, word, cvar)
        print("settling run (event-driven oscillator and divider fitted at this corner, "
              "transistor reference buffer, PFD, pump, filter and bias):")
        print(f"settled_ps = {settled['settled_ps']:.3f}")
        print(f"settle_phase_error_ns = {settled['phase_error_ns']:.4f}")
        print(f"settle_frequency_error_khz = {settled['frequency_error_khz']:.3f}")

        stop = TRANSISTOR_STARTUP + (TRANSISTOR_CYCLES + 1.5) * REF_PERIOD
        wave, steps, seconds = transistor_run(corner, code, word, settled["vctrl_final"], stop)
        result = judge_transistor_run(wave, corner.vdd, TRANSISTOR_STARTUP)
        print(f"transistor run ({TRANSISTOR_CYCLES} reference cycles on transistors alone, "
              "started in lock, modulator acting):")
        for name in ("count_errors", "periods_counted", "wrong_corrections", "cycles_judged"):
            print(f"{name} = {result[name]}")
        print(f"power_mw = {result['power_mw']:.3f}")
        print(f"transistor_frequency_ghz = {result['frequency_ghz']:.5f}")
        print(f"transistor run took {steps} steps and {seconds:.0f} s of CPU")
    except (SpiceError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
