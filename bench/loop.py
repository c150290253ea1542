"""Loop bench: block measurements at the corner, the settling run and the transistor run."""

import argparse
import json
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the project root goes first, where model is the package and not the model bench's script
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from model import fit  # noqa: E402
from model.loop import LoopParameters, frequency_step_response, phase_step_response  # noqa: E402
from model.spur import command_word, mean_ratio  # noqa: E402

ROOT = spicerun.ROOT
BENCH = ROOT / "bench"

REFERENCE = 64e6
REF_PERIOD = 1 / REFERENCE
CHANNEL = 1747.4e6
FRACTION_BITS = 22
ICP_CODE = 5
WINDOW = 64
AVERAGED = 8
FRACTION_MASK = (1 << FRACTION_BITS) - 1
RESET_RATIO = 27
# the word taken at divided edge k first sets ratio k + 4, the one held after edge k + 3
MODULATOR_LATENCY = 4

SETTLE_STOP = 5e-6
# after the settled windows the command word steps by a channel, then by a larger move toward the
# middle of the tuning curve, each followed for STEP_DWELL
CHANNEL_STEP = 200e3
LARGE_STEP = 8e6
STEP_DWELL = 2e-6
STEP_GUARD = 1e-9
COMPLIANCE = 0.45
STEP_MARGIN = 0.05
WORD_SOURCE = "v.xosc.xmash.vword"
ANCHOR = 16
LAG_STEP = 0.25e-9
VCTRL_SPAN = 0.25
VCTRL_WIRE = 10e-15
REF_DELAY = 5.15e-9
REF_EDGE = 1e-9
REF_HIGH = 6.8125e-9
REF_SEGMENTS = 4
TRANSISTOR_CYCLES = 10
SLICE = 20e-9
WHOLE_CYCLES = 64
# the whole run's reference is moved so that it starts below the settled error, as the settling
# run's own step does
WHOLE_STEP = -0.5e-9

# trap slows an LC oscillator by about (2 pi f h)^2 / 12, 5 MHz more at 20 ps than at 10 ps, so the
# tuning runs and the transistor run share one maximum step
TMAX = 20e-12

# the pre-run stops at PRERUN and averages the divided edges after SETTLED; its one reference
# edge at PROBE times the buffer at the transistor run's own step
PRERUN = 25e-9
SETTLED = 8e-9
PROBE = 10e-9
CLEARING_DELAY = 2e-9
PAUSE_MARGIN = 0.2e-9
PUMP_DELAY = 4e-9
REFERENCE_GAP = 6e-9
PREDICTED = 6
FINISH_MARGIN = 0.5e-9
# the phase window is captured on ref_clk's fall, so each judged cycle reads it three quarters on
WINDOW_SAMPLE = 0.75
# single judged cycles step by up to 100 ps from one to the next, so the start is read over four
START_CYCLES = 4
QUIET = 1.0

PREWAVE = ["v(div_clk)", "v(ref_clk)", "v(p1)", "v(p0)", "v(s1)", "v(s0)", "v(xsynth.outp)",
           "v(xsynth.outn)", "v(xsynth.xdivider.mux)"]

COSIMULATED = "esparto_mash_cosim running"
POINTS = re.compile(r"^transient points (\d+)$", re.M)
TUNING = re.compile(r"^tuning code (\d+) vctrl (\S+) ghz (\S+) tank (\S+)$")
VARACTOR = re.compile(r"^varactor ff (\S+)$", re.M)
STARTUP = re.compile(r"^startup charge fc (\S+)$", re.M)


@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    cells: str
    folder: Path


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def modulator_ratios(word, count, steps=()):
    """The ratio that the modulator holds after each of count divided edges from reset, computed as
    rtl/esparto_mash.sv does; entry 0 is the reset value.

    Each step (edge, word) gives the modulator a new word from that divided edge on, counted from
    0 at the first edge after reset.
    """
    changes = dict(steps)
    sums = [0, 0, 0]
    carries = [0, 0, 0]
    first_d1 = first_d2 = second_d1 = third_d1 = inner_d1 = 0
    integer_d1 = integer_d2 = integer_d3 = RESET_RATIO
    ratios = [RESET_RATIO]
    for edge in range(count):
        word = changes.get(edge, word)
        integer = 26 if word >> FRACTION_BITS < 27 else 27
        first_input = (word & FRACTION_MASK) | 1
        inner = second_d1 + carries[2] - third_d1
        shaped = first_d2 + inner - inner_d1
        ratios.append((integer_d3 + shaped) & 31)
        first_d2, first_d1, second_d1, third_d1 = first_d1, carries[0], carries[1], carries[2]
        inner_d1 = inner
        integer_d3, integer_d2, integer_d1 = integer_d2, integer_d1, integer
        totals = [sums[0] + first_input, sums[1] + sums[0], sums[2] + sums[1]]
        carries = [total >> FRACTION_BITS for total in totals]
        sums = [total & FRACTION_MASK for total in totals]
    return np.array(ratios)


def modulator_means(word, count, steps=()):
    """The mean ratio behind each entry of modulator_ratios, a word's own from MODULATOR_LATENCY
    entries after the edge that takes it."""
    means = np.full(count + 1, mean_ratio(word))
    for edge, stepped in sorted(steps):
        means[edge + MODULATOR_LATENCY:] = mean_ratio(stepped)
    return means


def modulator_phase(word, count, skip=1024, span=8192, steps=()):
    """Oscillator cycles that each divided edge carries from the modulator, against its long-run mean.

    Entry k belongs to the edge that starts the period of ratio k. A word step moves the mean,
    which is the loop's to follow, so each ratio is taken against the mean of its own word.
    """
    total = max(count, skip + span)
    ratios = modulator_ratios(word, total, steps)
    means = modulator_means(word, total, steps)
    phase = np.concatenate(([0.0], np.cumsum(ratios - means)))
    return phase[:count] - phase[skip:skip + span].mean()


def modulator_edges(time, div_clk, level):
    """Divided edges that clock the modulator, which the first falling edge releases from reset."""
    falls = measure.crossings(time, div_clk, level, "fall")
    if falls.size == 0:
        raise MeasureError("div_clk never falls, so the modulator never leaves reset")
    rises = measure.crossings(time, div_clk, level, "rise")
    return rises[rises > falls[0]]


def modulator_offsets(data, vdd, word, edges, index):
    """Each edge's time offset from the modulator, after checking the words against its sequence."""
    level = vdd / 2
    words = divided_words(data["time"], data["v(p1)"], data["v(p0)"], data["v(s1)"], data["v(s0)"],
                          edges[index], level)
    expected = modulator_ratios(word, int(index[-1]))[index]
    if np.any(words != expected):
        raise MeasureError(f"divided words {words.tolist()} do not follow the modulator's "
                           f"{expected.tolist()}")
    period = REF_PERIOD / mean_ratio(word)
    return period * modulator_phase(word, int(index[-1]) + 1)[index]


def tuning_points(log):
    """(code, vctrl, GHz, tank common mode) from the tuning deck's lines."""
    points = []
    for line in log.splitlines():
        match = TUNING.match(line.strip())
        if match:
            code, vctrl, ghz, tank = match.groups()
            points.append((int(code), float(vctrl), float(ghz), float(tank)))
    return points


def tank_preset(prefix, tank):
    """Both tank nodes at their oscillating common mode, so the varactor gates start settled.

    From the bare operating point the common mode falls by some 45 mV once the oscillator runs, the
    coupling capacitors carry that onto the varactor gates, and their dividers take some 50 ns to
    restore them, which held the frequency 1 MHz low through the tuning window at tt.
    """
    return f".ic v({prefix}outp)={tank:.4f} v({prefix}outn)={tank:.4f}"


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


def tune(corner, target_ghz, tmax=TMAX, code=None):
    """Picks a code as the bank search does, then measures its tuning curve inside compliance.

    The search reads each code from the bare operating point; the curve and the lock point start
    the tank at the common mode that the chosen code oscillated at.
    """
    vmid = corner.vdd / 2
    measured = {}
    step = f"{tmax:.3e}"
    supply = f"{corner.vdd:.3f}"
    prescaler = fit.prescaler_input(corner.cells)

    def at_vmid(code):
        if code not in measured:
            _, log = run_deck(corner, "loop_vco.sp", f"tune_code{code}",
                              {"CODES": str(code), "TUNES": f"{vmid:.4f}", "VARACTOR": 0,
                               "TMAX": step, "TANK": "", "VDD": supply,
                               "PRESCALER_INPUT": prescaler})
            points = tuning_points(log)
            if not points:
                raise MeasureError(f"code {code} did not oscillate at vmid")
            measured[code] = points[0][2:]
        return measured[code][0]

    if code is None:
        code = search_code(at_vmid, target_ghz)
    else:
        at_vmid(code)
    tank = measured[code][1]

    controls = [vmid - VCTRL_SPAN, vmid + VCTRL_SPAN]
    _, log = run_deck(corner, "loop_vco.sp", "tune_curve",
                      {"CODES": str(code), "TUNES": " ".join(f"{v:.4f}" for v in controls),
                       "VARACTOR": 0, "TMAX": step, "TANK": tank_preset("", tank), "VDD": supply,
                       "PRESCALER_INPUT": prescaler})
    table = sorted((vctrl, ghz) for _, vctrl, ghz, _ in tuning_points(log))
    if len(table) != len(controls):
        raise MeasureError(f"{len(table)} of {len(controls)} tuning points oscillated at code {code}")

    vctrl_lock = control_for(table, target_ghz)
    _, log = run_deck(corner, "loop_vco.sp", "tune_varactor",
                      {"CODES": str(code), "TUNES": f"{vctrl_lock:.4f}", "VARACTOR": 1,
                       "TMAX": step, "TANK": tank_preset("", tank), "VDD": supply,
                       "PRESCALER_INPUT": prescaler})
    varactor = VARACTOR.search(log)
    startup = STARTUP.search(log)
    lock_point = tuning_points(log)
    if not varactor or not startup or not lock_point:
        raise MeasureError("the lock point gave no frequency or no varactor charge")
    table += [(vctrl, ghz) for _, vctrl, ghz, _ in lock_point
              if min(abs(vctrl - known) for known, _ in table) > 1e-3]
    return code, sorted(table), float(varactor.group(1)), float(startup.group(1)), lock_point[0][3]


def step_targets(table, vctrl_lock, vmid):
    """The channel step's and the larger step's targets in Hz, toward the middle of the curve."""
    direction = 1 if vctrl_lock < vmid else -1
    return (CHANNEL + direction * CHANNEL_STEP,
            CHANNEL + direction * (CHANNEL_STEP + LARGE_STEP))


def landing_control(table, target_ghz):
    """vctrl for a target on the curve, extended along its end segments past the table."""
    controls, ghz = np.array(table).T
    if target_ghz < ghz[0]:
        segment = 0
    elif target_ghz > ghz[-1]:
        segment = controls.size - 2
    else:
        return float(np.interp(target_ghz, ghz, controls))
    slope = (controls[segment + 1] - controls[segment]) / (ghz[segment + 1] - ghz[segment])
    return float(controls[segment] + (target_ghz - ghz[segment]) * slope)


def measure_landing(corner, code, table, tank, target_ghz, tmax=TMAX):
    """The tuning curve with a point measured where the larger word step lands, so that the
    settling run's oscillator follows the real curve over that step."""
    vctrl = landing_control(table, target_ghz)
    low, high = COMPLIANCE + STEP_MARGIN, corner.vdd - COMPLIANCE - STEP_MARGIN
    if not low <= vctrl <= high:
        raise MeasureError(f"the larger step lands at {vctrl:.3f} V, outside {low:.2f} to "
                           f"{high:.2f} V")
    _, log = run_deck(corner, "loop_vco.sp", "tune_landing",
                      {"CODES": str(code), "TUNES": f"{vctrl:.4f}", "VARACTOR": 0,
                       "TMAX": f"{tmax:.3e}", "TANK": tank_preset("", tank),
                       "VDD": f"{corner.vdd:.3f}",
                       "PRESCALER_INPUT": fit.prescaler_input(corner.cells)})
    points = tuning_points(log)
    if len(points) != 1:
        raise MeasureError(f"code {code} gave {len(points)} tuning points at {vctrl:.4f} V")
    table = sorted(table + [(vctrl, points[0][2])])
    control_for(table, target_ghz)
    return table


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


def reference_source(delay, vdd, segments=REF_SEGMENTS):
    """The reference's pulse as a repeating PWL with each 1 ns edge in equal straight segments.

    Every vertex is a breakpoint, so the solver enters the buffer's Schmitt trigger switching on a
    short step instead of crossing it in one 200 ps step; the waveform is the pulse's own.
    """
    if delay <= 0 or segments < 1:
        raise ValueError(f"a reference delayed {delay:.3e} s in {segments} segments")
    steps = np.arange(segments + 1) / segments
    rise = [(delay + step * REF_EDGE, vdd * step) for step in steps]
    fall = [(delay + REF_EDGE + REF_HIGH + step * REF_EDGE, vdd * (1 - step)) for step in steps]
    points = [(0.0, 0.0)] + rise + fall + [(delay + REF_PERIOD, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + f") r={delay:.6e}"


def pfd_phase_errors(data, vdd):
    """Reference edges and t_div - t_ref at the PFD's inputs."""
    ref = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2)
    div = measure.crossings(data["time"], data["v(div_clk)"], vdd / 2)
    return measure.phase_errors(ref, div, REF_PERIOD)


def step_pauses():
    """The two word steps' pauses and the run's stop time.

    Each pause lies half a period before a reference source edge, which keeps it 3 ns or more
    from the divided edges of a settled loop, whatever the modulator's phase.
    """
    first = round(SETTLE_STOP / REF_PERIOD) * REF_PERIOD + REF_DELAY + REF_EDGE / 2 - REF_PERIOD / 2
    second = first + round(STEP_DWELL / REF_PERIOD) * REF_PERIOD
    return first, second, second + STEP_DWELL


def word_alters(previous, word):
    """ngspice alter lines that set the modulator's word bits that differ from the previous word."""
    changed = [bit for bit in range(27) if (previous ^ word) >> bit & 1]
    if not changed:
        raise ValueError(f"a word step from {previous} to the same word")
    return "\n".join(f"alter {WORD_SOURCE}{bit} = {word >> bit & 1}" for bit in changed)


def word_step_edges(edges, pauses):
    """Index of the first modulator edge after each pause, which takes the new word."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for pause in pauses:
        index = int(np.searchsorted(edges, pause))
        if index == 0 or index >= edges.size:
            raise MeasureError(f"no divided edge either side of the word step at "
                               f"{pause * 1e9:.2f} ns")
        if min(pause - edges[index - 1], edges[index] - pause) < STEP_GUARD:
            raise MeasureError(f"a divided edge lies within {STEP_GUARD * 1e9:.1f} ns of the word "
                               f"step at {pause * 1e9:.2f} ns")
        found.append(index)
    return found


def settle(corner, code, table, word, cvar_ff, step_words):
    """The settling run: a phase step from the start, then the command word stepped to each of
    step_words in turn once the settled windows have passed."""
    vctrl0 = control_for(table, CHANNEL / 1e9)
    wave = corner.folder / "settle.txt"
    pauses = step_pauses()
    substitutions = {"OSC_MODEL": oscillator_model(table), "FCW": word,
                     "VCTRL0": f"{vctrl0:.4f}",
                     "REFERENCE_SOURCE": reference_source(REF_DELAY, corner.vdd),
                     "FIRST_STEP": f"{pauses[0]:.6e}", "SECOND_STEP": f"{pauses[1]:.6e}",
                     "FIRST_WORD": word_alters(word, step_words[0]),
                     "SECOND_WORD": word_alters(step_words[0], step_words[1]),
                     "STOP": f"{pauses[2]:.6e}", "WAVE": wave, "CVAR": f"{cvar_ff:.2f}f"}
    substitutions.update(icp_bits(corner.vdd))
    run_paused(corner, "loop_settle.sp", "settle", substitutions)

    data = measure.read_table(wave, ["v(ref_clk)", "v(div_clk)", "v(vctrl)",
                                     "v(xcore.xfilter.c1_top)", "v(xosc.p1)", "v(xosc.p0)",
                                     "v(xosc.s1)", "v(xosc.s0)"])
    time = data["time"]
    level = corner.vdd / 2
    starts, errors = pfd_phase_errors(data, corner.vdd)
    ref = measure.crossings(time, data["v(ref_clk)"], level)

    # every divided word must follow the modulator with each new word from its own edge on
    div = modulator_edges(time, data["v(div_clk)"], level)
    taken = word_step_edges(div, pauses[:2])
    steps = list(zip(taken, step_words))
    index = np.arange(1, div.size)
    words = divided_words(time, data["v(xosc.p1)"], data["v(xosc.p0)"], data["v(xosc.s1)"],
                          data["v(xosc.s0)"], div[index], level)
    expected = modulator_ratios(word, div.size, steps)[index]
    if np.any(words != expected):
        wrong = index[words != expected]
        raise MeasureError(f"{wrong.size} divided words of the settling run are off the "
                           f"modulator's sequence, the first at edge {wrong[0]}")

    # the event-driven divider applies each ratio in the period that its edge starts, one edge
    # sooner than the counters do, so its edges carry the modulator's phase one entry on
    released = starts + errors >= div[0] - REF_PERIOD / 4
    paired = np.searchsorted(div, starts[released] + errors[released] - REF_PERIOD / 4)
    if np.any(np.abs(div[np.minimum(paired, div.size - 1)] - starts[released] - errors[released])
              > 1e-15):
        raise MeasureError("a phase error of the settling run has no divided edge after the release")
    last = int(paired[-1]) + 2
    means = modulator_means(word, last, steps)
    phase = modulator_phase(word, last, steps=steps)
    underlying = errors[released] - REF_PERIOD / means[paired + 1] * phase[paired + 1]
    times = starts[released]

    # the settled figures and the transistor run's start come from before the first step
    before = starts < pauses[0]
    kept = times < pauses[0]
    settled_errors = errors[before]
    window = (time >= starts[before][-WINDOW]) & (time <= pauses[0])
    vctrl_mean = measure.time_average(time[window], data["v(vctrl)"][window])
    vctrl, ghz = np.array(table).T
    frequency_error = np.interp(vctrl_mean, vctrl, ghz) * 1e9 - CHANNEL
    stepping = time >= pauses[0]

    # each step reaches the divided edges with the first ratio of its word
    word_steps = []
    for edge, stepped in steps:
        word_steps.append({"start": float(div[edge + MODULATOR_LATENCY - 1]),
                           "hz": (mean_ratio(stepped) - mean_ratio(word)) * REFERENCE,
                           "ratio": mean_ratio(stepped)})
        word = stepped
    return {"settled_ps": measure.settled_ps(settled_errors, WINDOW),
            "drift_less_modulator_ps": measure.settled_ps(underlying[kept], WINDOW),
            "phase_error_ns": float(np.mean(settled_errors[-WINDOW:]) * 1e9),
            "frequency_error_khz": frequency_error / 1e3,
            "buffer_delay": float(np.mean(np.mod(ref - REF_DELAY, REF_PERIOD))),
            "times": times[kept], "underlying": underlying[kept],
            "all_times": times, "all_underlying": underlying, "word_steps": word_steps,
            "vctrl_steps": (float(data["v(vctrl)"][stepping].min()),
                            float(data["v(vctrl)"][stepping].max())),
            "vctrl_final": measure.time_average(time[window],
                                                data["v(xcore.xfilter.c1_top)"][window])}


def tuning_slope(table, vctrl):
    """Oscillator gain in Hz/V on the tuning curve's segment that holds vctrl."""
    controls, ghz = np.array(table).T
    segment = int(np.clip(np.searchsorted(controls, vctrl) - 1, 0, controls.size - 2))
    return float((ghz[segment + 1] - ghz[segment]) / (controls[segment + 1] - controls[segment]) * 1e9)


def loop_parameters(corner, table, vctrl_lock, cvar_ff, word):
    """The loop model's parameters from this corner's tuning curve, varactors, pump and filter."""
    points = " ".join(f"{vctrl_lock + offset:.4f}" for offset in (-0.05, 0.05))
    wave = corner.folder / "filter.txt"
    log = fit.run_deck(corner, "model_pump.sp", "pump",
                       dict(icp_bits(corner.vdd), PUMP_POINTS=points, FILTER_WAVE=wave))
    up, dn, _ = fit.pump_at(fit.pump_points(log), vctrl_lock)
    frequency, (v_in, v_c1, v_vctrl) = fit.read_filter_wave(wave)
    ladder = fit.fit_filter(frequency, v_in, v_c1, v_vctrl)
    return LoopParameters(kvco_hz_per_v=tuning_slope(table, vctrl_lock), icp_a=(up + dn) / 2,
                          r1_ohm=ladder["r1_ohm"], c1_f=ladder["c1_f"], c2_f=ladder["c2_f"],
                          r3_ohm=ladder["r3_ohm"], c3_f=ladder["c3_f"] + cvar_ff * 1e-15,
                          ratio=mean_ratio(word), ref_hz=REFERENCE)


def phase_step_fit(times, underlying, parameters):
    """Lock point and size of the phase step that fit the run, with the model's unit response."""
    response = phase_step_response(parameters, 1.0, times - times[0])
    design = np.column_stack([np.ones_like(response), response])
    (lock, step), *_ = np.linalg.lstsq(design, underlying, rcond=None)
    return float(lock), float(step), response


def step_comparison(settled, parameters):
    """The settling run's phase step against the model's, less the modulator's phase.

    The run starts at the lock frequency with the divided edges off the lock point, which is a
    step of the reference's phase at the first reference edge. The lock point, which the pump's
    sink sets and the linear model leaves out, and the size of the step are fitted to the run.
    """
    underlying = settled["underlying"]

    # a single cycle carries up to 100 ps of the modulator's phase, so the step is fitted with the
    # lock point rather than read from the first cycle
    lock, step, response = phase_step_fit(settled["times"], underlying, parameters)
    model = step * response

    # the event-driven divider takes each new ratio 0.4 ns into its period, which leaves up to
    # 100 ps of the modulator's phase in single cycles, so both responses are averaged over
    # blocks of AVERAGED cycles, far shorter than the loop's response
    blocks = underlying.size // AVERAGED
    simulated = (underlying[:blocks * AVERAGED] - lock).reshape(blocks, AVERAGED).mean(axis=1)
    modelled = model[:blocks * AVERAGED].reshape(blocks, AVERAGED).mean(axis=1)
    return measure.step_error_pct(simulated, modelled, step), float(step)


def frequency_step_lag(parameters, step_hz, ratio, times):
    """The divided edges' lag (t_div - t_ref) after the target steps by step_hz at t = 0: the
    model's frequency error integrated into oscillator cycles, over the new ratio's divided rate."""
    times = np.asarray(times, dtype=float)
    grid = np.arange(0.0, np.max(times, initial=0.0) + 2 * LAG_STEP, LAG_STEP)
    error = frequency_step_response(parameters, step_hz, grid)
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (error[1:] + error[:-1]) / 2)))
    return np.where(times > 0, np.interp(times, grid, cycles), 0.0) / (ratio * parameters.ref_hz)


def frequency_step_comparison(times, underlying, baseline, step, parameters):
    """The divided edges' lag after a word step against the model's, as a percentage of the
    model's largest lag, and that lag.

    The baseline is the model's answer to what came before, which still runs on. Both responses
    start from their mean over ANCHOR cycles before the step and are compared in blocks of
    AVERAGED cycles from the step on. A frequency step is judged on the phase because the edges
    read it to about a picosecond, where the oscillator's own frequency wanders by 15 kHz from
    one block to the next.
    """
    times = np.asarray(times, dtype=float)
    underlying = np.asarray(underlying, dtype=float)
    baseline = np.asarray(baseline, dtype=float)
    if not times.shape == underlying.shape == baseline.shape:
        raise MeasureError(f"{times.size} edges against {underlying.size} phase errors and "
                           f"{baseline.size} baseline points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(underlying))
            and np.all(np.isfinite(baseline))):
        raise MeasureError("an edge, a phase error or the baseline is not finite")
    if not np.isfinite(step["hz"]) or step["hz"] == 0:
        raise MeasureError(f"a word step of {step['hz']} Hz has no size")
    before = np.nonzero(times < step["start"])[0]
    after = np.nonzero(times >= step["start"])[0]
    if before.size < ANCHOR or after.size < 2 * AVERAGED:
        raise MeasureError(f"{before.size} edges before the word step and {after.size} after it, "
                           f"{ANCHOR} and {2 * AVERAGED} needed")
    spacing = np.diff(times[before[-ANCHOR]:]) / REF_PERIOD
    if np.any(np.abs(spacing - 1) > 0.1):
        raise MeasureError(f"edges {spacing.min():.2f} to {spacing.max():.2f} periods apart "
                           "about the word step")

    residual = underlying - baseline
    simulated = residual[after] - residual[before[-ANCHOR:]].mean()
    modelled = frequency_step_lag(parameters, step["hz"], step["ratio"],
                                  times[after] - step["start"])
    blocks = after.size // AVERAGED
    simulated = simulated[:blocks * AVERAGED].reshape(blocks, AVERAGED).mean(axis=1)
    modelled = modelled[:blocks * AVERAGED].reshape(blocks, AVERAGED).mean(axis=1)
    peak = float(np.abs(modelled).max())
    return measure.step_error_pct(simulated, modelled, peak), peak


def word_step_comparisons(settled, parameters):
    """Each word step of the settling run against the model, on the model's answer to the phase
    step and to the steps before it."""
    times = settled["all_times"]
    underlying = settled["all_underlying"]
    lock, step, _ = phase_step_fit(settled["times"], settled["underlying"], parameters)
    baseline = lock + phase_step_response(parameters, step, times - settled["times"][0])
    steps = settled["word_steps"]
    results = []
    for index, word_step in enumerate(steps):
        end = steps[index + 1]["start"] if index + 1 < len(steps) else np.inf
        window = times < end
        results.append(frequency_step_comparison(times[window], underlying[window],
                                                 baseline[window], word_step, parameters))
        baseline = baseline + frequency_step_lag(parameters, word_step["hz"], word_step["ratio"],
                                                 times - word_step["start"])
    return results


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


def buffer_delay(data, vdd, probe):
    """Delay from the probe's source edge to ref_clk's rise, at the pre-run's own time step."""
    rises = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2)
    rises = rises[rises > probe]
    if rises.size == 0:
        raise MeasureError(f"ref_clk does not rise after the probe edge at {probe * 1e9:.1f} ns")
    delay = float(rises[0] - probe)
    if not 0 < delay < REF_PERIOD / 2:
        raise MeasureError(f"a reference buffer delay of {delay * 1e9:.3f} ns")
    return delay


def phase_skew(oscillator, mux):
    """Each mux edge's lag behind the mean of the prescaler's four phases, in oscillator cycles,
    and the four phases' own lags.

    An edge's phase class is its oscillator cycle modulo 4, counted from the edges' mean position
    within a cycle, so that a class never splits across a crossing.
    """
    if np.size(mux) == 0:
        raise MeasureError("no mux edge inside the oscillator's crossings")
    cycle = np.interp(mux, oscillator, np.arange(oscillator.size))
    centre = np.angle(np.mean(np.exp(2j * np.pi * cycle))) / (2 * np.pi)
    whole = np.rint(cycle - centre)
    residual = cycle - centre - whole
    classes = whole.astype(int) % 4
    missing = sorted(set(range(4)) - set(classes.tolist()))
    if missing:
        raise MeasureError(f"no mux edge of prescaler phase {missing} relative to the others")
    lags = np.array([residual[classes == phase].mean() for phase in range(4)])
    lags -= lags.mean()
    return lags[classes], lags


def skew_corrections(oscillator, mux, edges):
    """Time to add to each divided edge to bring it to the mean of the four prescaler phases.

    The counters take each divided edge from the last mux edge before it, so a divided edge carries
    that mux edge's lag behind the phases' mean.
    """
    oscillator = np.asarray(oscillator, dtype=float)
    mux = np.asarray(mux, dtype=float)
    if oscillator.size < 2:
        raise MeasureError("the oscillator has fewer than two crossings")
    mux = mux[(mux > oscillator[0]) & (mux < oscillator[-1])]
    edge_lags, lags = phase_skew(oscillator, mux)
    period = (oscillator[-1] - oscillator[0]) / (oscillator.size - 1)
    trigger = np.searchsorted(mux, edges) - 1
    if np.any(trigger < 0) or np.any(np.asarray(edges) - mux[np.maximum(trigger, 0)] > 5 * period):
        raise MeasureError("a divided edge has no mux edge within a prescaler period before it")
    return -edge_lags[trigger] * period, lags * period


def pfd_state(ref, div):
    """The PFD after the rising edges at its inputs: 1 with up high, -1 with dn high, 0 cleared.

    Its flip-flops start cleared, and an edge that finds the other side set clears both.
    """
    steps = np.concatenate((np.ones(np.size(ref), dtype=int), -np.ones(np.size(div), dtype=int)))
    state = 0
    for step in steps[np.argsort(np.concatenate((ref, div)), kind="stable")]:
        state = max(-1, min(1, state + int(step)))
    return state


def place_reference(data, vdd, word, settled_error, buffer_delay, cycles=TRANSISTOR_CYCLES):
    """Reference, clearing edge and pump switch-on from the pre-run's divided edges.

    Each edge less its known offset from the modulator and its prescaler phase's skew gives the
    divider's own phase, and the reference is placed so that the divided edges lag it by the
    settled phase error.
    """
    edges = modulator_edges(data["time"], data["v(div_clk)"], vdd / 2)
    index = np.nonzero(edges > SETTLED)[0]
    if index.size == 0:
        raise MeasureError(f"no divided edge in the pre-run after {SETTLED * 1e9:.0f} ns")
    offsets = modulator_offsets(data, vdd, word, edges, index)
    oscillator = measure.crossings(data["time"], data["v(xsynth.outp)"] - data["v(xsynth.outn)"],
                                   0.0)
    mux = measure.crossings(data["time"], data["v(xsynth.xdivider.mux)"], vdd / 2)
    corrections, skew = skew_corrections(oscillator[oscillator > SETTLED / 2], mux, edges[index])
    phases = edges[index] - offsets - index * REF_PERIOD + corrections
    phase = float(np.mean(phases))

    # the clearing edge must find dn high, so it waits for state + 1 divided edges after the pause,
    # and must follow every divided edge before the reference's own, or that edge holds dn for a
    # whole cycle. The edges to come are predicted from the words.
    pause = data["time"][-1]
    state = pfd_state(measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2),
                      measure.crossings(data["time"], data["v(div_clk)"], vdd / 2))
    last = edges.size - 1
    ratios = modulator_ratios(word, last + PREDICTED)[last:]
    coming = edges[-1] + np.concatenate(([0.0], np.cumsum(ratios))) * REF_PERIOD / mean_ratio(word)
    for own in range(state + 2, coming.size):
        clearing = float(max(coming[own - 1] + CLEARING_DELAY, pause + PAUSE_MARGIN))
        reference = phase - settled_error + (last + own) * REF_PERIOD - buffer_delay
        if clearing + CLEARING_DELAY <= coming[own] and reference >= clearing + REFERENCE_GAP:
            break
    else:
        raise MeasureError(f"no clearing edge within {PREDICTED} divided edges of the pre-run")
    finish = (reference + buffer_delay + (cycles - 1 + WINDOW_SAMPLE) * REF_PERIOD
              + FINISH_MARGIN)
    return {"reference": reference, "clearing": clearing, "pump": clearing + PUMP_DELAY,
            "finish": finish, "edges": int(index.size), "spread": float(np.ptp(phases)),
            "buffer_delay": buffer_delay, "skew": skew.tolist(),
            "correction": float(np.mean(corrections))}


def write_placement(path, placement):
    """An ASCII rawfile that the transistor deck loads between its pre-run and its judged cycles."""
    names = ("reference", "clearing", "pump", "finish")
    lines = ["Title: placement", "Date: none", "Plotname: placement", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines += ["Values:"] + [f"{' 0' if index == 0 else ''}\t{placement[name]:.6e}"
                            for index, name in enumerate(names)]
    Path(path).write_text("\n".join(lines) + "\n")


def place(request_path):
    """The pre-run's placement, called by ngspice from the transistor deck's pause."""
    request = json.loads(Path(request_path).read_text())
    data = measure.read_table(request["prewave"], PREWAVE)
    delay = buffer_delay(data, request["vdd"], request["probe"])
    placement = place_reference(data, request["vdd"], request["word"], request["settled_error"],
                                delay, request.get("cycles", TRANSISTOR_CYCLES))
    Path(request["result"]).write_text(json.dumps(placement))
    write_placement(request["placement"], placement)
    print(f"reference placed from {placement['edges']} divided edges spread over "
          f"{placement['spread'] * 1e12:.0f} ps, moved {placement['correction'] * 1e12:.1f} ps "
          f"to the mean of the prescaler phases, buffer delay {delay * 1e12:.0f} ps")


# ngspice reports the pause of a deck with event-driven devices as an iteration limit
PAUSE_REPORTS = ("doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence")
PAUSED = ("tran simulation interrupted", "simulation interrupted")


def pause_removed(log, pauses=2):
    """The log less ngspice's reports of the expected pauses; any other interruption stays."""
    lines = [line for line in log.splitlines() if line.strip()]
    stops = [index for index, line in enumerate(lines) if "condition met: stop" in line]
    reports = [[report, paused] for report in PAUSE_REPORTS for paused in PAUSED]
    if len(stops) != pauses or any(lines[stop + 1:stop + 3] not in reports for stop in stops):
        raise SpiceError("the transistor run did not stop at its pre-run and its last cycle")
    removed = {index for stop in stops for index in (stop + 1, stop + 2)}
    return "\n".join(line for index, line in enumerate(lines) if index not in removed)


def run_paused(corner, deck, name, substitutions):
    """A co-simulated deck that pauses twice, so ngspice's reports of the pauses are expected."""
    text = spicerun.compose(BENCH / deck, corner.header, corner.cells, substitutions)
    folder = corner.folder.resolve()
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=ROOT, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = spicerun.fatal_lines(pause_removed(log))
    if result.returncode != 0 or fatal:
        raise SpiceError(f"{deck_path}: {fatal[0] if fatal else f'exit code {result.returncode}'}")
    if COSIMULATED not in log:
        raise MeasureError(f"the {name} run did not co-simulate the modulator")
    return log


def transistor_run(corner, code, word, vctrl0, stop, tank, name="transistor", tmax=TMAX,
                   settled=None, c1_top=None, cycles=TRANSISTOR_CYCLES):
    """The whole transistor deck, placed by its own pre-run unless settled is None (a timing slice)."""
    wave = corner.folder / f"{name}.txt"
    vdd = f"{corner.vdd:.3f}"
    substitutions = {"FCW": word, "TMAX": f"{tmax:.3e}", "VCTRL0": f"{vctrl0:.4f}",
                     "C1TOP": f"{vctrl0 if c1_top is None else c1_top:.4f}",
                     "STOP": f"{stop:.4e}", "WAVE": wave, "VDD": vdd,
                     "PRERUN": f"{PRERUN:.3e}", "PREWAVE": corner.folder / f"{name}_prerun.txt",
                     "PLACEMENT": corner.folder / f"{name}_placement.raw",
                     "PAUSE": 0 if settled is None else 1,
                     "TANK": tank_preset("xsynth.", tank)}
    substitutions.update(icp_bits(corner.vdd))
    substitutions.update({f"BANK{index}": f"{corner.vdd * bit:.3f}"
                          for index, bit in zip((3, 2, 1, 0), bits(code, 4))})
    if settled is None:
        substitutions.update({"REFERENCE": f"{REF_DELAY:.3e}", "PROBE": QUIET, "PUMP": 0})
    else:
        request = corner.folder / f"{name}_request.json"
        result = corner.folder / f"{name}_placement.json"
        for path in (result, Path(substitutions["PLACEMENT"])):
            path.unlink(missing_ok=True)
        request.write_text(json.dumps({
            "prewave": str(substitutions["PREWAVE"]), "vdd": corner.vdd, "word": word,
            "settled_error": settled["phase_error_ns"] * 1e-9, "probe": PROBE,
            "cycles": cycles, "result": str(result),
            "placement": str(substitutions["PLACEMENT"])}))
        substitutions.update({"REFERENCE": QUIET, "PROBE": f"{PROBE:.3e}", "PUMP": QUIET,
                              "PLACER": f"{sys.executable} {BENCH / 'loop.py'} --place {request}"})

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if settled is None:
        _, log = run_cosimulated(corner, "loop_transistor.sp", name, substitutions)
        placement = None
    else:
        log = run_paused(corner, "loop_transistor.sp", name, substitutions)
        placement = json.loads(result.read_text())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = POINTS.search(log)
    if not points:
        raise MeasureError(f"the {name} run did not report its time points")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wave, int(points.group(1)), seconds, placement


def judge_transistor_run(wave, vdd, first, word, settled_error, cycles=TRANSISTOR_CYCLES):
    names = ["v(xsynth.outp)", "v(xsynth.outn)", "v(ref_clk)", "v(div_clk)", "v(vctrl)", "v(p1)",
             "v(p0)", "v(s1)", "v(s0)", "v(xsynth.xcore.up)", "v(xsynth.xcore.dn)", "v(window)",
             "i(vdd)"]
    data = measure.read_table(wave, names)
    t = data["time"]
    level = vdd / 2
    oscillator = measure.crossings(t, data["v(xsynth.outp)"] - data["v(xsynth.outn)"], 0.0)
    ref = measure.crossings(t, data["v(ref_clk)"], level)
    div = modulator_edges(t, data["v(div_clk)"], level)

    ref = ref[ref >= first]
    judged = np.nonzero(div >= first - REF_PERIOD)[0]
    if ref.size < cycles or judged.size < 2:
        raise MeasureError(f"{ref.size} reference and {judged.size} divided edges "
                           f"after {first * 1e9:.0f} ns")
    ref = ref[:cycles]
    div_judged = div[judged]

    words = divided_words(t, data["v(p1)"], data["v(p0)"], data["v(s1)"], data["v(s0)"],
                          div_judged[:-1], level)
    counts = measure.cycle_counts(oscillator, div_judged[:-1], div_judged[1:])
    if np.any(counts < 0):
        raise MeasureError("a judged divided period lies outside the oscillator's run")
    count_errors = measure.count_errors(counts, words)

    starts, errors = measure.phase_errors(ref, div, REF_PERIOD)
    window_starts = starts - REF_PERIOD / 2
    keep = window_starts + REF_PERIOD <= t[-1]
    if np.count_nonzero(keep) < cycles:
        raise MeasureError(f"{np.count_nonzero(keep)} of {cycles} reference cycles "
                           "have both edges and a whole window")
    up = pulse_widths(t, data["v(xsynth.xcore.up)"], level, window_starts[keep], REF_PERIOD)
    dn = pulse_widths(t, data["v(xsynth.xcore.dn)"], level, window_starts[keep], REF_PERIOD)
    wrong = measure.wrong_corrections(errors[keep], up - dn, deadband=20e-12)

    # each error less the edge's offset from the modulator, which the settled mean already averages
    paired = np.array([np.argmin(np.abs(div - (start + error))) for start, error in zip(starts, errors)])
    offsets = modulator_offsets(data, vdd, word, div, paired)
    underlying = errors - offsets

    window = measure.high_count(t, data["v(window)"], level, ref + WINDOW_SAMPLE * REF_PERIOD)

    span = (ref[0], ref[-1])
    inside = (t >= span[0]) & (t <= span[1])
    current = measure.time_average(t[inside], data["i(vdd)"][inside])
    first_cycle = (t >= ref[0]) & (t <= ref[1])
    last_cycle = (t >= ref[-2]) & (t <= ref[-1])
    drift = (measure.time_average(t[last_cycle], data["v(vctrl)"][last_cycle])
             - measure.time_average(t[first_cycle], data["v(vctrl)"][first_cycle]))
    target = REFERENCE * mean_ratio(word)
    frequency = measure.frequency(oscillator[(oscillator >= span[0]) & (oscillator <= span[1])])
    return {"count_errors": count_errors, "periods_counted": int(counts.size),
            "wrong_corrections": wrong, "cycles_judged": int(np.count_nonzero(keep)),
            "power_mw": -current * vdd * 1e3,
            "phase_error_ns": float(np.mean(underlying) * 1e9),
            "raw_phase_error_ns": float(np.mean(errors) * 1e9),
            "settled_phase_error_ns": settled_error * 1e9,
            "start_offset_ps": float((np.mean(underlying[:START_CYCLES]) - settled_error) * 1e12),
            "mean_offset_ps": float((np.mean(underlying) - settled_error) * 1e12),
            "window_cycles": window,
            "vctrl_drift_mv": drift * 1e3,
            "frequency_error_khz": (frequency - target) / 1e3,
            "frequency_ghz": frequency / 1e9,
            "times": starts, "underlying": underlying}


def whole_comparison(times, underlying, lock, step, parameters):
    """The whole run's phase error less the modulator's phase against the model's step response.

    The model starts at the settled error moved by the placed step, at the first judged reference
    edge. The figure compares blocks of AVERAGED cycles, as the settling run's comparison does.
    """
    times = np.asarray(times, dtype=float)
    underlying = np.asarray(underlying, dtype=float)
    if times.shape != underlying.shape or times.size < 2 * AVERAGED:
        raise MeasureError(f"{times.size} judged edges against {underlying.size} phase errors, "
                           f"{2 * AVERAGED} or more needed")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(underlying)):
        raise MeasureError("a judged edge or phase error is not finite")
    spacing = np.diff(times) / REF_PERIOD
    if np.any(np.abs(spacing - 1) > 0.1):
        raise MeasureError(f"judged reference edges {spacing.min():.2f} to {spacing.max():.2f} "
                           "periods apart")

    model = lock + phase_step_response(parameters, step, times - times[0])
    blocks = times.size // AVERAGED
    simulated = underlying[:blocks * AVERAGED].reshape(blocks, AVERAGED).mean(axis=1)
    modelled = model[:blocks * AVERAGED].reshape(blocks, AVERAGED).mean(axis=1)
    return {"model": model, "difference": underlying - model, "movement": np.diff(underlying),
            "error_pct": measure.step_error_pct(simulated, modelled, step),
            "start": float(underlying[0]), "end": float(underlying[-1]),
            "start_mean": float(underlying[:START_CYCLES].mean()),
            "end_mean": float(underlying[-START_CYCLES:].mean()), "model_end": float(model[-1])}


def whole_loop(corner, code, word, preset, tank, settled, parameters, cycles, tmax, cpu):
    """The whole transistor deck from the settled point with the reference moved by WHOLE_STEP."""
    lock = settled["phase_error_ns"] * 1e-9
    moved = dict(settled, phase_error_ns=(lock + WHOLE_STEP) * 1e9)
    stop = PRERUN + (cycles + 4) * REF_PERIOD
    wave, steps, seconds, placement = transistor_run(corner, code, word, preset, stop, tank,
                                                     "whole", tmax, settled=moved,
                                                     c1_top=settled["vctrl_final"], cycles=cycles)
    cpu["whole run"] = seconds
    result = judge_transistor_run(wave, corner.vdd, placement["pump"], word, lock, cycles)
    comparison = whole_comparison(result["times"], result["underlying"], lock, WHOLE_STEP,
                                  parameters)
    fitted_pct, fitted_step = step_comparison(result, parameters)

    print(f"whole transistor run ({cycles} reference cycles, started in lock from a pre-run of "
          f"{placement['edges']} divided edges with the reference placed "
          f"{WHOLE_STEP * 1e9:+.3f} ns off the settled phase error, modulator acting):")
    print("cycle  time_ns  error_ns  movement_ps  model_ns  difference_ps")
    movement = np.concatenate(([np.nan], comparison["movement"]))
    for index, time in enumerate(result["times"]):
        print(f"{index:5d}  {(time - result['times'][0]) * 1e9:7.1f}  "
              f"{result['underlying'][index] * 1e9:8.4f}  {movement[index] * 1e12:11.1f}  "
              f"{comparison['model'][index] * 1e9:8.4f}  "
              f"{comparison['difference'][index] * 1e12:13.1f}")
    print(f"whole_settled_phase_error_ns = {lock * 1e9:.4f}")
    print(f"whole_start_error_ns = {comparison['start'] * 1e9:.4f}")
    print(f"whole_start_step_ns = {(comparison['start'] - lock) * 1e9:.4f}")
    print(f"whole_start_mean_step_ns = {(comparison['start_mean'] - lock) * 1e9:.4f}")
    print(f"whole_end_error_ns = {comparison['end'] * 1e9:.4f}")
    print(f"whole_end_offset_ps = {(comparison['end'] - lock) * 1e12:.1f}")
    print(f"whole_end_mean_offset_ps = {(comparison['end_mean'] - lock) * 1e12:.1f}")
    print(f"whole_model_end_offset_ps = {(comparison['model_end'] - lock) * 1e12:.1f}")
    print(f"whole_end_difference_ps = {comparison['difference'][-1] * 1e12:.1f}")
    print(f"whole_largest_difference_ps = {np.abs(comparison['difference']).max() * 1e12:.1f}")
    print(f"whole_model_error_pct = {comparison['error_pct']:.2f}")
    print(f"whole_fitted_step_ns = {fitted_step * 1e9:.4f}")
    print(f"whole_fitted_error_pct = {fitted_pct:.2f}")
    for name in ("count_errors", "periods_counted", "wrong_corrections", "cycles_judged",
                 "window_cycles"):
        print(f"whole_{name} = {result[name]}")
    print(f"whole_power_mw = {result['power_mw']:.3f}")
    print(f"whole_vctrl_drift_mv = {result['vctrl_drift_mv']:.2f}")
    print(f"whole_frequency_error_khz = {result['frequency_error_khz']:.1f}")
    print(f"reference buffer delay {placement['buffer_delay'] * 1e12:.0f} ps in the whole run's "
          f"pre-run, mux edges moved {placement['correction'] * 1e12:+.1f} ps to the phases' mean")
    print(f"whole_steps = {steps}")
    print(f"whole_cpu_s = {seconds:.0f}")
    print(f"whole_ms_per_step = {seconds / steps * 1e3:.2f}")
    print("CPU by run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))
    return 0


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_from_environment(args):
    bench = "whole" if args.whole else "loop"
    folder = args.folder or ROOT / "build" / bench / args.corner
    inputs = spicerun.corner_inputs(args.corner, folder)
    return Corner(inputs.name, inputs.vdd, inputs.header, inputs.cells, inputs.folder.resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--slice", action="store_true",
                        help="time a 20 ns slice of the whole transistor deck and stop")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole transistor loop from the settled point after a "
                             "phase step")
    parser.add_argument("--cycles", type=int, default=WHOLE_CYCLES,
                        help="reference cycles of the whole run")
    parser.add_argument("--step", type=float, default=TMAX,
                        help="maximum time step of the tuning and transistor runs, in seconds")
    parser.add_argument("--code", type=int, choices=range(16),
                        help="bank code to measure instead of searching for one")
    parser.add_argument("--folder", type=Path,
                        help="run folder outside signoff, build/loop/CORNER or "
                             "build/whole/CORNER unless given")
    parser.add_argument("--place", metavar="REQUEST",
                        help="place the reference from a pre-run (called by the transistor deck)")
    args = parser.parse_args(argv)
    if args.place:
        try:
            place(args.place)
        except (MeasureError, OSError, KeyError) as error:
            print(f"placement failed: {error}", file=sys.stderr)
            return 1
        return 0

    corner = corner_from_environment(args)
    corner.folder.mkdir(parents=True, exist_ok=True)
    word = command_word(CHANNEL)
    cpu = {}

    try:
        before = child_seconds()
        code, table, cvar, startup_fc, tank = tune(corner, CHANNEL / 1e9, args.step, args.code)
        cpu["tuning"] = child_seconds() - before
        vctrl_lock = control_for(table, CHANNEL / 1e9)
        print(f"oscillator at {corner.name}: code {code}, vctrl {vctrl_lock:.3f} V for "
              f"{CHANNEL / 1e6:.1f} MHz, tuning {table[0][1]:.4f} to {table[-1][1]:.4f} GHz, "
              f"varactors {cvar:.0f} fF at vctrl, tank common mode {tank:.3f} V at lock, "
              f"maximum step {args.step * 1e12:.0f} ps")

        if args.slice:
            _, steps, seconds, _ = transistor_run(corner, code, word, vctrl_lock, SLICE, tank,
                                                  "slice", args.step)
            print(f"slice of {SLICE * 1e9:.0f} ns of the whole transistor deck: {steps} steps, "
                  f"{seconds:.1f} s of CPU, {seconds / steps * 1e3:.2f} ms a step")
            return 0

        before = child_seconds()
        targets = step_targets(table, vctrl_lock, corner.vdd / 2)
        table = measure_landing(corner, code, table, tank, targets[1] / 1e9, args.step)
        cpu["tuning"] += child_seconds() - before
        print(f"word steps to {targets[0] / 1e6:.1f} and {targets[1] / 1e6:.1f} MHz, the larger "
              f"landing at {control_for(table, targets[1] / 1e9):.3f} V")

        before = child_seconds()
        settled = settle(corner, code, table, word, cvar,
                         [command_word(target) for target in targets])
        cpu["settling"] = child_seconds() - before
        print("settling run (event-driven oscillator and divider fitted at this corner, "
              "transistor reference buffer, PFD, pump, filter and bias):")
        print(f"settled_ps = {settled['settled_ps']:.3f}")
        print(f"settle_drift_less_modulator_ps = {settled['drift_less_modulator_ps']:.3f}")
        print(f"settle_phase_error_ns = {settled['phase_error_ns']:.4f}")
        print(f"settle_frequency_error_khz = {settled['frequency_error_khz']:.3f}")

        before = child_seconds()
        parameters = loop_parameters(corner, table, vctrl_lock, cvar, word)
        error_pct, step = step_comparison(settled, parameters)
        cpu["pump and filter"] = child_seconds() - before
        print(f"model from this corner's blocks: {parameters.kvco_hz_per_v / 1e6:.1f} MHz/V, "
              f"{parameters.icp_a * 1e6:.2f} uA, R1 {parameters.r1_ohm / 1e3:.1f} kohm, "
              f"C1 {parameters.c1_f * 1e12:.1f} pF, C2 {parameters.c2_f * 1e12:.2f} pF, "
              f"R3 {parameters.r3_ohm / 1e3:.1f} kohm, C3 with varactors "
              f"{parameters.c3_f * 1e12:.2f} pF, N {parameters.ratio:.4f}")
        print(f"phase step of the settling run {step * 1e9:.3f} ns against the model's:")
        print(f"step_error_pct = {error_pct:.2f}")
        (channel_pct, channel_peak), (large_pct, large_peak) = word_step_comparisons(settled,
                                                                                     parameters)
        channel, large = settled["word_steps"]
        print(f"word steps of the settling run, {channel['hz'] / 1e3:+.1f} kHz then "
              f"{large['hz'] / 1e6:+.3f} MHz, against the model's frequency step response, "
              f"the divided edges moving by up to {channel_peak * 1e12:.1f} and "
              f"{large_peak * 1e12:.1f} ps in the model, vctrl {settled['vctrl_steps'][0]:.3f} "
              f"to {settled['vctrl_steps'][1]:.3f} V over the steps:")
        print(f"freq_step_error_pct = {channel_pct:.2f}")
        print(f"freq_step_large_error_pct = {large_pct:.2f}")

        # the placement's finish ends the run; the stop time of tran only bounds it
        stop = PRERUN + (TRANSISTOR_CYCLES + 4) * REF_PERIOD
        # the oscillator's start-up pushes charge into vctrl, so C2 and C3 start that much lower
        # and reach the lock point once the oscillator runs
        shared = parameters.c2_f + parameters.c3_f + VCTRL_WIRE
        preset = settled["vctrl_final"] + startup_fc * 1e-15 / shared
        print(f"start-up charge {-startup_fc:.1f} fC into vctrl, C2 and C3 preset "
              f"{(preset - settled['vctrl_final']) * 1e3:.1f} mV off the lock point")
        if args.whole:
            return whole_loop(corner, code, word, preset, tank, settled, parameters, args.cycles,
                              args.step, cpu)
        wave, steps, seconds, placement = transistor_run(corner, code, word, preset, stop, tank,
                                                         tmax=args.step, settled=settled,
                                                         c1_top=settled["vctrl_final"])
        cpu["transistor"] = seconds
        result = judge_transistor_run(wave, corner.vdd, placement["pump"], word,
                                      settled["phase_error_ns"] * 1e-9)
        print(f"transistor run ({TRANSISTOR_CYCLES} reference cycles on transistors alone, "
              f"started in lock from a pre-run of {placement['edges']} divided edges, "
              "modulator acting):")
        for name in ("count_errors", "periods_counted", "wrong_corrections", "cycles_judged",
                     "window_cycles"):
            print(f"{name} = {result[name]}")
        print(f"power_mw = {result['power_mw']:.3f}")
        print(f"transistor_phase_error_ns = {result['phase_error_ns']:.4f}")
        print(f"transistor_raw_phase_error_ns = {result['raw_phase_error_ns']:.4f}")
        print(f"transistor_start_offset_ps = {result['start_offset_ps']:.1f}")
        print(f"transistor_mean_offset_ps = {result['mean_offset_ps']:.1f}")
        print(f"transistor_vctrl_drift_mv = {result['vctrl_drift_mv']:.2f}")
        print(f"transistor_frequency_error_khz = {result['frequency_error_khz']:.1f}")
        print(f"transistor_frequency_ghz = {result['frequency_ghz']:.5f}")
        print("prescaler phases' mux edges against their mean "
              f"{', '.join(f'{lag * 1e12:+.1f}' for lag in placement['skew'])} ps in the pre-run, "
              f"reference moved {placement['correction'] * 1e12:+.1f} ps to their mean")
        print(f"reference buffer delay {placement['buffer_delay'] * 1e12:.0f} ps in the transistor "
              f"run's pre-run, {settled['buffer_delay'] * 1e12:.0f} ps in the settling run")
        print(f"transistor run took {steps} steps")
        print("CPU by run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))
    except (SpiceError, MeasureError, fit.FitError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
