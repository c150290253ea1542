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
FIT_CODES = (0, 1, 2, 4, 8, 15, 7)
SWEPT_CODES = (0, 7, 15)
CHECK_CODE = 11

# a third of a search count (6.8 MHz), so that a target the model's search places in one band
# lies in the same band on the circuit, and a landing's vctrl is off by under 35 mV at 60 MHz/V
TANK_RESIDUAL_HZ = 2e6
WINDOW_CYCLES = 256

# wire load at vctrl in the analog top level, outside the filter and the oscillator
VCTRL_WIRE_F = 10e-15

PUMP = re.compile(r"^pump vctrl (\S+) off (\S+) up (\S+) dn (\S+)$")
TUNING = re.compile(r"^tuning code (\d+) vctrl (\S+) hz (\S+) swing (\S+)$")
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
    points = []
    for line in log.splitlines():
        line = line.strip()
        if NO_OSCILLATION.match(line):
            raise FitError(line)
        match = TUNING.match(line)
        if match:
            code, vctrl, hz, _ = match.groups()
            points.append((int(code), number(vctrl), number(hz)))
    return points


@dataclass
class Tank:
    """1 / (2 pi f)^2 = L (C0 + bank(K) + Cvar(v, K)), each term kept as its product with L.

    The swing falls as the bank grows, and the mean capacitance of the varactors and the bank's
    switches moves with it, so 1 / (2 pi f)^2 bends upward in the bank: a square term at vmid,
    and a varactor change from vmid of d(v) + e(v) bank(K) + h(v) bank(K)^2.
    """
    base_s2: float
    bits_s2: tuple
    voltages: tuple
    offset_s2: tuple
    slope: tuple
    bank_curve: float = 0.0
    change_curve: tuple = (0.0, 0.0, 0.0)

    def bank(self, code):
        return sum(value for bit, value in enumerate(self.bits_s2) if (code >> bit) & 1)

    def frequency(self, code, vctrl):
        offset = np.polyval(np.polyfit(self.voltages, self.offset_s2, 2), vctrl)
        slope = np.polyval(np.polyfit(self.voltages, self.slope, 2), vctrl)
        curve = np.polyval(np.polyfit(self.voltages, self.change_curve, 2), vctrl)
        bank = self.bank(code)
        inverse = (self.base_s2 + bank + self.bank_curve * bank ** 2
                   + offset + slope * bank + curve * bank ** 2)
        return 1 / (2 * np.pi * np.sqrt(inverse))

    def gain(self, code, vctrl, delta=1e-3):
        return (self.frequency(code, vctrl + delta) - self.frequency(code, vctrl - delta)) / (2 * delta)

    def control_for(self, code, target_hz, low, high):
        """vctrl that puts code on target_hz, by bisection between low and high."""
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


class Curves(Tank):
    """Each code's frequency through its three points in the parameter file, quadratic in vctrl."""

    def __init__(self, values):
        vmid, vdd = values["vmid_v"], values["vdd_v"]
        self.voltages = (COMPLIANCE_V, vmid, vdd - COMPLIANCE_V)
        self.table = [[values[f"f_{level}_hz_c{code}"] for level in ("low", "mid", "high")]
                      for code in range(16)]

    def frequency(self, code, vctrl):
        return float(np.polyval(np.polyfit(self.voltages, self.table[code], 2), vctrl))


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
    """Bank from the points at vmid, then the varactor's change at each other voltage from the
    swept codes; voltages are (low, vmid, high). Points of other codes off vmid only check the
    fit. Returns the tank and its worst miss in Hz."""
    low, vmid, high = voltages
    inverse = {(code, round(v, 3)): 1 / (2 * np.pi * hz) ** 2 for code, v, hz in points}
    at_vmid = sorted(code for code, v in inverse if v == round(vmid, 3))
    base, bits, bank_curve = fit_bank(at_vmid, [inverse[(code, round(vmid, 3))] for code in at_vmid])
    bank = [sum(b for bit, b in enumerate(bits) if (code >> bit) & 1) for code in swept]

    terms = {}
    for v in (low, high):
        try:
            change = [inverse[(code, round(v, 3))] - inverse[(code, round(vmid, 3))]
                      for code in swept]
        except KeyError as missing:
            raise FitError(f"tuning point {missing} was not measured") from None
        unit = max(bank)
        coefficients = np.polyfit(np.array(bank) / unit, change, min(len(swept) - 1, 2))[::-1]
        offset, slope, curve = list(coefficients) + [0.0] * (3 - coefficients.size)
        terms[v] = (float(offset), float(slope / unit), float(curve / unit ** 2))
    tank = Tank(base, bits, (low, vmid, high), (terms[low][0], 0.0, terms[high][0]),
                (terms[low][1], 0.0, terms[high][1]), bank_curve,
                (terms[low][2], 0.0, terms[high][2]))
    misses = [tank.frequency(code, v) - hz for code, v, hz in points]
    return tank, float(np.max(np.abs(misses)))


def tank_points_wanted(vdd, vmid):
    voltages = (COMPLIANCE_V, vmid, vdd - COMPLIANCE_V)
    last = FIT_CODES[-1]
    wanted = [(code, vmid) for code in FIT_CODES[:-1]]
    wanted += [(code, v) for code in SWEPT_CODES + (CHECK_CODE,) for v in (voltages[0], voltages[2])]
    # the varactor's charge is taken at the last point, so a mid-band code at vmid comes last
    wanted.append((last, vmid))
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

NAMES = (["corner", "vdd_v", "vmid_v", "ref_hz"]
         + [f"f_{level}_hz_c{code}" for code in range(16) for level in ("low", "mid", "high")]
         + ["icp_lsb_a", "icp_code", "sink_a", "mismatch", "r1_ohm", "c1_f", "c2_f", "r3_ohm",
            "c3_f", "reset_s", "bias_start_s"])


def write_parameters(path, values, command):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# generated by {command}"]
    for name in NAMES:
        value = values[name]
        lines.append(f"{name} {value}" if isinstance(value, str) else f"{name} {value:.6g}")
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
    rounded = tuple(round(v, 3) for v in voltages)
    points = " ".join(f"{10000 * code + round(v * 1000)}" for code, v in wanted)
    log = run_deck(corner, "model_vco.sp", "vco",
                   {"POINTS": points, "FROM": "6n", "CYCLES": 11, "STOP": "15n",
                    "PRESCALER_INPUT": prescaler_input(corner.cells)})
    measured = [(code, round(v, 3), hz) for code, v, hz in tuning_points(log)]
    if len(measured) != len(wanted):
        raise FitError(f"{len(measured)} of {len(wanted)} tuning points came back")
    tank, residual = fit_tank(measured, rounded)
    checked = [tank.frequency(code, v) - hz for code, v, hz in measured
               if code == CHECK_CODE and v != rounded[1]]
    check_error = float(max(checked, key=abs))
    varactor = single_value(log, "varactor") + single_value(log, "varactor_settling")
    tail_tau = tail_time_constant(log)

    up, dn, sink = pump_at(pump, vmid)
    values = {"corner": corner.name, "vdd_v": vdd, "vmid_v": vmid, "ref_hz": REFERENCE_HZ,
              "icp_lsb_a": (up + dn) / 2 / ICP_CODE, "icp_code": ICP_CODE, "sink_a": sink,
              "mismatch": (up - dn) / dn, "r1_ohm": ladder["r1_ohm"], "c1_f": ladder["c1_f"],
              "c2_f": ladder["c2_f"], "r3_ohm": ladder["r3_ohm"],
              "c3_f": ladder["c3_f"] + varactor + VCTRL_WIRE_F, "reset_s": reset_s,
              "bias_start_s": bias_s + 5 * tail_tau}
    for code in range(16):
        for level, v in zip(("low", "mid", "high"), rounded):
            values[f"f_{level}_hz_c{code}"] = float(tank.frequency(code, v))
    report = {"tank": tank, "voltages": rounded, "pump": pump, "ladder": ladder,
              "varactor_f": varactor, "tank_residual_hz": residual, "check_error_hz": check_error,
              "measured": measured, "bias_s": bias_s,
              "tail_tau_s": tail_tau, "swing_v": tank_swing(log)}
    if residual > TANK_RESIDUAL_HZ or abs(check_error) > TANK_RESIDUAL_HZ:
        code, v, hz = max(measured, key=lambda point: abs(tank.frequency(*point[:2]) - point[2]))
        raise FitError(f"the tank fit misses code {code} at {v:.3f} V by "
                       f"{(tank.frequency(code, v) - hz) / 1e6:+.2f} MHz, over "
                       f"{TANK_RESIDUAL_HZ / 1e6:.0f} MHz")
    return values, report


def tank_swing(log):
    """Differential peak swing of each tuning point, for the oscillator's noise estimate."""
    swings = [number(match.group(4)) for line in log.splitlines()
              if (match := TUNING.match(line.strip()))]
    if not swings:
        raise FitError("no tuning swing in the log")
    return float(np.median(swings))


def tail_time_constant(log):
    match = re.search(r"^tail filter seconds (\S+)$", log, re.M)
    if not match:
        raise FitError("the oscillator run gave no tail filter time constant")
    return number(match.group(1))
