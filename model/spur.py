"""Fractional spurs from the real modulator sequence through the pump's charge and the loop."""

import functools
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.loop import LoopParameters

ROOT = Path(__file__).resolve().parent.parent
FRACTION_BITS = 22
SETTLE_CYCLES = 4096
RECORD_CYCLES = 16384
LOW_OFFSET_HZ = 10e3
RATIO_LINE = re.compile(r"^ratio (\d+)$")

CHANNELS_HZ = (1710.2e6, 1725.0e6, 1727.8e6, 1728.2e6, 1747.4e6, 1753.0e6, 1767.0e6, 1784.8e6)


class SpurError(RuntimeError):
    pass


@dataclass
class Pump:
    up_a: float
    dn_a: float
    sink_a: float
    reset_s: float


def command_word(channel_hz, ref_hz=64e6):
    return round(channel_hz / ref_hz * 2 ** FRACTION_BITS)


def mean_ratio(word):
    """Average ratio as the modulator makes it: the integer part it picks and the odd fraction."""
    integer = 26 if (word >> FRACTION_BITS) < 27 else 27
    fraction = (word & (2 ** FRACTION_BITS - 1)) | 1
    return integer + fraction / 2 ** FRACTION_BITS


def compile_sequence(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_mash_sequence.vvp"
    sources = [ROOT / "bench" / "model_mash_sequence.sv", ROOT / "rtl" / "esparto_mash.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SpurError(f"iverilog failed: {result.stderr.strip()}")
    return program


def read_ratios(text):
    ratios = [int(match.group(1)) for line in text.splitlines()
              if (match := RATIO_LINE.match(line.strip()))]
    if not ratios:
        raise SpurError("the modulator run printed no ratio")
    values = np.array(ratios)
    if values.min() < 23 or values.max() > 31:
        raise SpurError(f"ratio outside 23 to 31: {values.min()} to {values.max()}")
    return values


@functools.lru_cache(maxsize=16)
def modulator_sequence(program, word, cycles):
    """The RTL modulator's ratio for each divided period, from Icarus, kept for the next pump."""
    result = subprocess.run(["vvp", "-n", str(program), f"+fcw={word}", f"+cycles={cycles}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SpurError(f"the modulator run failed: {result.stderr.strip() or result.stdout[-200:]}")
    ratios = read_ratios(result.stdout)
    if ratios.size != cycles:
        raise SpurError(f"the modulator run gave {ratios.size} of {cycles} ratios")
    ratios.setflags(write=False)
    return ratios


def pump_charge(error_s, pump):
    """Net charge into the filter in one cycle; error is the divided edge less the reference."""
    late = max(error_s, 0.0)
    early = max(-error_s, 0.0)
    return pump.up_a * (late + pump.reset_s) - pump.dn_a * (early + pump.reset_s)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def cycle_map(params):
    """State change over one reference period with a constant current into the filter.

    The state is the input node, C1, vctrl (volts from the lock point) and the oscillator's
    excess phase in cycles.
    """
    r1, c1, c2, r3, c3 = params.r1_ohm, params.c1_f, params.c2_f, params.r3_ohm, params.c3_f
    a = np.array([[-1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2), 0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0, 0],
                  [1 / (r3 * c3), 0, -1 / (r3 * c3), 0],
                  [0, 0, params.kvco_hz_per_v, 0]])
    b = np.array([1 / c2, 0, 0, 0])
    period = 1 / params.ref_hz
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a * period
    augmented[:4, 4] = b * period
    exponential = expm(augmented)
    return exponential[:4, :4], exponential[:4, 4]


def simulate(params, pump, ratios, average_ratio):
    """Phase of the divided edges and of the oscillator, cycle by cycle."""
    transition, forcing = cycle_map(params)
    carrier = average_ratio * params.ref_hz
    wander = np.cumsum(ratios - average_ratio)
    lock_error = pump.sink_a / params.ref_hz / pump.up_a

    # plain floats, since numpy's call overhead on a 4 x 4 step is ten times the arithmetic
    (t00, t01, t02, t03), (t10, t11, t12, t13), (t20, t21, t22, t23), (t30, t31, t32, t33) = \
        transition.tolist()
    f0, f1, f2, f3 = (forcing * pump.sink_a).tolist()
    c2 = params.c2_f
    s0 = s1 = s2 = 0.0
    s3 = float(wander[0] - lock_error * carrier)
    errors, phase = [], []
    for drift in wander.tolist():
        error = (drift - s3) / carrier
        errors.append(error)
        phase.append(s3)
        s0 += pump_charge(error, pump) / c2
        s0, s1, s2, s3 = (t00 * s0 + t01 * s1 + t02 * s2 + t03 * s3 - f0,
                          t10 * s0 + t11 * s1 + t12 * s2 + t13 * s3 - f1,
                          t20 * s0 + t21 * s1 + t22 * s2 + t23 * s3 - f2,
                          t30 * s0 + t31 * s1 + t32 * s2 + t33 * s3 - f3)
    errors, phase = np.array(errors), np.array(phase)
    if not np.all(np.isfinite(errors)) or np.max(np.abs(errors[-RECORD_CYCLES:])) > 0.5 / params.ref_hz:
        raise SpurError("the loop did not hold lock in the spur run")
    return errors, phase


def worst_spur(phase_cycles, ref_hz, low_hz=LOW_OFFSET_HZ):
    """Largest tone of the oscillator's phase in dBc, and its offset."""
    record = phase_cycles[-RECORD_CYCLES:]
    record = 2 * np.pi * (record - np.mean(record))
    n = record.size
    index = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / n)
              + 0.14128 * np.cos(4 * np.pi * index / n) - 0.01168 * np.cos(6 * np.pi * index / n))
    spectrum = np.abs(np.fft.rfft(record * window)) * 2 / np.sum(window)
    frequency = np.fft.rfftfreq(n, 1 / ref_hz)
    band = frequency >= low_hz
    peak = np.argmax(np.where(band, spectrum, 0))
    # a tone spreads over the window's main lobe, so the lobe's bins are summed in power
    lobe = spectrum[max(peak - 2, 0):peak + 3]
    bandwidth_bins = n * np.sum(window ** 2) / np.sum(window) ** 2
    amplitude = np.sqrt(np.sum(lobe ** 2) / bandwidth_bins)
    return float(20 * np.log10(amplitude / 2)), float(frequency[peak])


def channel_spur(params, pump, program, channel_hz):
    word = command_word(channel_hz, params.ref_hz)
    ratios = modulator_sequence(program, word, SETTLE_CYCLES + RECORD_CYCLES)
    average = mean_ratio(word)
    params = LoopParameters(**{**vars(params), "ratio": average})
    _, phase = simulate(params, pump, ratios, average)
    return worst_spur(phase, params.ref_hz)
