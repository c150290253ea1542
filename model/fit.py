"""Block measurements at one corner and the model parameters fitted from them."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT / "bench"))

import spicerun  # noqa: E402

REFERENCE_HZ = 64e6
ICP_CODE = 5
COMPLIANCE_V = 0.45

# the pump is also measured this far past its compliance, so that a landing the tank reaches only
# just outside it is still judged there, and printed as past it, rather than dropped
OVERRUN_V = 0.1
FIT_CODES = (0, 1, 2, 4, 8, 15, 5)
SWEPT_CODES = (0, 5, 15)
KNOTS_A_SIDE = 4
MAX_KNOTS = 16

# a third of a search count over 512 cycles (3.4 MHz), so that a target the model's search places
# in one band lies in the same band on the circuit, and a landing's vctrl is off by under 20 mV
# at 60 MHz/V
TANK_RESIDUAL_HZ = 1.1e6
WINDOW_CYCLES = 256

# A tuning point is read over its last 10 ns, from 80 ns, once the varactor gates have recovered
# from the tank's start (about 20 ns a time constant at ss), and must have moved by less than this
# from the 10 ns before
SETTLED_FROM_NS = 80
SETTLED_EARLIER_NS = 70
SETTLED_MOVE_HZ = 0.1e6

# wire load at vctrl in the analog top level, outside the filter and the oscillator
VCTRL_WIRE_F = 10e-15

PUMP = re.compile(r"^pump vctrl (\S+) off (\S+) up (\S+) dn (\S+)$")
TUNING = re.compile(r"^tuning code (\d+) vctrl (\S+) hz (\S+) swing (\S+) move (\S+)$")
NO_OSCILLATION = re.compile(r"^no settled oscillation at code (\S+) vctrl (\S+)$")
PRESCALER = re.compile(r"^\.subckt esparto_prescaler (.*)$", re.I | re.M)
PRESCALER_PORTS = ["inp", "inn", "step", "mux_out", "ibias", "vdd", "vss"]

# prescaler input stages, by net
LATCHES = "abcd"
LATCH_OUTPUTS = ("aq", "aqb", "bq", "bqb", "cq", "cqb", "dq", "dqb")
LATCH_CLOCKS = {"a": ("inp", "inn"), "b": ("inn", "inp"), "c": ("aq", "aqb"), "d": ("aqb", "aq")}
CONVERTER_INPUTS = ("cqb", "dqb", "cq", "dq")
INPUT_NETS = frozenset(["inp", "inn", "ibias", "vdd", "vss", *LATCH_OUTPUTS]
                       + [f"x{latch}_{node}" for latch in LATCHES for node in "tab"])
LOAD_NETS = INPUT_NETS | {f"k{phase}_{node}" for phase in range(4) for node in "xy"}

# The schematic's sizes in um (um^2 for capacitors) are typed in, because the extraction splits
# fingers and renumbers devices, and a device count no longer tells a changed or partly selected
# cell. Transistors add gate width by model and length, resistors length and capacitors area.
# The input stages hold the bias 2 and tails 2 x 25 x 2 + 2 x 15 x 2 at 0.5 um, clock pairs
# 2 x 8 x 2 + 2 x 4 x 2 and data and hold pairs 16 x 4 at 0.15 um, and loads of 18.26 um.
INPUT_SIZES = {("sky130_fd_pr__nfet_01v8", 0.5): 162.0,
               ("sky130_fd_pr__nfet_01v8", 0.15): 112.0,
               ("sky130_fd_pr__res_high_po_0p69", None): 18.26}
LOAD_SIZES = {**INPUT_SIZES,
              ("sky130_fd_pr__cap_mim_m3_1", None): 4 * 6.0 * 6.0,
              ("sky130_fd_pr__res_xhigh_po_0p35", None): 4 * 30.0,
              ("sky130_fd_pr__pfet_01v8_lvt", 0.35): 4 * 2.0,
              ("sky130_fd_pr__nfet_01v8_lvt", 0.15): 4 * 1.0}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SPICE_SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{}]+)")
SINGLE = {"vmid": re.compile(r"^bias vmid (\S+)$"),
          "varactor": re.compile(r"^varactor farad (\S+)$"),
          "varactor_settling": re.compile(r"^varactor settling farad (\S+)$")}


class FitError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    cells: str
    folder: Path


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"not a number: {text!r}") from None
    if not np.isfinite(value):
        raise FitError(f"not a finite number: {text!r}")
    return value


def single_value(log, name):
    values = [number(match.group(1)) for line in log.splitlines()
              if (match := SINGLE[name].match(line.strip()))]
    if len(values) != 1:
        raise FitError(f"expected one {name} line, found {len(values)}")
    return values[0]


# pump

def pump_points(log):
    """(vctrl, up, dn, sink) in amperes from the held-output operating points."""
    points = []
    for line in log.splitlines():
        match = PUMP.match(line.strip())
        if match:
            vctrl, off, up, dn = (number(text) for text in match.groups())
            points.append((vctrl, up - off, off - dn, -off))
    if len(points) < 2:
        raise FitError(f"{len(points)} pump points in the log")
    points.sort()
    for vctrl, up, dn, _ in points:
        if up <= 0 or dn <= 0:
            raise FitError(f"pump at {vctrl} V gives up {up:.3g} A and dn {dn:.3g} A")
    return np.array(points)


def pump_at(points, vctrl):
    """Up, dn and sink current at vctrl, interpolated between the measured points."""
    if not points[0, 0] - 1e-6 <= vctrl <= points[-1, 0] + 1e-6:
        raise FitError(f"vctrl {vctrl:.3f} V lies outside the pump's measured "
                       f"{points[0, 0]:.2f} to {points[-1, 0]:.2f} V")
    return tuple(float(np.interp(vctrl, points[:, 0], points[:, column])) for column in (1, 2, 3))


# filter

def fit_filter(frequency, v_in, v_c1, v_vctrl):
    """R1, C1, C2, R3, C3 from the node voltages for 1 A into the filter's input.

    Kirchhoff at the input is linear in the three capacitors and a shunt conductance, and each
    resistor then follows from the voltage across it and the current in its capacitor.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    columns = [1j * omega * v_in, 1j * omega * v_c1, 1j * omega * v_vctrl, v_in]
    matrix = np.column_stack(columns)
    rows = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([np.ones(omega.size), np.zeros(omega.size)])
    (c2, c1, c3, conductance), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if min(c1, c2, c3) <= 0:
        raise FitError(f"filter capacitors fit to {c1:.3g}, {c2:.3g}, {c3:.3g} F")
    r1 = np.median(((v_in - v_c1) / (1j * omega * c1 * v_c1)).real)
    r3 = np.median(((v_in - v_vctrl) / (1j * omega * c3 * v_vctrl)).real)
    if r1 <= 0 or r3 <= 0:
        raise FitError(f"filter resistors fit to {r1:.3g} and {r3:.3g} ohm")
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": float(r3),
            "c3_f": float(c3), "shunt_s": float(conductance)}


def read_filter_wave(path):
    """Frequency and complex node voltages from the deck's wrdata table."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise FitError(f"filter table {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 7 or table.shape[0] < 10:
        raise FitError(f"filter table {path} has shape {table.shape}")
    frequency = table[:, 0]
    voltages = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(3)]
    return frequency, voltages


# pfd and bias

def settling_time(time, wave, final, tolerance, start):
    """Last time after start that wave lies outside final +- tolerance, from start."""
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise FitError("the wave has not settled by the end of the run")
    return float(time[outside[-1] + 1] - start)


# oscillator tank

def tuning_points(log):
    """(code, vctrl, frequency) of each point, which must have settled."""
    points = []
    for line in log.splitlines():
        line = line.strip()
        if NO_OSCILLATION.match(line):
            raise FitError(line)
        match = TUNING.match(line)
        if match:
            code, vctrl, hz, _, move = match.groups()
            if abs(number(move)) >= SETTLED_MOVE_HZ:
                raise FitError(f"code {code} at {number(vctrl):.3f} V moved by "
                               f"{number(move) / 1e6:+.3f} MHz over its last 10 ns, not under "
                               f"{SETTLED_MOVE_HZ / 1e6:.1f} MHz")
            points.append((int(code), number(vctrl), number(hz)))
    return points


def worst_move(log):
    """Largest move of a tuning point over its last 10 ns, in Hz."""
    moves = [abs(number(match.group(5))) for line in log.splitlines()
             if (match := TUNING.match(line.strip()))]
    if not moves:
        raise FitError("no tuning point in the log")
    return max(moves)


def spline_slopes(x, y):
    """Slopes of a not-a-knot cubic spline through the points, limited so that each piece stays
    monotone where the points are (Hyman's filter). Three points give the parabola's slopes."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise FitError(f"spline knots {x.tolist()} are not rising")
    h = np.diff(x)
    delta = np.diff(y) / h
    n = x.size
    if n == 2:
        return np.full(2, delta[0])
    matrix = np.zeros((n, n))
    target = np.zeros(n)
    for i in range(1, n - 1):
        matrix[i, i - 1:i + 2] = (h[i], 2 * (h[i - 1] + h[i]), h[i - 1])
        target[i] = 3 * (h[i] * delta[i - 1] + h[i - 1] * delta[i])
    if n == 3:
        # the parabola through three points
        matrix[0, :2] = (1.0, 1.0)
        target[0] = 2 * delta[0]
        matrix[-1, -2:] = (1.0, 1.0)
        target[-1] = 2 * delta[-1]
    else:
        matrix[0, :2] = (h[1], h[0] + h[1])
        target[0] = ((h[0] + 2 * (h[0] + h[1])) * h[1] * delta[0] + h[0] ** 2 * delta[1]) / (h[0] + h[1])
        matrix[-1, -2:] = (h[-1] + h[-2], h[-2])
        target[-1] = (h[-1] ** 2 * delta[-2]
                      + (2 * (h[-2] + h[-1]) + h[-1]) * h[-2] * delta[-1]) / (h[-2] + h[-1])
    slopes = np.linalg.solve(matrix, target)

    for i in range(n):
        near = delta[max(i - 1, 0):i + 1]
        sign = np.sign(near[0])
        if sign == 0 or np.any(np.sign(near) != sign):
            slopes[i] = 0.0
        else:
            slopes[i] = sign * min(max(sign * slopes[i], 0.0), 3 * np.min(sign * near))
    return slopes


def hermite(x, y, slopes, at, derivative=False):
    """Piecewise cubic through (x, y) with the given slopes, straight past either end."""
    x, y, slopes = (np.asarray(a, dtype=float) for a in (x, y, slopes))
    at = np.asarray(at, dtype=float)
    below, above = at < x[0], at > x[-1]
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    h = x[k + 1] - x[k]
    t = np.clip((at - x[k]) / h, 0.0, 1.0)
    if derivative:
        inside = ((6 * t ** 2 - 6 * t) * (y[k] - y[k + 1]) / h
                  + (3 * t ** 2 - 4 * t + 1) * slopes[k] + (3 * t ** 2 - 2 * t) * slopes[k + 1])
        return np.where(below, slopes[0], np.where(above, slopes[-1], inside))
    inside = ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[k]
              + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * slopes[k + 1])
    return np.where(below, y[0] + slopes[0] * (at - x[0]),
                    np.where(above, y[-1] + slopes[-1] * (at - x[-1]), inside))


class Curves:
    """Each code's tuning curve: a piecewise cubic through its frequencies at the knots, with the
    slopes given there, monotone between knots. The parameter file and the SystemVerilog
    oscillator carry the same knots and slopes."""

    def __init__(self, values):
        count = int(values["tune_knots"])
        if not 2 <= count <= MAX_KNOTS:
            raise FitError(f"{count} tuning knots, not 2 to {MAX_KNOTS}")
        self.voltages = tuple(values[f"tune_v{k}"] for k in range(count))
        self.nodes = [[values[f"f_v{k}_hz_c{code}"] for k in range(count)] for code in range(16)]
        self.slopes = [[values[f"g_v{k}_hz_per_v_c{code}"] for k in range(count)]
                       for code in range(16)]
        if np.any(np.diff(self.voltages) <= 0):
            raise FitError(f"tuning knots {self.voltages} are not rising")

    def frequency(self, code, vctrl):
        return float(hermite(self.voltages, self.nodes[code], self.slopes[code], vctrl))

    def gain(self, code, vctrl):
        return float(hermite(self.voltages, self.nodes[code], self.slopes[code], vctrl, True))

    def control_for(self, code, target_hz, low, high):
        """vctrl that puts code on target_hz, by bisection between low and high on the rising
        stretch of the curve around the middle knot. Past a peak the loop's gain turns negative,
        so the loop cannot hold the code there."""
        grid = np.linspace(low, high, 401)
        rising = np.diff(hermite(self.voltages, self.nodes[code], self.slopes[code], grid)) > 0
        middle = int(np.clip(np.searchsorted(grid, self.voltages[len(self.voltages) // 2]), 1,
                             grid.size - 1)) - 1
        if rising[middle]:
            falling = np.nonzero(~rising)[0]
            above = falling[falling > middle]
            below = falling[falling < middle]
            high = grid[above[0]] if above.size else high
            low = grid[below[-1] + 1] if below.size else low
        f_low, f_high = self.frequency(code, low), self.frequency(code, high)
        if not f_low <= target_hz <= f_high:
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(code, middle) < target_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2


@dataclass
class Tank(Curves):
    """1 / (2 pi f)^2 = L (C0 + bank(K) + Cvar(v, K)), each term kept as its product with L.

    The swing falls as the bank grows, and the mean capacitance of the varactors and the bank's
    switches moves with it, so 1 / (2 pi f)^2 bends upward in the bank: a square term at vmid,
    and at each knot voltage a varactor change from vmid of d + e bank(K) + h bank(K)^2. Between
    the knots each code follows a monotone cubic through its own frequencies there.
    """
    base_s2: float
    bits_s2: tuple
    voltages: tuple
    offset_s2: tuple
    slope: tuple
    bank_curve: float = 0.0
    change_curve: tuple = None

    def __post_init__(self):
        if self.change_curve is None:
            self.change_curve = (0.0,) * len(self.voltages)
        if not len(self.voltages) == len(self.offset_s2) == len(self.slope) == len(self.change_curve):
            raise FitError("the tank's knot terms differ in length")
        self.nodes, self.slopes = [], []
        for code in range(16):
            bank = self.bank(code)
            inverse = (self.base_s2 + bank + self.bank_curve * bank ** 2 + np.asarray(self.offset_s2)
                       + np.asarray(self.slope) * bank + np.asarray(self.change_curve) * bank ** 2)
            if np.any(inverse <= 0):
                raise FitError(f"code {code} has no positive tank at every knot")
            nodes = 1 / (2 * np.pi * np.sqrt(inverse))
            self.nodes.append(nodes.tolist())
            self.slopes.append(spline_slopes(self.voltages, nodes).tolist())

    def bank(self, code):
        return sum(value for bit, value in enumerate(self.bits_s2) if (code >> bit) & 1)


def fit_bank(codes, inverse):
    """Base, bits and square term from the codes at vmid, by linear fits repeated until the square
    term's bank stops moving. Values are scaled to code 0 first, since the square of a bank near
    1e-21 s^2 is lost in a least-squares fit beside the base."""
    rows = np.array([[1.0] + [float((code >> bit) & 1) for bit in range(4)] for code in codes])
    if len(codes) < 6 or np.linalg.matrix_rank(rows) < 5:
        raise FitError("the codes measured at vmid do not separate the bank bits and the bend")
    scale = max(inverse)
    target = np.array(inverse) / scale
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    curve = 0.0
    for _ in range(100):
        bank = rows[:, 1:] @ solution[1:]
        extended, *_ = np.linalg.lstsq(np.column_stack([rows, bank ** 2]), target, rcond=None)
        moved = np.max(np.abs(extended[1:5] - solution[1:]))
        solution, curve = extended[:5], float(extended[5])
        if moved < 1e-12:
            break
    else:
        raise FitError("the bank's square term did not settle")
    return float(solution[0] * scale), tuple(float(b * scale) for b in solution[1:]), curve / scale


def fit_tank(points, voltages, swept=SWEPT_CODES):
    """Bank from the points at vmid, then the varactor's change at each other knot voltage from
    the swept codes; voltages are the rising knots, vmid among them. Points off the knots or of
    other codes off vmid only check the fit. Returns the tank and its worst miss in Hz."""
    rounded = [round(v, 3) for v in voltages]
    inverse = {(code, round(v, 3)): 1 / (2 * np.pi * hz) ** 2 for code, v, hz in points}
    vmids = [v for v in rounded if sum(1 for code, at in inverse if at == v) >= 6]
    if len(vmids) != 1:
        raise FitError(f"{len(vmids)} knots carry the bank's codes, not one")
    vmid = vmids[0]
    at_vmid = sorted(code for code, v in inverse if v == vmid)
    base, bits, bank_curve = fit_bank(at_vmid, [inverse[(code, vmid)] for code in at_vmid])
    bank = [sum(b for bit, b in enumerate(bits) if (code >> bit) & 1) for code in swept]

    terms = []
    for v in rounded:
        if v == vmid:
            terms.append((0.0, 0.0, 0.0))
            continue
        try:
            change = [inverse[(code, v)] - inverse[(code, vmid)] for code in swept]
        except KeyError as missing:
            raise FitError(f"tuning point {missing} was not measured") from None
        unit = max(bank)
        coefficients = np.polyfit(np.array(bank) / unit, change, min(len(swept) - 1, 2))[::-1]
        offset, slope, curve = list(coefficients) + [0.0] * (3 - coefficients.size)
        terms.append((float(offset), float(slope / unit), float(curve / unit ** 2)))
    offsets, slopes, curves = (tuple(term[i] for term in terms) for i in range(3))
    tank = Tank(base, bits, tuple(rounded), offsets, slopes, bank_curve, curves)
    misses = [tank.frequency(code, v) - hz for code, v, hz in points]
    return tank, float(np.max(np.abs(misses)))


def tuning_voltages(vmid):
    """Knots from the pump's overrun below its compliance to as far above vmid, vmid among them.
    They are spaced as a sine, closest at the ends, where the curve bends sharply into its knee
    (and at ss peaks about 60 mV past the compliance), and widest around vmid."""
    span = vmid - (COMPLIANCE_V - OVERRUN_V)
    return tuple(round(float(vmid + span * np.sin(np.pi / 2 * k / KNOTS_A_SIDE)), 3)
                 for k in range(-KNOTS_A_SIDE, KNOTS_A_SIDE + 1))


def tank_points_wanted(vdd, vmid):
    voltages = tuning_voltages(vmid)
    last = FIT_CODES[-1]
    wanted = [(code, round(vmid, 3)) for code in FIT_CODES[:-1]]
    wanted += [(code, v) for code in SWEPT_CODES for v in voltages if v != round(vmid, 3)]
    # the varactor's charge is taken at the last point, so a mid-band code at vmid comes last
    wanted.append((last, round(vmid, 3)))
    return voltages, wanted


# oscillator load

def prescaler_input(cells):
    """The prescaler's bias and its two CML divide-by-2 stages, taken from the cell's netlist as a
    subcircuit of their own with the ports inp, inn, ibias, vdd and vss."""
    return prescaler_part(cells, INPUT_NETS, INPUT_SIZES, "esparto_prescaler_input", False)


def prescaler_load(cells):
    """The input stages with each converter's coupling capacitor, feedback resistor and first
    inverter, which load the quadrature latches as the whole cell does."""
    return prescaler_part(cells, LOAD_NETS, LOAD_SIZES, "esparto_prescaler_load", True)


@dataclass
class Element:
    name: str
    nets: tuple
    model: str
    parameters: dict
    line: str


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise FitError(f"not a number: {text!r}")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SPICE_SCALES[scale]


def parse_element(line):
    """A device (name, nets, model, parameters) or a capacitor (name, two nets, value)."""
    split = re.search(r"\s\w+\s*=", line)
    head, tail = (line[:split.start()], line[split.start():]) if split else (line, "")
    if PARAMETER.sub("", tail).strip():
        raise FitError(f"unreadable parameters in the prescaler line {line!r}")
    parameters = {name.lower(): value for name, value in PARAMETER.findall(tail)}
    tokens = head.lower().split()
    if tokens[0].startswith("x") and len(tokens) >= 3:
        return Element(tokens[0], tuple(tokens[1:-1]), tokens[-1], parameters, line)
    if tokens[0].startswith("c") and len(tokens) == 4:
        if not np.isfinite(spice_number(tokens[3])):
            raise FitError(f"capacitor value in the prescaler line {line!r}")
        return Element(tokens[0], tuple(tokens[1:3]), "", parameters, line)
    raise FitError(f"the prescaler line {line!r} is neither a device nor a capacitor")


def prescaler_elements(cells):
    match = PRESCALER.search(cells)
    if not match:
        raise FitError("no esparto_prescaler subcircuit in the cell netlists")
    ports = [port.lower() for port in match.group(1).split()]
    if ports != PRESCALER_PORTS:
        raise FitError(f"esparto_prescaler has the ports {' '.join(ports)}")
    body = re.split(r"^\.ends\b", cells[match.end():], maxsplit=1, flags=re.I | re.M)
    if len(body) != 2:
        raise FitError("the esparto_prescaler subcircuit has no .ends")
    elements = []
    for line in re.sub(r"\n\+\s*", " ", body[0]).splitlines():
        line = line.strip()
        if line and not line.startswith("*"):
            elements.append(parse_element(line))
    return elements


def parameter(element, name, default=None):
    text = element.parameters.get(name)
    if text is None:
        if default is None:
            raise FitError(f"{element.name} ({element.model}) has no {name}")
        return default
    return spice_number(text)


def device_size(element):
    """Kind and size: gate width for a transistor's model and length, length for a resistor and
    area for a capacitor, each times the instance multiplier m."""
    model = element.model
    count = parameter(element, "m", 1.0)
    if "fet" in model:
        return (model, round(parameter(element, "l"), 4)), parameter(element, "w") * count
    if "res" in model:
        return (model, None), parameter(element, "l") * count
    if "cap" in model:
        return (model, None), parameter(element, "w") * parameter(element, "l") * count
    raise FitError(f"{element.name} is a {model}, which the prescaler's input stages do not hold")


def prescaler_part(cells, nets, sizes, name, converters):
    """Devices whose terminals all lie in nets, or in extraction-internal nets on which every
    device has its other terminals in nets (a resistor drawn as strips joined in metal, say)."""
    elements = prescaler_elements(cells)
    devices = [element for element in elements if element.model]
    touching = {}
    for device in devices:
        for net in set(device.nets):
            touching.setdefault(net, []).append(device)
    internal = {net for net, near in touching.items()
                if net not in nets and net not in PRESCALER_PORTS
                and all(set(device.nets) - {net} <= nets for device in near)}
    selected = nets | internal
    chosen = [device for device in devices if set(device.nets) <= selected]
    check_part(chosen, nets, sizes, converters)

    lines = [device.line for device in chosen]
    for capacitor in elements:
        # a neighbour outside the part is taken as quiet, so its capacitance goes to vss
        ends = [net if net in selected else "vss" for net in capacitor.nets]
        if capacitor.model or ends[0] == ends[1]:
            continue
        label, *texts, rest = capacitor.line.split(None, 3)
        texts = [text if net in selected else "vss" for text, net in zip(texts, capacitor.nets)]
        lines.append(" ".join([label, *texts, rest]))
    return "\n".join([f".subckt {name} inp inn ibias vdd vss"] + lines + [f".ends {name}"])


def check_part(chosen, nets, sizes, converters):
    """Every listed net carries a device, every latch its clock pair, every converter its coupling
    capacitor, feedback resistor and first inverter, and the sizes add up to the schematic's."""
    carried = {net for device in chosen for net in device.nets}
    bare = sorted(nets - carried)
    if bare:
        raise FitError(f"no device of the prescaler's input stages on {', '.join(bare)}")

    def transistor(kind, gate, ends):
        return any(kind in device.model and len(device.nets) == 4 and device.nets[1] == gate
                   and {device.nets[0], device.nets[2]} == set(ends) for device in chosen)

    for latch, gates in LATCH_CLOCKS.items():
        for side, gate in zip("ab", gates):
            if not transistor("nfet", gate, (f"x{latch}_{side}", f"x{latch}_t")):
                raise FitError(f"latch {latch} has no clock transistor from {gate} "
                               f"to x{latch}_{side}")

    if converters:
        resistors = {}

        def root(net):
            while resistors.get(net, net) != net:
                net = resistors[net]
            return net

        for device in chosen:
            if "res" in device.model:
                resistors[root(device.nets[0])] = root(device.nets[1])
        for phase, source in enumerate(CONVERTER_INPUTS):
            x, y = f"k{phase}_x", f"k{phase}_y"
            if not any("cap" in device.model and set(device.nets[:2]) == {x, source}
                       for device in chosen):
                raise FitError(f"converter {phase} has no coupling capacitor from {source}")
            if root(x) != root(y):
                raise FitError(f"converter {phase} has no feedback resistor from {x} to {y}")
            if not (transistor("pfet", x, (y, "vdd")) and transistor("nfet", x, (y, "vss"))):
                raise FitError(f"converter {phase} has no first inverter from {x} to {y}")

    totals = {}
    for device in chosen:
        kind, size = device_size(device)
        totals[kind] = totals.get(kind, 0.0) + size
    for kind in sorted(set(totals) | set(sizes), key=str):
        found, wanted = totals.get(kind, 0.0), sizes.get(kind, 0.0)
        if not np.isclose(found, wanted, rtol=1e-6, atol=1e-6):
            model, length = kind
            at = f" at {length} um" if length else ""
            raise FitError(f"{model}{at} adds up to {found:.4g} in the prescaler's input stages, "
                           f"not the schematic's {wanted:.4g}")


# parameter file

KNOTS = 2 * KNOTS_A_SIDE + 1
NAMES = (["corner", "vdd_v", "vmid_v", "ref_hz"]
         + [f"f_{level}_hz_c{code}" for code in range(16) for level in ("low", "mid", "high")]
         + ["tune_knots"] + [f"tune_v{k}" for k in range(KNOTS)]
         + [f"{kind}_v{k}_{unit}_c{code}" for code in range(16) for k in range(KNOTS)
            for kind, unit in (("f", "hz"), ("g", "hz_per_v"))]
         + ["icp_lsb_a", "icp_code", "sink_a", "mismatch", "r1_ohm", "c1_f", "c2_f", "r3_ohm",
            "c3_f", "reset_s", "bias_start_s", "bias_bypass_start_s"])


def write_parameters(path, values, command):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# generated by {command}"]
    for name in NAMES:
        value = values[name]
        if isinstance(value, str):
            lines.append(f"{name} {value}")
        else:
            # curves to 1 Hz, so that the oscillator model meets its own knots
            lines.append(f"{name} {value:.{10 if name[:2] in ('f_', 'g_') else 6}g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 2:
            raise FitError(f"parameter line {line!r} is not a name and a value")
        name, text = parts
        values[name] = text if name == "corner" else number(text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    return values


# measurement runs

def code_levels(code, vdd, prefix):
    return {f"{prefix}{bit}": f"{vdd * ((code >> bit) & 1):.3f}" for bit in range(4)}


def run_deck(corner, deck, name, substitutions):
    text = spicerun.compose(ROOT / "bench" / deck, corner.header, corner.cells, substitutions)
    _, log = spicerun.run(text, corner.folder, name)
    return log


def measure(corner):
    """Runs the three block decks at the corner and returns the parameter set and a report."""
    vdd = corner.vdd
    icp = code_levels(ICP_CODE, vdd, "ICP")
    vmid_guess = vdd / 2
    pump_grid = [COMPLIANCE_V - OVERRUN_V, COMPLIANCE_V, vmid_guess - 0.25, vmid_guess,
                 vmid_guess + 0.25, vdd - COMPLIANCE_V, vdd - COMPLIANCE_V + OVERRUN_V]
    filter_wave = corner.folder / "filter.txt"
    bias_wave = corner.folder / "bias.txt"

    log = run_deck(corner, "model_pump.sp", "pump",
                   dict(icp, PUMP_POINTS=" ".join(f"{v:.4f}" for v in pump_grid),
                        FILTER_WAVE=filter_wave))
    vmid = single_value(log, "vmid")
    pump = pump_points(log)
    ladder = fit_filter(*(lambda f, v: (f, *v))(*read_filter_wave(filter_wave)))

    log = run_deck(corner, "model_pfd.sp", "pfd", dict(icp, BIAS_WAVE=bias_wave))
    reset = re.search(r"^pfd reset (\S+)$", log, re.M)
    if not reset:
        raise FitError("the pfd run gave no reset pulse")
    reset_s = number(reset.group(1))
    if not 20e-12 < reset_s < 2e-9:
        raise FitError(f"pfd reset pulse of {reset_s:.3g} s")
    table = np.loadtxt(bias_wave, skiprows=1)
    final = table[-1, 2]
    bias_s = settling_time(table[:, 0], table[:, 1], final, 0.01 * abs(final), 5e-9)

    voltages, wanted = tank_points_wanted(vdd, vmid)
    log = run_tuning(corner, wanted, "vco", loads=True)
    measured = [(code, round(v, 3), hz) for code, v, hz in tuning_points(log)]
    if len(measured) != len(wanted):
        raise FitError(f"{len(measured)} of {len(wanted)} tuning points came back")
    tank, residual = fit_tank(measured, voltages)
    varactor = single_value(log, "varactor") + single_value(log, "varactor_settling")
    tail_tau = tail_time_constant(log)
    bypass_tau = tail_time_constant(log, "bypass")

    up, dn, sink = pump_at(pump, vmid)
    values = {"corner": corner.name, "vdd_v": vdd, "vmid_v": vmid, "ref_hz": REFERENCE_HZ,
              "icp_lsb_a": (up + dn) / 2 / ICP_CODE, "icp_code": ICP_CODE, "sink_a": sink,
              "mismatch": (up - dn) / dn, "r1_ohm": ladder["r1_ohm"], "c1_f": ladder["c1_f"],
              "c2_f": ladder["c2_f"], "r3_ohm": ladder["r3_ohm"],
              "c3_f": ladder["c3_f"] + varactor + VCTRL_WIRE_F, "reset_s": reset_s,
              "bias_start_s": bias_s + 5 * tail_tau, "bias_bypass_start_s": bias_s + 5 * bypass_tau}
    values.update(curve_values(tank, vmid, vdd))
    report = {"tank": tank, "voltages": voltages, "pump": pump, "ladder": ladder,
              "varactor_f": varactor, "tank_residual_hz": residual,
              "measured": measured, "bias_s": bias_s,
              "tail_tau_s": tail_tau, "bypass_tau_s": bypass_tau, "swing_v": tank_swing(log),
              "settled_move_hz": worst_move(log)}
    if residual > TANK_RESIDUAL_HZ:
        code, v, hz = max(measured, key=lambda point: abs(tank.frequency(*point[:2]) - point[2]))
        raise FitError(f"the tank fit misses code {code} at {v:.3f} V by "
                       f"{(tank.frequency(code, v) - hz) / 1e6:+.2f} MHz, over "
                       f"{TANK_RESIDUAL_HZ / 1e6:.1f} MHz")
    return values, report


def curve_values(tank, vmid, vdd):
    """Each code's knots and slopes, and its frequency at the compliance ends and vmid."""
    values = {"tune_knots": len(tank.voltages)}
    for k, v in enumerate(tank.voltages):
        values[f"tune_v{k}"] = v
    for code in range(16):
        for level, v in zip(("low", "mid", "high"), (COMPLIANCE_V, vmid, vdd - COMPLIANCE_V)):
            values[f"f_{level}_hz_c{code}"] = tank.frequency(code, v)
        for k in range(len(tank.voltages)):
            values[f"f_v{k}_hz_c{code}"] = tank.nodes[code][k]
            values[f"g_v{k}_hz_per_v_c{code}"] = tank.slopes[code][k]
    return values


def run_tuning(corner, wanted, name, loads=False):
    """Oscillator frequency at each (code, vctrl); loads adds the varactors' charge and the tail
    filter's corner, taken at the last point."""
    points = " ".join(f"{10000 * code + round(v * 1000)}" for code, v in wanted)
    # two windows of 14 cycles from 70 and 80 ns, which end by 91 ns down to 1.48 GHz; the
    # varactors' charge is read over the first 15 ns, where the gates still follow the tank
    return run_deck(corner, "model_vco.sp", name,
                    {"POINTS": points, "FROM": f"{SETTLED_EARLIER_NS}n",
                     "LAST": f"{SETTLED_FROM_NS}n", "CYCLES": 15, "STOP": "92n",
                     "CHARGE_END": "15n", "LOADS": int(loads),
                     "PRESCALER_INPUT": prescaler_input(corner.cells)})


def check_tank(corner, tank, wanted):
    """Runs the oscillator at points the fit did not use: (code, vctrl, measured, fitted)."""
    log = run_tuning(corner, wanted, "vco_check")
    measured = tuning_points(log)
    if len(measured) != len(wanted):
        raise FitError(f"{len(measured)} of {len(wanted)} check points came back")
    return [(code, v, hz, tank.frequency(code, v)) for code, v, hz in measured]


def tank_swing(log):
    """Differential peak swing of each tuning point, for the oscillator's noise estimate."""
    swings = [number(match.group(4)) for line in log.splitlines()
              if (match := TUNING.match(line.strip()))]
    if not swings:
        raise FitError("no tuning swing in the log")
    return float(np.median(swings))


def tail_time_constant(log, state="filter"):
    """The tail filter's time constant in circuit (state "filter") or bypassed ("bypass")."""
    match = re.search(rf"^tail {state} seconds (\S+)$", log, re.M)
    if not match:
        raise FitError(f"the oscillator run gave no tail {state} time constant")
    return number(match.group(1))
