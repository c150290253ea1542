"""Oscillator phase-noise bench: impulse sensitivity from charge kicks, the slow nodes' static
sensitivity from charge steps, and device noise from .noise."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
# the project root goes first, because bench/model.py would hide the model package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.fit import FitError, prescaler_load  # noqa: E402
from spicerun import SpiceError  # noqa: E402

ROOT = spicerun.ROOT
BENCH = ROOT / "bench"
OSCILLATOR = BENCH / "pn_circuit.sp"
TANK = BENCH / "pn_tank.sp"

CHANNEL = 1747.4e6
OFFSET = 1e6
BASEBAND_START = 1e4
BASEBAND_STOP = 10.1e6
BASEBAND_PER_DECADE = 2
BOLTZMANN = 1.380649e-23

TANK_RESISTANCE = 500.0
TANK_CAPACITANCE = 2.07e-12

TUNE_CODES = (4, 11)
TUNE_STOP = 9e-9
# the kicks are planned on the period read over this run's last cycles, mid-way through the kicks
LOCK_STOP = 40e-9
LOCK_CYCLES = 20
COIL = 4e-9
# the oscillator bench measures 78 to 83 MHz/V at vmid over the corners
GAIN_ESTIMATE = 80e6
COMPLIANCE = 0.45

TSTEP = 5e-12
TMAX = 10e-12
RELTOL = 1e-4
METHOD = "trap"
# A loose truncation tolerance keeps every step at TMAX outside the breakpoints, which both runs
# share, so the two runs have one time grid and their integration errors cancel in the
# difference. With the usual step control the kicked run's grid drifts from the reference's, and
# the phase difference wanders by a tenth of a kick's step.
TRTOL = 1e4
FIRST_KICK = 7e-9
BIAS_CYCLES = 3
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICKS_PER_NODE = 10
KICK_SPACING = 5
# first kick's place in the cycle, for the estimate and for the check of its placement
EARLY_START = 0.1
LATE_START = 0.35
TAIL_CYCLES = 60
# crossings this soon after a kick still carry the amplitude's fast recovery
GUARD_CYCLES = 1.5
SLOW_LIMIT = 200
TAU_REFINEMENT = 30
HARMONICS = 4
INSTANTS = 12
GOLDEN = (np.sqrt(5) - 1) / 2

# slow nodes: (name, nodes stepped together, charge into each node), stepped in this order
VARACTOR_GATES = "varactor_gates"
SLOW_STEPS = (("tail_gate", ("xvco.bias_filtered",), 100e-15),
              (VARACTOR_GATES, ("xvco.gate_p", "xvco.gate_n"), 20e-15))
SUPPLY = "vdd_osc"
SUPPLY_STEP = 5e-3
STEP_WIDTH = 0.5e-9
STEP_CYCLES = 30
# cycles after a step left out, while the amplitude and the tail settle
STEP_GUARD = 10
STEP_LEAST = 0.3e-3
STEP_RESIDUAL = 0.25
TAIL_DEVICE = "m.xvco.xmt."
# a device giving this share of a slow node's density is taken as a source behind that node
SLOW_SOURCE_SHARE = 1e-3

# Source nodes are held already, and the coil's inner node meets outp through the coil, which is
# a short at DC, so a choke there would close a loop of shorts and make the matrix singular.
HOLD_SKIP = {"0", "outp", "outn", "vdd_osc", "vdd_buf", "vdd_psc", "vdd_bias", "tune_drive",
             "en_drive", "bank0_drive", "bank1_drive", "bank2_drive", "bank3_drive", "xcoil.mid"}
BIAS_BLOCK = "xbias."
NODE_NAME = re.compile(r"^[a-z0-9_.]+$", re.I)
FLICKER = re.compile(r"^onoise[._](.+)[._]1overf$")
ESTIMATE_NOTE = ("pn_1mhz_dbc is an estimate from the simulated impulse sensitivity, the slow "
                 "nodes' static frequency sensitivity and .noise at the cycle's bias points, "
                 "because ngspice has no periodic noise analysis and its devices are silent in "
                 "transient")


class PnError(ValueError):
    pass


def read_differential(path):
    data = measure.read_table(path, ["v(outp)", "v(outn)"])
    return data["time"], data["v(outp)"] - data["v(outn)"]


def rising_crossings(time, differential, after=0.0):
    """Rising zero crossings, each refined on the cubic through the four samples around it.

    A straight line between samples misses by a few femtoseconds where the harmonics bend the
    waveform, and the miss changes with the time grid, which differs between the two runs.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(differential, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise PnError("a waveform needs four or more samples")
    hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    hits = hits[(hits >= 1) & (hits + 2 < time.size)]
    edges = np.empty(hits.size)
    for slot, index in enumerate(hits):
        window = slice(index - 1, index + 3)
        origin = time[index]
        scale = time[index + 1] - time[index]
        if scale <= 0:
            edges[slot] = origin
            continue
        local = (time[window] - origin) / scale
        if np.any(np.diff(local) <= 0):
            fraction = value[index] / (value[index] - value[index + 1])
            edges[slot] = origin + fraction * scale
            continue
        cubic = np.polyfit(local, value[window], 3)
        roots = np.roots(cubic)
        real = roots[np.isreal(roots)].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if inside.size:
            edges[slot] = origin + inside[0] * scale
        else:
            fraction = value[index] / (value[index] - value[index + 1])
            edges[slot] = origin + fraction * scale
    return edges[edges >= after]


def settled_frequency(path, cycles=6):
    time, differential = read_differential(path)
    edges = rising_crossings(time, differential, after=time[-1] / 2)
    if edges.size < cycles + 1:
        raise PnError(f"{path}: {edges.size} rising crossings in the second half, "
                      f"{cycles + 1} needed")
    return measure.frequency(edges[-cycles - 1:])


def choose_code(frequencies, target):
    """Bank code nearest the target, from 1/f^2 rising linearly with the code's capacitance."""
    codes = sorted(frequencies)
    if len(codes) < 2:
        raise PnError("the code choice needs two measured codes")
    inverse = np.array([frequencies[code] ** -2 for code in codes])
    slope, intercept = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise PnError("the frequency does not fall as the bank code rises")
    code = int(np.clip(np.rint((target ** -2 - intercept) / slope), 0, 15))
    return code, float((intercept + slope * code) ** -0.5)


def control_for(code_frequency, target, vdd, gain=GAIN_ESTIMATE):
    vctrl = vdd / 2 + (target - code_frequency) / gain
    if not COMPLIANCE <= vctrl <= vdd - COMPLIANCE:
        raise PnError(f"{target / 1e6:.1f} MHz needs vctrl {vctrl:.3f} V, outside the pump's "
                      f"compliance")
    return vctrl


def kick_plan(first, period, per_node=KICKS_PER_NODE, spacing=KICK_SPACING, start=EARLY_START):
    """Kick centres and their tank nodes (+1 outp, -1 outn), alternating between the nodes.

    Successive kicks step by the golden ratio of a cycle, so that they spread evenly over the
    phase where period is within about 0.2 % of the oscillator's own.
    """
    index = np.arange(2 * per_node)
    phase = (index * GOLDEN + start) % 1.0
    centres = first + (index * spacing + phase) * period
    nodes = np.where(index % 2 == 0, 1, -1)
    return centres, nodes


def kick_pwl(centres, charge, width=KICK_WIDTH, scale="early"):
    """Triangular current pulses of the given charge as a pwl list, scaled by a deck parameter."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in sorted(centres):
        points.append(f"{centre - width / 2:.6e} 0 {centre:.6e} {{{scale}*{peak:.6e}}} "
                      f"{centre + width / 2:.6e} 0")
    return " ".join(points)


def step_plan(first, period, steps=SLOW_STEPS, cycles=STEP_CYCLES):
    """Time of each slow node's step, the supply's last, and the end of the stepped run."""
    times = {name: first + index * cycles * period for index, (name, _, _) in enumerate(steps)}
    times["supply"] = first + len(steps) * cycles * period
    return times, first + (len(steps) + 1) * cycles * period


def step_lines(times, steps=SLOW_STEPS, width=STEP_WIDTH):
    lines = []
    for name, nodes, charge in steps:
        pulse = kick_pwl([times[name] + width / 2], charge, width, "step")
        for node in nodes:
            lines.append(f"istep_{node.replace('.', '_')} 0 {node} pwl({pulse})")
    return "\n".join(lines)


def cycle_means(time, value, edges):
    """Mean of a node's voltage over each cycle between successive rising crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise PnError("the cycles lie outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at_edges = np.interp(edges, time, area)
    return np.diff(at_edges) / np.diff(edges)


def static_sensitivities(reference, stepped, deviations, times, guard=STEP_GUARD):
    """Frequency per volt of each slow node, from its stepped run against the reference.

    Over a cycle the frequency moves by sum(K_n dV_n), dV_n being node n's mean over that cycle
    less the reference's, because the slow nodes move little within the tank's own settling.
    Cycles right after each step are left out. deviations maps a name to dV per cycle.
    """
    times_at, shifts = phase_shifts(reference, stepped)
    periods = np.diff(times_at)
    rates = np.diff(shifts) / (2 * np.pi * periods)
    names = list(deviations)
    columns = np.column_stack([np.asarray(deviations[name], dtype=float)[:rates.size]
                               for name in names])
    if columns.shape[0] != rates.size:
        raise PnError("the node deviations do not cover the compared cycles")
    starts = times_at[:-1]
    period = float(np.median(periods))
    keep = np.ones(rates.size, dtype=bool)
    for time in times.values():
        keep &= ~((starts > time - period) & (starts < time + guard * period))
    for index, name in enumerate(names):
        if np.max(np.abs(columns[keep, index])) < STEP_LEAST:
            raise PnError(f"the step of {name} moved it by less than {STEP_LEAST * 1e3:g} mV")
    solution, _, rank, _ = np.linalg.lstsq(columns[keep], rates[keep], rcond=None)
    if rank < len(names):
        raise PnError("the slow nodes' steps cannot be told apart")
    residual = float(np.sqrt(np.mean((columns[keep] @ solution - rates[keep]) ** 2)))
    spread = float(np.sqrt(np.mean(rates[keep] ** 2)))
    if residual > STEP_RESIDUAL * spread:
        raise PnError(f"the slow nodes explain the frequency steps only to {residual / 1e3:.1f} "
                      f"kHz rms of {spread / 1e3:.1f}")
    return {name: float(value) for name, value in zip(names, solution)}, residual


def relaxation_time(times, deviation, start, stop):
    """Time constant of a node's decay between two times, from a straight fit of its logarithm."""
    times = np.asarray(times, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    inside = (times > start) & (times < stop)
    if np.count_nonzero(inside) < 4:
        raise PnError("too few cycles to read a node's decay")
    values = deviation[inside]
    if np.any(values <= 0) and np.any(values >= 0):
        raise PnError("the node's deviation changes sign where it should decay")
    slope = np.polyfit(times[inside], np.log(np.abs(values)), 1)[0]
    if slope >= 0:
        raise PnError("the node's deviation does not decay")
    return float(-1 / slope)


def slow_rate(sensitivities, densities):
    """Density of the frequency, sum(K_n^2 S_n), from each node's K (Hz per unit) and S."""
    total = 0.0
    for name, density in densities.items():
        if name not in sensitivities:
            raise PnError(f"no sensitivity for slow node {name}")
        density = np.asarray(density, dtype=float)
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise PnError(f"slow node {name} has no valid density")
        total = total + sensitivities[name] ** 2 * density
    return total


def slow_dbc(sensitivities, densities, offset):
    """L = sum(K_n^2 S_n) / (2 df^2) of slow nodes whose noise is far below the carrier."""
    if np.any(np.asarray(offset) <= 0):
        raise PnError("phase noise needs a positive offset")
    rate = slow_rate(sensitivities, densities)
    return 10 * np.log10(np.clip(rate, 1e-300, None) / (2 * np.asarray(offset, dtype=float) ** 2))


def phase_shifts(reference_edges, kicked_edges):
    """Phase of the kicked run ahead of the reference at each reference crossing, in radians."""
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    if reference.size < 3 or kicked.size < 3:
        raise PnError("too few crossings to compare the runs")
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1:
        raise PnError(f"the runs have {reference.size} and {kicked.size} crossings")
    reference, kicked = reference[:count], kicked[:count]
    period = np.gradient(reference)
    if np.any(np.abs(kicked - reference) > period / 4):
        raise PnError("the kicked run slipped against the reference by more than a quarter cycle")
    return reference, 2 * np.pi * (reference - kicked) / period


def kick_responses(times, shifts, centres, phases, period, guard=GUARD_CYCLES, taus=None):
    """Each kick's lasting phase step, split into a prompt part and a slow part.

    The slow part is the kick's answer through the slow nodes, mostly the varactor gates. It
    relaxes with one time constant common to all kicks, which is fitted, and its size follows
    the kick's phase as a constant and a fundamental, which keeps a relaxation longer than the
    kicks' spacing identifiable. Kicks overlap, so all are fitted at once, and crossings within
    the guard after a kick are left out.
    """
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    centres = np.asarray(centres, dtype=float)
    angle = 2 * np.pi * np.asarray(phases, dtype=float)
    basis = np.stack([np.ones_like(angle), np.cos(angle), np.sin(angle)], axis=1)
    since = times[:, None] - centres[None, :]
    keep = ~np.any((since > 0) & (since < guard * period), axis=1)
    after = since > 0
    if np.count_nonzero(keep) < centres.size + basis.shape[1] + 2:
        raise PnError("too few crossings between the kicks to fit their responses")

    def trial(tau):
        slow = np.where(after, 1 - np.exp(-np.clip(since, 0, None) / tau), 0.0) @ basis
        matrix = np.hstack([after.astype(float), slow])[keep]
        solution, _, rank, _ = np.linalg.lstsq(matrix, shifts[keep], rcond=None)
        if rank < matrix.shape[1]:
            return None
        return float(np.sqrt(np.mean((matrix @ solution - shifts[keep]) ** 2))), tau, solution

    grid = list(taus if taus is not None else period * np.geomspace(1, SLOW_LIMIT, 40))
    tried = [trial(tau) for tau in grid]
    if all(result is None for result in tried):
        raise PnError("the kick responses could not be separated")
    index = min((slot for slot, result in enumerate(tried) if result is not None),
                key=lambda slot: tried[slot][0])
    best = tried[index]

    # The estimate moves by about 0.5 dB between neighbouring grid points, and the residual can
    # be nearly level across them, so the time constant is refined between its neighbours.
    if taus is None and 0 < index < len(grid) - 1:
        low, high = np.log(grid[index - 1]), np.log(grid[index + 1])
        for _ in range(TAU_REFINEMENT):
            inner = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
            left, right = trial(np.exp(inner[0])), trial(np.exp(inner[1]))
            if left is None or right is None:
                break
            if left[0] < right[0]:
                high = inner[1]
                best = min(best, left, key=lambda result: result[0])
            else:
                low = inner[0]
                best = min(best, right, key=lambda result: result[0])
    residual, tau, solution = best
    prompt = solution[:centres.size]
    slow = basis @ solution[centres.size:]
    return {"step": prompt + slow, "prompt": prompt, "slow": slow, "tau": tau,
            "residual": residual}


def kick_phases(reference_edges, centres):
    """Phase of each kick in cycles after the last rising crossing of the differential."""
    edges = np.asarray(reference_edges)
    index = np.searchsorted(edges, centres) - 1
    if np.any(index < 0) or np.any(index + 1 >= edges.size):
        raise PnError("a kick lies outside the reference run's crossings")
    return (centres - edges[index]) / (edges[index + 1] - edges[index])


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares series c0/2 + sum(cn cos(2 pi n x) + sn sin(2 pi n x)); returns (c0, c, s)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise PnError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    angle = 2 * np.pi * phases[:, None] * np.arange(1, harmonics + 1)[None, :]
    matrix = np.hstack([np.full((phases.size, 1), 0.5), np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise PnError("the kick phases do not cover the cycle")
    return solution[0], solution[1:harmonics + 1], solution[harmonics + 1:]


def series(coefficients, phases):
    c0, cosines, sines = coefficients
    angle = 2 * np.pi * np.asarray(phases, dtype=float)[..., None] * np.arange(1, len(cosines) + 1)
    return c0 / 2 + np.sum(cosines * np.cos(angle) + sines * np.sin(angle), axis=-1)


def isf_figures(coefficients):
    """Gamma_rms and Gamma_dc of a fitted series."""
    c0, cosines, sines = coefficients
    rms = np.sqrt(c0 ** 2 / 4 + np.sum(np.square(cosines) + np.square(sines)) / 2)
    return float(rms), float(c0 / 2)


def sampled_phases(reference_edges, centres, nodes):
    """Phase of each kick as a sample of outp's sensitivity.

    An outn kick samples outp's sensitivity half a cycle later, by the tank's symmetry.
    """
    phases = kick_phases(reference_edges, centres)
    return np.where(np.asarray(nodes) > 0, phases, phases + 0.5) % 1.0


def node_sensitivity(phases, steps, charge, q_max):
    """Outp's impulse sensitivity Gamma from the kicks' lasting steps.

    A kick into outp at the differential's rising crossing must advance the phase, so a
    sensitivity whose fundamental points the other way means a kick of the wrong sign.
    """
    gammas = np.asarray(steps) * q_max / charge
    coefficients = fourier_fit(phases, gammas)
    fundamental = np.hypot(coefficients[1][0], coefficients[2][0])
    if fundamental == 0 or coefficients[1][0] < 0.5 * fundamental:
        raise PnError("the sensitivity peaks away from the rising crossing: a kick of the wrong "
                      "sign, or the runs swapped")
    return gammas, coefficients


def q_max_of(amplitude, frequency, coil=COIL):
    """Peak differential charge, with the capacitance that resonates the coil."""
    return amplitude / ((2 * np.pi * frequency) ** 2 * coil)


def stationary_dbc(gamma_rms, density, q_max, offset):
    """L = Gamma_rms^2 (in^2/df) / (2 q_max^2 dw^2), in^2/df single-sided as .noise gives it."""
    if q_max <= 0 or offset <= 0 or density < 0:
        raise PnError("phase noise needs a positive charge, offset and density")
    return 10 * np.log10(gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2))


def leeson_dbc(resistance, capacitance, amplitude, offset, temperature=300.0):
    """Lossy LC tank with its resistor's noise alone: L = 2kT/P (f0 / (2 Q df))^2."""
    power = amplitude ** 2 / (2 * resistance)
    # Q / f0 = 2 pi R C, so f0 / (2 Q df) does not need the inductance
    ratio = 1 / (2 * 2 * np.pi * resistance * capacitance * offset)
    return 10 * np.log10(2 * BOLTZMANN * temperature / power * ratio ** 2)


def cycle_phase_rate(gamma_p, gamma_n, density_p, density_n, density_d, q_max):
    """Density of d(phi)/dt at each frozen instant from the two tank nodes' noise currents.

    density_d is that of i_p - i_n, which gives the nodes' cross density.
    """
    weight_p = np.asarray(gamma_p) / q_max
    weight_n = np.asarray(gamma_n) / q_max
    density_p, density_n, density_d = (np.asarray(value, dtype=float)
                                       for value in (density_p, density_n, density_d))
    cross = (density_p + density_n - density_d) / 2
    return np.clip(weight_p ** 2 * density_p + weight_n ** 2 * density_n
                   + 2 * weight_p * weight_n * cross, 0, None)


def white_dbc(rates, offset):
    """Cyclostationary white noise: the cycle's mean rate density over 2 dw^2."""
    rates = np.asarray(rates, dtype=float)
    if rates.size == 0 or np.any(rates < 0) or not np.all(np.isfinite(rates)):
        raise PnError("the frozen instants gave no valid noise")
    return 10 * np.log10(np.mean(rates) / (2 * (2 * np.pi * offset) ** 2))


def baseband_rates(gamma_p, gamma_n, density_p, density_n, density_d, q_max):
    """Each device's density of d(phi)/dt from its noise at one baseband offset.

    Baseband noise turns into phase through the cycle's mean of the weighted transfer. .noise
    gives magnitudes only, so each device's transfer into outp is taken as positive at every
    instant and its transfer into outn takes the sign of their cross density summed over the
    cycle. The densities have one row per instant and one column per device.
    """
    density_p, density_n, density_d = (np.clip(np.atleast_2d(np.asarray(value, dtype=float)),
                                               0, None)
                                       for value in (density_p, density_n, density_d))
    if density_p.size == 0 or not density_p.shape == density_n.shape == density_d.shape:
        raise PnError("no baseband densities")
    weight_p = np.asarray(gamma_p, dtype=float)[:, None] / q_max
    weight_n = np.asarray(gamma_n, dtype=float)[:, None] / q_max
    cross = np.sum(density_p + density_n - density_d, axis=0)
    sign = np.where(cross >= 0, 1.0, -1.0)
    transfer = weight_p * np.sqrt(density_p) + sign * weight_n * np.sqrt(density_n)
    return np.mean(transfer, axis=0) ** 2


def rate_dbc(rate, offset):
    return float(10 * np.log10(max(rate, 1e-300) / (2 * (2 * np.pi * offset) ** 2)))


def flicker_dbc(gamma_p, gamma_n, density_p, density_n, density_d, q_max, offset):
    """Flicker noise at the offset, each device's transfer keeping its sign over the cycle."""
    rates = baseband_rates(gamma_p, gamma_n, density_p, density_n, density_d, q_max)
    return rate_dbc(np.sum(rates), offset)


def flicker_bound_dbc(device_rates, offset):
    """Flicker noise with every device coherent in magnitude over the cycle, an upper bound."""
    device_rates = np.asarray(device_rates, dtype=float)
    if device_rates.ndim != 2 or device_rates.size == 0:
        raise PnError("no flicker densities")
    coherent = np.sum(np.mean(np.sqrt(np.clip(device_rates, 0, None)), axis=0) ** 2)
    return 10 * np.log10(max(coherent, 1e-300) / (2 * (2 * np.pi * offset) ** 2))


def add_dbc(*levels):
    return float(10 * np.log10(sum(10 ** (level / 10) for level in levels)))


def total_curve(white_1mhz, offsets, baseband_dbc):
    """White noise falling 20 dB a decade from its value at 1 MHz, with the baseband curve."""
    offsets = np.asarray(offsets, dtype=float)
    white = white_1mhz - 20 * np.log10(offsets / OFFSET)
    return 10 * np.log10(10 ** (white / 10) + 10 ** (np.asarray(baseband_dbc) / 10))


def at_offset(offsets, levels, offset=OFFSET):
    offsets = np.asarray(offsets, dtype=float)
    index = int(np.argmin(np.abs(np.log10(offsets / offset))))
    if abs(np.log10(offsets[index] / offset)) > 0.005:
        raise PnError(f"no swept offset at {offset / 1e6:g} MHz")
    return float(np.asarray(levels)[index])


def bias_instants(path, count=INSTANTS):
    """Every held node's voltage at count instants spread over the last full cycle of the window."""
    data = measure.read_table(path)
    names = [name for name in data if name != "time"]
    lower = {name.lower(): name for name in names}
    if "outp" not in lower or "outn" not in lower:
        raise PnError(f"{path}: no outp or outn column")
    time = data["time"]
    differential = data[lower["outp"]] - data[lower["outn"]]
    edges = rising_crossings(time, differential)
    if edges.size < 2:
        raise PnError(f"{path}: no full cycle in the bias window")
    start, stop = edges[-2], edges[-1]
    phases = np.arange(count) / count
    instants = start + phases * (stop - start)
    nodes = {}
    for name in names:
        key = name.lower()
        if "#" in key or "(" in key or key in HOLD_SKIP or not NODE_NAME.match(key):
            continue
        nodes[key] = np.interp(instants, time, data[name])
    tank = (np.interp(instants, time, data[lower["outp"]]),
            np.interp(instants, time, data[lower["outn"]]))
    return phases, tank, nodes


def hold_lines(nodes):
    lines = []
    for index, node in enumerate(sorted(nodes)):
        lines.append(f"lhold{index} {node} hold{index} 1k")
        lines.append(f"vhold{index} hold{index} 0 dc 0")
    return "\n".join(lines)


def instant_lines(tank, nodes, frequency, wave, slow_nodes=()):
    lines = []
    names = sorted(nodes)
    for instant in range(len(tank[0])):
        lines.append(f"alter vfix_p dc = {tank[0][instant]:.6f}")
        lines.append(f"alter vfix_n dc = {tank[1][instant]:.6f}")
        for index, node in enumerate(names):
            lines.append(f"alter vhold{index} dc = {nodes[node][instant]:.6f}")
        # From a cold start the unheld device nodes settled elsewhere and the first analysis read
        # high, so an operating point comes first at every instant.
        lines.append("op")
        lines.append("destroy all")
        for output in ("p", "n", "d"):
            lines.append(f"noise v(sense_{output}) vinput lin 2 {OFFSET:.6e} {frequency:.6e} 1")
            lines.append("setplot noise1")
            lines.append(f"wrdata {wave}_{instant}_{output} all")
            lines.append("destroy all")
            lines.append(f"noise v(sense_{output}) vinput dec {BASEBAND_PER_DECADE} "
                         f"{BASEBAND_START:.6e} {BASEBAND_STOP:.6e} 1")
            lines.append("setplot noise1")
            lines.append(f"wrdata {wave}_{instant}_{output}_swept all")
            lines.append("destroy all")
        for node in slow_nodes:
            lines.append(f"noise v({node}) vinput dec {BASEBAND_PER_DECADE} "
                         f"{BASEBAND_START:.6e} {BASEBAND_STOP:.6e} 1")
            lines.append("setplot noise1")
            lines.append(f"wrdata {wave}_{instant}_{node}_swept all")
            lines.append("destroy all")
        lines.append(f'echo "noise instant {instant} written"')
    return "\n".join(lines)


def read_noise_table(path, columns=()):
    """A noise file as measure.read_table reads it, keeping the columns that the bench reads.

    Only the scale, the totals, each device's whole density and its 1/f generator are kept and
    must be finite. At ff an output buffer device that is off gave NaN in its channel generator
    while its whole density stayed finite, so the generators that are not read are dropped.
    """
    path = Path(path)
    names, rows = measure.parse_table(path)
    flicker = [name for name in names if FLICKER.match(name)]
    kept = set(flicker) | {name[:-len("_1overf")] for name in flicker}
    kept |= {name for name in names if not name.startswith("onoise") or name == "onoise_spectrum"}
    table = {}
    for index, name in enumerate(names):
        if name not in kept:
            continue
        if not np.all(np.isfinite(rows[:, index])):
            raise MeasureError(f"{path}: {name} is not finite")
        table[name] = rows[:, index]
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def read_noise(path):
    """Densities (A^2/Hz) at the offset and at the carrier: the total and each device's flicker.

    ngspice names a generator onoise_r1_1overf at the top level and onoise.m.x1.m1.1overf inside
    a subcircuit.
    """
    data = read_noise_table(path, ["onoise_spectrum"])
    frequency = data.get("frequency")
    if frequency is None or frequency.size != 2:
        raise PnError(f"{path}: expected the offset and the carrier")
    total = data["onoise_spectrum"] ** 2
    flicker = {}
    for name, values in data.items():
        match = FLICKER.match(name)
        if match:
            flicker[match.group(1)] = values[0] ** 2
    return {"offset_total": total[0], "carrier_total": total[1], "flicker": flicker}


def read_swept(path):
    """Swept offsets and each device's whole density there (A^2/Hz).

    A device's whole density is the column named as its 1/f generator without the suffix.
    """
    data = read_noise_table(path, ["onoise_spectrum"])
    frequency = data.get("frequency")
    if frequency is None or frequency.size < 2:
        raise PnError(f"{path}: expected a sweep of offsets")
    devices = {}
    for name in data:
        match = FLICKER.match(name)
        if not match:
            continue
        whole = name[:-len("_1overf")]
        if whole not in data:
            raise PnError(f"{path}: no whole density beside {name}")
        devices[match.group(1)] = data[whole] ** 2
    if not devices:
        raise PnError(f"{path}: no device generators")
    return {"frequency": frequency, "devices": devices}


def run_deck(deck, name, header_text, cell_text, folder, substitutions):
    text = spicerun.compose(BENCH / deck, header_text, cell_text, substitutions)
    return spicerun.run(text, folder, name)


def code_bits(code):
    return {f"B{bit}": (code >> bit) & 1 for bit in range(4)}


def integration():
    return {"TSTEP": f"{TSTEP:.3e}", "TMAX": f"{TMAX:.3e}", "RELTOL": f"{RELTOL:g}",
            "TRTOL": f"{TRTOL:g}", "METHOD": METHOD}


def tune(header_text, cell_text, vdd, folder):
    wave = folder / "tune"
    run_deck("pn_tune.sp", "tune", header_text, cell_text, folder,
             dict(integration(), VTUNE=f"{vdd / 2:.4f}", STOP=f"{TUNE_STOP:.3e}", WAVE=wave,
                  CODES=" ".join(str(code) for code in TUNE_CODES)))
    frequencies = {code: settled_frequency(f"{wave}_{code}") for code in TUNE_CODES}
    code, code_frequency = choose_code(frequencies, CHANNEL)
    vctrl = control_for(code_frequency, CHANNEL, vdd)

    # On the channel's period the kicks drifted 0.33 % a cycle at ss, and every tenth kick fell
    # back onto the phase of an earlier one, so the placement moved the estimate by 0.6 dB.
    wave = folder / "lock"
    run_deck("pn_tune.sp", "lock", header_text, cell_text, folder,
             dict(integration(), VTUNE=f"{vctrl:.4f}", STOP=f"{LOCK_STOP:.3e}", WAVE=wave,
                  CODES=str(code)))
    return code, vctrl, frequencies, settled_frequency(f"{wave}_{code}", LOCK_CYCLES)


def run_lines(runs, saved, wave, stop, step_stop):
    """Control lines of the reference run and the kicked and stepped runs after it."""
    lines = []
    for run in ["reference"] + list(runs):
        levels = {"early": 0, "late": 0, "step": 0}
        if run in levels:
            levels[run] = 1
        for name, level in levels.items():
            lines.append(f"alterparam {name} = {level}")
        if "step" in runs:
            lines.append(f"alterparam supply_step = {SUPPLY_STEP if run == 'step' else 0:g}")
        vectors = " ".join(saved if run in ("reference", "step") else saved[:2])
        lines += ["reset", f"save {vectors}",
                  f"tran {TSTEP:.3e} {step_stop if run == 'step' else stop:.4e} 0 {TMAX:.3e}",
                  f"wrdata {wave}_{run} {vectors}", f'echo "{run} run written"', "destroy all"]
    return "\n".join(lines)


def kick_runs(header_text, cell_text, code, vctrl, folder, circuit=OSCILLATOR, late=False,
              steps=SLOW_STEPS, period=1 / CHANNEL):
    """Bias window, reference run, kicked runs and the slow nodes' stepped run on one time grid."""
    plans = {"early": kick_plan(FIRST_KICK, period, start=EARLY_START),
             "late": kick_plan(FIRST_KICK, period, start=LATE_START)}
    stop = max(centres[-1] for centres, _ in plans.values()) + TAIL_CYCLES * period
    step_times, step_stop = step_plan(FIRST_KICK, period, steps)
    runs = ["early"] + (["late"] if late else []) + (["step"] if steps else [])
    saved = ["v(outp)", "v(outn)"]
    if steps:
        saved += [f"v({node})" for node in slow_node_names(steps)]
        saved.append(f"v({SUPPLY})")
    pulses = {}
    for name, (centres, nodes) in plans.items():
        pulses[f"{name.upper()}_P"] = kick_pwl(centres[nodes > 0], KICK_CHARGE, scale=name)
        pulses[f"{name.upper()}_N"] = kick_pwl(centres[nodes < 0], KICK_CHARGE, scale=name)
    wave = folder / "kick"
    setup = f"alterparam supply_at = {step_times['supply']:.4e}" if steps else ""
    substitutions = dict(integration(), **pulses, CIRCUIT=circuit, VTUNE=f"{vctrl:.4f}",
                         STEPS=step_lines(step_times, steps), SETUP=setup,
                         RUNS=run_lines(runs, saved, wave, stop, step_stop),
                         WAVE=wave, BIAS_START=f"{FIRST_KICK - BIAS_CYCLES * period:.4e}",
                         BIAS_STOP=f"{FIRST_KICK - KICK_WIDTH:.4e}")
    substitutions.update(code_bits(code))
    run_deck("pn_kick.sp", "kick", header_text, cell_text, folder, substitutions)
    reference = rising_crossings(*read_differential(f"{wave}_reference"))
    kicked = {name: rising_crossings(*read_differential(f"{wave}_{name}"))
              for name in ("early", "late") if name in runs}
    return reference, kicked, plans, step_times


def node_deviations(folder, run, steps=SLOW_STEPS):
    """Crossings of the reference run and of another, and each slow group's mean deviation by
    cycle, the other run's cycle means less the reference's."""
    wave = folder / "kick"
    columns = [f"v({node})" for node in slow_node_names(steps)] + [f"v({SUPPLY})"]
    reference = measure.read_table(f"{wave}_reference", ["v(outp)", "v(outn)"] + columns)
    other = measure.read_table(f"{wave}_{run}", ["v(outp)", "v(outn)"] + columns)
    edges = {}
    for name, table in (("reference", reference), ("other", other)):
        edges[name] = rising_crossings(table["time"], table["v(outp)"] - table["v(outn)"])
    count = min(edges["reference"].size, edges["other"].size)
    groups = [(name, nodes) for name, nodes, _ in steps] + [("supply", (SUPPLY,))]
    deviations = {}
    for name, nodes in groups:
        moved = [cycle_means(other["time"], other[f"v({node})"], edges["other"][:count])
                 - cycle_means(reference["time"], reference[f"v({node})"],
                               edges["reference"][:count]) for node in nodes]
        deviations[name] = np.mean(moved, axis=0)
    return edges["reference"][:count], edges["other"][:count], deviations


def node_sensitivities(folder, step_times, steps=SLOW_STEPS):
    """Static frequency sensitivity of each slow node and of the supply, in Hz per volt, with
    the fit's residual and the varactor gates' time constant."""
    reference, stepped, deviations = node_deviations(folder, "step", steps)
    gains, residual = static_sensitivities(reference, stepped, deviations, step_times)

    # the varactor gates' own decay, beside the kicks' fitted time constant
    period = float(np.median(np.diff(reference)))
    following = [name for name, _, _ in steps] + ["supply"]
    decay = relaxation_time(reference[:-1], deviations[VARACTOR_GATES],
                            step_times[VARACTOR_GATES] + STEP_GUARD * period,
                            step_times[following[following.index(VARACTOR_GATES) + 1]] - period)
    return gains, residual, decay


def sensitivity(reference, kicked, centres, nodes, amplitude):
    """Impulse sensitivity from the prompt part of each kick's response, and from the whole.

    The slow nodes' own noise is taken from their static sensitivity, so the kicks' slow part
    weights no noise. The whole lasting step is kept for the printout.
    """
    times, shifts = phase_shifts(reference, kicked)
    period = float(np.median(np.diff(reference)))
    phases = sampled_phases(reference, centres, nodes)
    responses = kick_responses(times, shifts, centres, phases, period)
    frequency = 1 / period
    q_max = q_max_of(amplitude, frequency)
    gammas, coefficients = node_sensitivity(phases, responses["prompt"], KICK_CHARGE, q_max)
    lasting = fourier_fit(phases, responses["step"] * q_max / KICK_CHARGE)
    return {"frequency": frequency, "q_max": q_max, "phases": phases, "gammas": gammas,
            "coefficients": coefficients, "lasting": lasting, "responses": responses}


def slow_steps(cell_text):
    """The tail gate and every pair of varactor gates that the oscillator's netlist has.

    A varactor split into sections has a gate pair for each section (gate_p and gate_n,
    gate_pb and gate_nb), and each pair is stepped on its own.
    """
    block = re.search(r"^\.subckt\s+esparto_vco\b.*?^\.ends", cell_text, re.M | re.S | re.I)
    if block is None:
        raise PnError("no esparto_vco in the netlists")
    found = set(re.findall(r"\bgate_([pn])(\w*)", block.group(0), re.I))
    suffixes = sorted({suffix for side, suffix in found
                       if ("p", suffix) in found and ("n", suffix) in found})
    if "" not in suffixes:
        raise PnError("the oscillator has no varactor gates gate_p and gate_n")
    steps = [SLOW_STEPS[0]]
    for suffix in suffixes:
        name = VARACTOR_GATES + (f"_{suffix}" if suffix else "")
        steps.append((name, (f"xvco.gate_p{suffix}", f"xvco.gate_n{suffix}"), SLOW_STEPS[1][2]))
    return tuple(steps)


def slow_node_names(steps=SLOW_STEPS):
    return [node for _, nodes, _ in steps for node in nodes]


def frozen_noise(header_text, cell_text, folder, frequency, circuit=OSCILLATOR, slow_nodes=()):
    phases, tank, nodes = bias_instants(folder / "kick_bias")
    missing = [node for node in slow_nodes if node not in nodes]
    if missing:
        raise PnError(f"no slow node {', '.join(missing)} in the bias window")
    wave = folder / "noise"
    run_deck("pn_noise.sp", "noise", header_text, cell_text, folder,
             {"CIRCUIT": circuit, "HOLDS": hold_lines(nodes),
              "INSTANTS": instant_lines(tank, nodes, frequency, wave, slow_nodes)})
    densities, swept, node_swept = [], [], []
    for instant in range(len(phases)):
        densities.append({output: read_noise(f"{wave}_{instant}_{output}")
                          for output in ("p", "n", "d")})
        swept.append({output: read_swept(f"{wave}_{instant}_{output}_swept")
                      for output in ("p", "n", "d")})
        node_swept.append({node: read_swept(f"{wave}_{instant}_{node}_swept")
                           for node in slow_nodes})
    return phases, densities, swept, node_swept


def mean_devices(entries, offsets):
    """Each device's density averaged over the frozen instants, by offset."""
    devices = sorted(entries[0]["devices"])
    for entry in entries:
        if entry["frequency"].shape != offsets.shape or not np.allclose(entry["frequency"],
                                                                        offsets):
            raise PnError("the swept offsets differ between the frozen instants")
        if sorted(entry["devices"]) != devices:
            raise PnError("the devices differ between the frozen instants")
    return {device: np.mean([entry["devices"][device] for entry in entries], axis=0)
            for device in devices}


def slow_part(swept, node_swept, sensitivities, offset=OFFSET, steps=SLOW_STEPS,
              tail=TAIL_DEVICE, block=BIAS_BLOCK):
    """Each slow node's gain (Hz per volt) and density, the whole and the bias block's.

    A device that gives a visible share of a slow node's density is a source behind that node,
    and the fast part leaves it out. The tail transistor's own noise adds to the tail current as
    its gate's noise does, so it is referred to the gate by the ratio of the two densities that
    the gate's own sources give at the tank and at the gate.
    """
    missing = [group for group, _, _ in steps if group not in sensitivities]
    if missing:
        raise PnError(f"no sensitivity for {', '.join(missing)}")
    offsets = swept[0]["p"]["frequency"]
    index = int(np.argmin(np.abs(np.log10(offsets / offset))))
    tank = {}
    for output in ("p", "n"):
        for device, density in mean_devices([entry[output] for entry in swept], offsets).items():
            tank[device] = tank.get(device, 0.0) + density
    nodes, sources = {}, set()
    for group, members, _ in steps:
        for node in members:
            devices = mean_devices([entry[node] for entry in node_swept], offsets)
            whole = sum(devices.values())
            behind = {device for device, density in devices.items()
                      if density[index] > SLOW_SOURCE_SHARE * whole[index]}
            gain = sensitivities[group] / len(members)
            nodes[node] = {"gain": gain, "devices": devices, "behind": behind}
            sources |= behind

    gate = nodes[steps[0][1][0]]
    tails = [device for device in tank if device.startswith(tail)]
    if len(tails) != 1:
        raise PnError(f"expected one tail device {tail}*, found {len(tails)}")
    behind = sorted(gate["behind"] - set(tails))
    if not behind or any(device not in tank for device in behind):
        raise PnError("the tail gate's sources are missing at the tank")
    transfer = (sum(tank[device] for device in behind)
                / sum(gate["devices"][device] for device in behind))
    gate["devices"][tails[0]] = tank[tails[0]] / transfer
    sources.add(tails[0])

    gains = {node: entry["gain"] for node, entry in nodes.items()}
    whole = {node: sum(entry["devices"].values()) for node, entry in nodes.items()}
    bias = {node: sum((density for device, density in entry["devices"].items() if block in device),
                      np.zeros(offsets.size)) for node, entry in nodes.items()}
    return {"offsets": offsets, "levels": slow_dbc(gains, whole, offsets),
            "bias_levels": slow_dbc(gains, bias, offsets),
            "node_levels": {node: slow_dbc({node: gains[node]}, {node: whole[node]}, offsets)
                            for node in nodes},
            "gains": gains, "sources": sources, "tail_transfer": transfer[index]}


def baseband_curve(gamma_p, gamma_n, swept, q_max, block=BIAS_BLOCK, exclude=()):
    """Phase noise from the devices' baseband noise at each swept offset, and from one block.

    The whole density of each device is taken, thermal parts included. A core device's white
    noise is then counted twice through the sensitivity's mean, which adds under 0.5 dB to the
    white part. Devices in exclude are left out, as the slow nodes carry them.
    """
    offsets = swept[0]["p"]["frequency"]
    devices = sorted(set(swept[0]["p"]["devices"]) - set(exclude))
    columns = {}
    for output in ("p", "n", "d"):
        rows = []
        for entry in swept:
            if entry[output]["frequency"].shape != offsets.shape or not np.allclose(
                    entry[output]["frequency"], offsets):
                raise PnError("the swept offsets differ between the frozen instants")
            try:
                rows.append([entry[output]["devices"][device] for device in devices])
            except KeyError as missing:
                raise PnError(f"device {missing} is missing at one frozen instant") from None
        columns[output] = np.array(rows)
    if not devices:
        return np.asarray(offsets, dtype=float), np.full(offsets.size, -np.inf), np.full(
            offsets.size, -np.inf)
    inside = np.array([block in device for device in devices])
    total, part = [], []
    for index, offset in enumerate(offsets):
        rates = baseband_rates(gamma_p, gamma_n, columns["p"][:, :, index],
                               columns["n"][:, :, index], columns["d"][:, :, index], q_max)
        total.append(rate_dbc(np.sum(rates), offset))
        part.append(rate_dbc(np.sum(rates[inside]), offset))
    return np.asarray(offsets, dtype=float), np.array(total), np.array(part)


def power_sum(*levels):
    return 10 * np.log10(np.clip(sum(10 ** (np.asarray(level) / 10) for level in levels),
                                 1e-300, None))


def estimate(isf, phases, densities, swept, slow=None, offset=OFFSET, flicker_sources=True):
    """Fast part from the impulse sensitivity, slow part from the slow nodes, on one curve."""
    q_max = isf["q_max"]
    carrier = {output: np.array([entry[output]["carrier_total"] for entry in densities])
               for output in ("p", "n", "d")}
    whites = []
    for coefficients in (isf["coefficients"], isf["lasting"]):
        gamma_p = series(coefficients, phases)
        gamma_n = series(coefficients, (np.asarray(phases) + 0.5) % 1.0)
        rates = cycle_phase_rate(gamma_p, gamma_n, carrier["p"], carrier["n"], carrier["d"],
                                 q_max)
        whites.append(white_dbc(rates, offset))

    # The whole lasting step would add the tank noise's conversion through the amplitude, but its
    # slow part moved by up to 10 dB with the kicks' placement, so it is printed and not used.
    white = whites[0]

    gamma_p = series(isf["coefficients"], phases)
    gamma_n = series(isf["coefficients"], (np.asarray(phases) + 0.5) % 1.0)

    exclude = slow["sources"] if slow else set()
    devices = sorted(set(densities[0]["p"]["flicker"]) - exclude)
    if flicker_sources and not devices:
        raise PnError(".noise reported no flicker generators")
    parts = {output: np.array([[entry[output]["flicker"].get(device, 0.0) for device in devices]
                               for entry in densities])
             for output in ("p", "n", "d")}
    if devices:
        flicker = flicker_dbc(gamma_p, gamma_n, parts["p"], parts["n"], parts["d"], q_max, offset)
        rates = cycle_phase_rate(gamma_p[:, None], gamma_n[:, None], parts["p"], parts["n"],
                                 parts["d"], q_max)
        bound = flicker_bound_dbc(rates, offset)
    else:
        flicker = bound = -np.inf

    offsets, baseband, fast_bias = baseband_curve(gamma_p, gamma_n, swept, q_max,
                                                  exclude=exclude)
    if slow is not None:
        if slow["offsets"].shape != offsets.shape or not np.allclose(slow["offsets"], offsets):
            raise PnError("the slow nodes' offsets differ from the tank's")
        slow_levels, bias = slow["levels"], power_sum(slow["bias_levels"], fast_bias)
    else:
        slow_levels, bias = np.full(offsets.size, -np.inf), fast_bias
    fast = total_curve(white, offsets, baseband)
    levels = power_sum(fast, slow_levels)
    rest = 10 * np.log10(np.clip(10 ** (levels / 10) - 10 ** (bias / 10), 1e-300, None))

    gamma_rms, gamma_dc = isf_figures(isf["coefficients"])
    white_density = np.mean(carrier["d"]) / 4
    flicker_density = float(np.mean(np.sum(parts["d"], axis=1)) / 4) if devices else 0.0
    return {"white": white, "white_prompt": whites[0], "white_lasting": whites[1],
            "flicker": flicker, "flicker_bound": bound,
            "total": at_offset(offsets, levels, offset),
            "fast": at_offset(offsets, fast, offset),
            "baseband": at_offset(offsets, baseband, offset),
            "slow": at_offset(offsets, slow_levels, offset),
            "bias": at_offset(offsets, bias, offset),
            "without_bias": at_offset(offsets, rest, offset),
            "offsets": offsets, "levels": levels, "bias_levels": bias, "rest_levels": rest,
            "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "white_density": white_density,
            "flicker_density": flicker_density}


def oscillator_noise(header_text, cell_text, vdd, folder, placement_check=False):
    """Phase noise of the oscillator at the lock point for the middle channel, as an estimate.

    The estimate takes the kicks from EARLY_START. With placement_check, a second kicked run from
    LATE_START gives the same estimate again for comparison.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = slow_steps(cell_text)
    cell_text = cell_text + "\n" + prescaler_load(cell_text) + "\n"
    code, vctrl, tuned, running = tune(header_text, cell_text, vdd, folder)
    reference, kicked, plans, step_times = kick_runs(header_text, cell_text, code, vctrl, folder,
                                                     late=placement_check, steps=steps,
                                                     period=1 / running)
    time, differential = read_differential(folder / "kick_reference")
    amplitude = float(np.max(np.abs(differential[time >= FIRST_KICK])))
    gains, step_residual, decay = node_sensitivities(folder, step_times, steps)
    isf = {name: sensitivity(reference, edges, *plans[name], amplitude)
           for name, edges in kicked.items()}
    phases, densities, swept, node_swept = frozen_noise(
        header_text, cell_text, folder, isf["early"]["frequency"],
        slow_nodes=slow_node_names(steps))
    slow = slow_part(swept, node_swept, gains, steps=steps)
    results = {name: estimate(isf[name], phases, densities, swept, slow) for name in isf}
    result, early = results["early"], isf["early"]
    report = {"pn_1mhz_dbc": result["total"],
              "offsets_hz": [float(offset) for offset in result["offsets"]],
              "pn_dbc": [float(level) for level in result["levels"]],
              "bias_pn_dbc": [float(level) for level in result["bias_levels"]],
              "without_bias_pn_dbc": [float(level) for level in result["rest_levels"]],
              "fast_1mhz_dbc": result["fast"], "baseband_1mhz_dbc": result["baseband"],
              "slow_1mhz_dbc": result["slow"], "bias_1mhz_dbc": result["bias"],
              "without_bias_1mhz_dbc": result["without_bias"],
              "white_1mhz_dbc": result["white"], "white_prompt_1mhz_dbc": result["white_prompt"],
              "white_lasting_1mhz_dbc": result["white_lasting"],
              "flicker_1mhz_dbc": result["flicker"],
              "flicker_bound_1mhz_dbc": result["flicker_bound"],
              "gamma_rms": result["gamma_rms"], "gamma_dc": result["gamma_dc"],
              "q_max": early["q_max"], "frequency_hz": early["frequency"],
              "amplitude_v": amplitude, "code": code, "vctrl": vctrl, "tuned_hz": tuned,
              "white_density": result["white_density"],
              "flicker_density": result["flicker_density"],
              "slow_share": float(np.sum(np.abs(early["responses"]["slow"]))
                                  / np.sum(np.abs(early["responses"]["step"]))),
              "slow_tau_s": early["responses"]["tau"],
              "fit_residual_rad": early["responses"]["residual"],
              "gains_hz_per_v": gains, "node_gains_hz_per_v": slow["gains"],
              "varactor_tau_s": decay,
              "step_residual_hz": step_residual,
              "node_1mhz_dbc": {node: at_offset(slow["offsets"], levels)
                                for node, levels in slow["node_levels"].items()},
              "slow_sources": sorted(slow["sources"])}
    if "late" in results:
        report["late_1mhz_dbc"] = results["late"]["total"]
        report["late_gamma_rms"] = results["late"]["gamma_rms"]
    return report


def tank_check(header_text, temperature, folder):
    """The whole method on the lossy tank, against its closed form."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reference, kicked, plans, _ = kick_runs(header_text, "", 0, 0.9, folder, TANK, steps=())
    time, differential = read_differential(folder / "kick_reference")
    amplitude = float(np.max(np.abs(differential[time >= FIRST_KICK])))
    isf = sensitivity(reference, kicked["early"], *plans["early"], amplitude)
    phases, densities, swept, _ = frozen_noise(header_text, "", folder, isf["frequency"], TANK)
    result = estimate(isf, phases, densities, swept, flicker_sources=False)
    expected = leeson_dbc(TANK_RESISTANCE, TANK_CAPACITANCE, amplitude, OFFSET, temperature)
    return result, expected, isf, amplitude


def corner_inputs(args):
    inputs = spicerun.corner_inputs(args.corner, ROOT / "build" / "pn" / args.corner)
    return inputs.name, inputs.header, inputs.cells, inputs.vdd, inputs.folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator phase noise at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tank", action="store_true",
                        help="run the method on a lossy tank of known phase noise and stop")
    args = parser.parse_args(argv)
    name, header_text, cell_text, vdd, folder = corner_inputs(args)

    if args.tank:
        temperature = float(spicerun.corners()[args.corner]["temp"]) + 273.15
        try:
            result, expected, isf, amplitude = tank_check(header_text, temperature,
                                                          folder.parent / f"tank_{name}")
        except (SpiceError, MeasureError, PnError) as error:
            print(f"tank check failed: {error}", file=sys.stderr)
            return 1
        print(f"lossy tank: {isf['frequency'] / 1e6:.1f} MHz, {amplitude:.3f} V peak, "
              f"gamma_rms {result['gamma_rms']:.4f}, gamma_dc {result['gamma_dc']:.4f}")
        print(f"tank_pn_1mhz_dbc = {result['total']:.2f}")
        print(f"tank_closed_form_dbc = {expected:.2f}")
        print(f"tank_error_db = {result['total'] - expected:.2f}")
        return 0
    try:
        result = oscillator_noise(header_text, cell_text, vdd, folder, placement_check=True)
    except (SpiceError, MeasureError, PnError, FitError) as error:
        print(f"pn bench failed: {error}", file=sys.stderr)
        return 1

    print(f"oscillator at {name}: code {result['code']}, vctrl {result['vctrl']:.3f} V, "
          f"{result['frequency_hz'] / 1e6:.1f} MHz in the kick runs, "
          f"{result['amplitude_v']:.2f} V peak differential")
    print(f"pn_1mhz_dbc = {result['pn_1mhz_dbc']:.2f}")
    print(ESTIMATE_NOTE)
    print(f"the estimate with the kicks from {EARLY_START} and from {LATE_START} of a cycle:")
    print(f"osc_noise_kick_early = {result['pn_1mhz_dbc']:.2f}")
    print(f"osc_noise_kick_late = {result['late_1mhz_dbc']:.2f}")
    print(f"pn_spread_db = {abs(result['pn_1mhz_dbc'] - result['late_1mhz_dbc']):.2f}")
    print("fast part, from the impulse sensitivity: the white noise at the carrier and the "
          "baseband noise of the devices that no slow node carries:")
    print(f"pn_fast_1mhz_dbc = {result['fast_1mhz_dbc']:.2f}")
    print(f"pn_white_1mhz_dbc = {result['white_1mhz_dbc']:.2f}")
    print("the white part from the prompt part of the kicks' response, used, and from their "
          "whole lasting step, whose slow part is not robust to the kicks' placement:")
    print(f"pn_white_prompt_1mhz_dbc = {result['white_prompt_1mhz_dbc']:.2f}")
    print(f"pn_white_lasting_1mhz_dbc = {result['white_lasting_1mhz_dbc']:.2f}")
    print(f"pn_baseband_1mhz_dbc = {result['baseband_1mhz_dbc']:.2f}")
    print("slow part, each slow node's static sensitivity times its density:")
    print(f"pn_slow_1mhz_dbc = {result['slow_1mhz_dbc']:.2f}")
    for node, level in result["node_1mhz_dbc"].items():
        label = node.split(".")[-1]
        print(f"k_{label}_mhz_per_v = {result['node_gains_hz_per_v'][node] / 1e6:.3f}")
        print(f"pn_{label}_1mhz_dbc = {level:.2f}")
    print("the supply of the pairs is an ideal source here, so only its pushing is given:")
    print(f"k_supply_mhz_per_v = {result['gains_hz_per_v']['supply'] / 1e6:.3f}")
    print(f"step_fit_residual_khz = {result['step_residual_hz'] / 1e3:.2f}")
    print("the bias block's devices alone, and the estimate without them:")
    print(f"pn_bias_1mhz_dbc = {result['bias_1mhz_dbc']:.2f}")
    print(f"pn_without_bias_1mhz_dbc = {result['without_bias_1mhz_dbc']:.2f}")
    print(f"bias_share_db_1mhz = {result['bias_1mhz_dbc'] - result['pn_1mhz_dbc']:.2f}")
    print(f"bias_adds_db = {result['pn_1mhz_dbc'] - result['without_bias_1mhz_dbc']:.2f}")
    print(f"pn_flicker_1mhz_dbc = {result['flicker_1mhz_dbc']:.2f}")
    print(f"pn_flicker_bound_1mhz_dbc = {result['flicker_bound_1mhz_dbc']:.2f}")
    print(f"gamma_rms = {result['gamma_rms']:.4f}")
    print(f"gamma_dc = {result['gamma_dc']:.4f}")
    print(f"gamma_rms_late = {result['late_gamma_rms']:.4f}")
    print(f"qmax_pc = {result['q_max'] * 1e12:.4f}")
    print("densities of the differential current into the tank, (i_p - i_n)/2, over the cycle:")
    print(f"tank_white_pa_rthz = {np.sqrt(result['white_density']) * 1e12:.3f}")
    print(f"tank_flicker_1mhz_pa_rthz = {np.sqrt(result['flicker_density']) * 1e12:.3f}")
    print("the kicks' slow response, left out of the impulse sensitivity:")
    print(f"slow_share = {result['slow_share']:.3f}")
    print(f"slow_tau_ns = {result['slow_tau_s'] * 1e9:.2f}")
    print(f"varactor_tau_ns = {result['varactor_tau_s'] * 1e9:.2f}")
    for offset, level, bias in zip(result["offsets_hz"], result["pn_dbc"], result["bias_pn_dbc"]):
        print(f"pn_dbc_at_{offset / 1e3:.0f}khz = {level:.2f}")
        print(f"pn_bias_dbc_at_{offset / 1e3:.0f}khz = {bias:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
