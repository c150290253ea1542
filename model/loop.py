"""Linear phase-domain model of the synthesizer loop."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as poly

# polynomials in s are kept in units of this angular frequency, which keeps their roots well scaled
SCALE = 2 * np.pi * 1e6


@dataclass
class LoopParameters:
    kvco_hz_per_v: float
    icp_a: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    ratio: float
    ref_hz: float = 64e6

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"loop parameter {name} must be positive, not {value}")


def filter_impedance(params, s):
    """Transimpedance from the pump current to vctrl through the loaded ladder."""
    z1 = params.r1_ohm + 1 / (s * params.c1_f)
    z3 = params.r3_ohm + 1 / (s * params.c3_f)
    admittance = s * params.c2_f + 1 / z1 + 1 / z3
    return 1 / admittance / (1 + s * params.r3_ohm * params.c3_f)


def open_loop_gain(params, frequency_hz):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    pfd = params.icp_a / (2 * np.pi)
    vco = 2 * np.pi * params.kvco_hz_per_v / s
    return pfd * filter_impedance(params, s) * vco / params.ratio


def closed_loop(params, frequency_hz):
    """Output phase over reference phase, divided by N so that it is 1 in band."""
    gain = open_loop_gain(params, frequency_hz)
    return gain / (1 + gain)


def _grid(params):
    return np.logspace(2, np.log10(params.ref_hz / 2), 6000)


def _crossing(frequency, values, level):
    """First frequency where values fall through level, interpolated on a log axis."""
    below = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if below.size == 0:
        raise ValueError("no crossing inside the frequency grid")
    i = below[0]
    fraction = (values[i] - level) / (values[i] - values[i + 1])
    return float(np.exp(np.log(frequency[i]) + fraction * np.log(frequency[i + 1] / frequency[i])))


def loop_metrics(params):
    frequency = _grid(params)
    gain = open_loop_gain(params, frequency)
    closed_db = 20 * np.log10(np.abs(gain / (1 + gain)))

    # bandwidth from the last fall through -3 dB, so that peaking above it is passed over
    peak = int(np.argmax(closed_db))
    bandwidth = _crossing(frequency[peak:], closed_db[peak:], -3.0)

    magnitude_db = 20 * np.log10(np.abs(gain))
    crossover = _crossing(frequency, magnitude_db, 0.0)
    phase = np.degrees(np.angle(open_loop_gain(params, crossover)))
    return {"bandwidth_hz": bandwidth,
            "phase_margin_deg": float(180 + phase),
            "peaking_db": float(max(closed_db.max(), 0.0)),
            "crossover_hz": crossover}


def transfer_polynomials(params):
    """Numerator and denominator of the closed loop, in s / SCALE, lowest power first."""
    r1, c1, c2, r3, c3 = params.r1_ohm, params.c1_f, params.c2_f, params.r3_ohm, params.c3_f
    w = SCALE
    zero1 = np.array([1, r1 * c1 * w])
    zero3 = np.array([1, r3 * c3 * w])
    inner = poly.polyadd(poly.polyadd(c2 * poly.polymul(zero1, zero3), c1 * zero3), c3 * zero1)
    impedance_denominator = poly.polymul([0, w], inner)
    gain = params.icp_a * params.kvco_hz_per_v / params.ratio
    numerator = gain * zero1
    denominator = poly.polyadd(poly.polymul([0, w], impedance_denominator), numerator)
    return numerator, denominator


def step_response(params, times_s):
    """Closed-loop step response from the poles' residues; it settles to 1."""
    numerator, denominator = transfer_polynomials(params)
    denominator = poly.polymul(denominator, [0, 1])
    poles = poly.polyroots(denominator)
    slope = poly.polyder(denominator)
    t = np.asarray(times_s, dtype=float) * SCALE
    response = np.zeros_like(t, dtype=complex)
    for pole in poles:
        residue = poly.polyval(pole, numerator) / poly.polyval(pole, slope)
        response += residue * np.exp(pole * t)
    return np.where(t >= 0, response.real, 0.0)


def frequency_step_response(params, step_hz, times_s):
    """Target less output frequency after the target steps by step_hz at t = 0."""
    return step_hz * (1 - step_response(params, times_s))


def phase_step_response(params, step_s, times_s):
    """Reference less divided edge time after the reference steps by step_s at t = 0."""
    return step_s * (1 - step_response(params, times_s))
