"""Phase-noise budget of the closed loop, integrated to an rms phase error."""

import numpy as np

from model.loop import open_loop_gain

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 32e6
MASH_ORDER = 3

# device-based figures for blocks that are not simulated for noise; each is an estimate
GAMMA = 2 / 3
PUMP_OVERDRIVE_V = 0.3
EDGE_FLOOR_DBC = -150.0
OSCILLATOR_NOISE_FACTOR = 2.0


def offsets(points=400):
    return np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), points)


def single_sided(dbc):
    """Phase spectral density in rad^2/Hz from a single-sideband figure in dBc/Hz."""
    return 2 * 10 ** (np.asarray(dbc) / 10)


def dbc(density):
    return 10 * np.log10(np.asarray(density) / 2)


def rms_degrees(frequency_hz, density):
    """Integrates a single-sided phase density over the band by trapezoids, edges interpolated."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz[0] > LOW_HZ or frequency_hz[-1] < HIGH_HZ:
        raise ValueError("the offsets do not cover the integration band")
    inside = (frequency_hz > LOW_HZ) & (frequency_hz < HIGH_HZ)
    f = np.concatenate([[LOW_HZ], frequency_hz[inside], [HIGH_HZ]])
    s = np.interp(f, frequency_hz, density)
    return float(np.degrees(np.sqrt(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f)))))


def interpolate_dbc(offsets_hz, pn_dbc, frequency_hz):
    """A measured curve on a log axis, extended at -20 dB a decade past its ends."""
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    pn_dbc = np.asarray(pn_dbc, dtype=float)
    if offsets_hz.size < 2 or offsets_hz.size != pn_dbc.size or np.any(~np.isfinite(pn_dbc)):
        raise ValueError("the oscillator's phase-noise curve is empty or malformed")
    order = np.argsort(offsets_hz)
    x, y = np.log10(offsets_hz[order]), pn_dbc[order]
    target = np.log10(frequency_hz)
    inside = np.interp(target, x, y)
    below = y[0] - 20 * (target - x[0])
    above = y[-1] - 20 * (target - x[-1])
    return np.where(target < x[0], below, np.where(target > x[-1], above, inside))


def leeson_dbc(frequency_hz, carrier_hz, swing_v, inductance_h, quality):
    """Leeson's estimate of the oscillator from its tank, used only until the pn bench's figure."""
    parallel = quality * 2 * np.pi * carrier_hz * inductance_h
    power = swing_v ** 2 / (2 * parallel)
    kt = BOLTZMANN * 300
    return 10 * np.log10(2 * OSCILLATOR_NOISE_FACTOR * kt / power
                         * (carrier_hz / (2 * quality * frequency_hz)) ** 2)


def pump_current_noise(icp_a, sink_a, reset_s, ref_hz, temperature_k):
    """Pump output noise in A^2/Hz: up and dn while the PFD pulses, the sink all the time."""
    kt = BOLTZMANN * temperature_k
    source = 4 * kt * GAMMA * 2 * icp_a / PUMP_OVERDRIVE_V
    sink = 4 * kt * GAMMA * 2 * sink_a / PUMP_OVERDRIVE_V
    duty = (reset_s + sink_a / icp_a / ref_hz) * ref_hz
    return 2 * duty * source + sink


def resistor_transfers(params, s):
    """vctrl for 1 V of noise in series with R1 and with R3, the pump's output open."""
    zc1, zc2, zc3 = 1 / (s * params.c1_f), 1 / (s * params.c2_f), 1 / (s * params.c3_f)
    z1 = params.r1_ohm + zc1
    z3 = params.r3_ohm + zc3
    rest = 1 / (1 / zc2 + 1 / z3)
    from_r1 = rest / (rest + z1) * zc3 / z3
    shunt = 1 / (1 / zc2 + 1 / z1)
    from_r3 = zc3 / (zc3 + params.r3_ohm + shunt)
    return from_r1, from_r3


def budget(params, frequency_hz, oscillator_dbc, sink_a, reset_s, temperature_k):
    """Output phase density (rad^2/Hz, single-sided) of each source."""
    s = 2j * np.pi * frequency_hz
    gain = open_loop_gain(params, frequency_hz)
    closed = np.abs(gain / (1 + gain)) ** 2
    rejection = np.abs(1 / (1 + gain)) ** 2
    n = params.ratio
    kt = BOLTZMANN * temperature_k

    pump = pump_current_noise(params.icp_a, sink_a, reset_s, params.ref_hz, temperature_k)
    pump_phase = pump * (2 * np.pi / params.icp_a) ** 2 * n ** 2 * closed

    oscillator_gain = np.abs(2 * np.pi * params.kvco_hz_per_v / s) ** 2
    from_r1, from_r3 = resistor_transfers(params, s)
    resistors = (4 * kt * params.r1_ohm * np.abs(from_r1) ** 2
                 + 4 * kt * params.r3_ohm * np.abs(from_r3) ** 2) * oscillator_gain * rejection

    edges = 2 * single_sided(EDGE_FLOOR_DBC) * n ** 2 * closed

    shaping = (2 * np.sin(np.pi * frequency_hz / params.ref_hz)) ** (2 * (MASH_ORDER - 1))
    modulator = (2 * np.pi) ** 2 / (12 * params.ref_hz) * 2 * shaping * closed

    return {"oscillator": single_sided(oscillator_dbc) * rejection,
            "pump": pump_phase,
            "filter resistors": resistors,
            "reference buffer and divider": edges,
            "modulator": modulator}


def phase_error(params, oscillator_offsets_hz, oscillator_pn_dbc, sink_a, reset_s, temperature_k):
    frequency = offsets()
    oscillator = interpolate_dbc(oscillator_offsets_hz, oscillator_pn_dbc, frequency)
    sources = budget(params, frequency, oscillator, sink_a, reset_s, temperature_k)
    total = sum(sources.values())
    by_source = {name: rms_degrees(frequency, density) for name, density in sources.items()}
    return rms_degrees(frequency, total), by_source, frequency, sources


def split_source(frequency_hz, sources, name, offsets_hz, whole_dbc, part_dbc, part_name):
    """One source split in two by the share that a part of its own curve has at each offset."""
    if name not in sources:
        raise ValueError(f"no source named {name}")
    whole = interpolate_dbc(offsets_hz, whole_dbc, frequency_hz)
    part = interpolate_dbc(offsets_hz, part_dbc, frequency_hz)
    if np.any(part > whole + 0.01):
        raise ValueError(f"the part of {name} exceeds its whole curve")
    share = np.minimum(10 ** ((part - whole) / 10), 1.0)
    split = {}
    for key, density in sources.items():
        if key == name:
            split[name] = density * (1 - share)
            split[part_name] = density * share
        else:
            split[key] = density
    return split


def part_degrees(frequency_hz, sources, name, offsets_hz, whole_dbc, part_dbc):
    """Rms phase error of the part of one source that a part of its own curve takes."""
    split = split_source(frequency_hz, sources, name, offsets_hz, whole_dbc, part_dbc, "part")
    return rms_degrees(frequency_hz, split["part"])


def write_table(path, frequency_hz, sources):
    """Offsets and each source's single-sideband level in dBc/Hz, the total last."""
    names = list(sources) + ["total"]
    columns = [frequency_hz] + [dbc(sources[name]) for name in sources]
    columns.append(dbc(sum(sources.values())))
    header = "offset_hz," + ",".join(name.replace(" ", "_") for name in names)
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="",
               fmt="%.6g")
