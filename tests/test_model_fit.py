import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
import pytest

from model import fit

CASES = Path(__file__).resolve().parent / "cases"


def ladder_voltages(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    z1 = r1 + 1 / (s * c1)
    z3 = r3 + 1 / (s * c3)
    v_in = 1 / (s * c2 + 1 / z1 + 1 / z3)
    v_c1 = v_in / z1 / (s * c1)
    v_vctrl = v_in / z3 / (s * c3)
    return v_in, v_c1, v_vctrl


def test_filter_values_come_back_from_node_voltages():
    frequency = np.logspace(4, 8, 41)
    ladder = fit.fit_filter(frequency, *ladder_voltages(frequency, 25e3, 170e-12, 2.5e-12, 18e3, 0.7e-12))
    assert ladder["r1_ohm"] == pytest.approx(25e3, rel=1e-3)
    assert ladder["c1_f"] == pytest.approx(170e-12, rel=1e-3)
    assert ladder["c2_f"] == pytest.approx(2.5e-12, rel=1e-3)
    assert ladder["r3_ohm"] == pytest.approx(18e3, rel=1e-3)
    assert ladder["c3_f"] == pytest.approx(0.7e-12, rel=1e-3)


def test_swapped_filter_nodes_fail():
    frequency = np.logspace(4, 8, 41)
    v_in, v_c1, v_vctrl = ladder_voltages(frequency, 25e3, 170e-12, 2.5e-12, 18e3, 0.7e-12)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, v_c1, v_in, v_vctrl)


def test_garbled_filter_table_fails(tmp_path):
    path = tmp_path / "filter.txt"
    path.write_text("frequency v(in_f)\n1e4 2 3\n")
    with pytest.raises(fit.FitError):
        fit.read_filter_wave(path)
    with pytest.raises(fit.FitError):
        fit.read_filter_wave(tmp_path / "missing.txt")


def test_pump_currents_from_the_held_output():
    log = ("pump vctrl 1.35 off -1.4e-06 up 1.10e-05 dn -1.35e-05\n"
           "noise\n"
           "pump vctrl 0.45 off -1.0e-06 up 1.20e-05 dn -1.30e-05\n")
    points = fit.pump_points(log)
    assert points[0].tolist() == pytest.approx([0.45, 13e-6, 12e-6, 1.0e-6])
    assert points[1].tolist() == pytest.approx([1.35, 12.4e-6, 12.1e-6, 1.4e-6])
    up, dn, sink = fit.pump_at(points, 0.9)
    assert up == pytest.approx(12.7e-6)
    assert sink == pytest.approx(1.2e-6)
    with pytest.raises(fit.FitError):
        fit.pump_at(points, 1.5)


def test_pump_log_without_points_or_with_a_dead_side_fails():
    with pytest.raises(fit.FitError):
        fit.pump_points("pump vctrl 0.45 off -1e-6 up 1e-5 dn -1e-5\n")
    with pytest.raises(fit.FitError):
        fit.pump_points("pump vctrl 0.45 off -1e-6 up -1e-6 dn -1e-5\n"
                        "pump vctrl 1.35 off -1e-6 up 1e-5 dn -1e-5\n")
    with pytest.raises(fit.FitError):
        fit.pump_points("pump vctrl 0.45 off x up 1e-5 dn -1e-5\n"
                        "pump vctrl 1.35 off -1e-6 up 1e-5 dn -1e-5\n")


BITS = (2.2e-22, 4.4e-22, 8.8e-22, 1.75e-21)


class STank:
    """A tank whose varactor follows a tanh in vctrl, with a swing term in the bank."""

    def __init__(self, centre=0.85, bank_curve=0.0, change_curve=0.0):
        self.centre, self.bank_curve, self.change_curve = centre, bank_curve, change_curve

    def inverse(self, code, vctrl):
        bank = sum(value for bit, value in enumerate(BITS) if (code >> bit) & 1)
        shape = np.tanh((vctrl - self.centre) / 0.4)
        return (6.8e-21 + bank * (1 - 0.02 * shape) + (self.bank_curve + self.change_curve * shape)
                * bank ** 2 - 3.0e-22 * shape)

    def frequency(self, code, vctrl):
        return 1 / (2 * np.pi * np.sqrt(self.inverse(code, vctrl)))

    def gain(self, code, vctrl, delta=1e-5):
        return (self.frequency(code, vctrl + delta) - self.frequency(code, vctrl - delta)) / (2 * delta)


def fitted(truth, swept=fit.SWEPT_CODES, extra=()):
    voltages, wanted = fit.tank_points_wanted(1.8, 0.9)
    points = [(code, v, truth.frequency(code, v)) for code, v in list(wanted) + list(extra)]
    return fit.fit_tank(points, voltages, swept)


def test_knots_run_from_the_pump_overrun_through_vmid():
    voltages = fit.tuning_voltages(0.9)
    assert len(voltages) == 9 >= 7
    assert voltages[0] == pytest.approx(0.35)
    assert voltages[4] == pytest.approx(0.9)
    assert voltages[-1] == pytest.approx(1.45)
    assert np.all(np.diff(voltages) > 0)
    # closest at the ends, where the curve bends into its knee
    assert voltages[1] - voltages[0] < 0.05 < voltages[5] - voltages[4]


def test_spline_follows_a_cubic_and_a_parabola():
    x = np.array([0.0, 0.3, 0.7, 1.0, 1.6])
    slopes = fit.spline_slopes(x, x ** 3 + x)
    assert slopes == pytest.approx(3 * x ** 2 + 1, rel=1e-9)
    assert fit.hermite(x, x ** 3 + x, slopes, 0.5) == pytest.approx(0.625)
    assert fit.hermite(x, x ** 3 + x, slopes, 0.5, derivative=True) == pytest.approx(1.75)
    three = np.array([0.0, 0.5, 1.5])
    assert fit.spline_slopes(three, three ** 2 + three) == pytest.approx([1.0, 2.0, 4.0])


def test_spline_stays_monotone_and_straight_past_the_ends():
    x = np.arange(5.0)
    y = np.array([0.0, 0.0, 1.0, 1.05, 1.1])
    slopes = fit.spline_slopes(x, y)
    dense = fit.hermite(x, y, slopes, np.linspace(0, 4, 401))
    assert np.all(np.diff(dense) >= -1e-12)
    assert fit.hermite(x, y, slopes, 5.0) == pytest.approx(1.1 + slopes[-1])
    assert fit.hermite(x, y, slopes, -1.0, derivative=True) == pytest.approx(slopes[0])
    with pytest.raises(fit.FitError):
        fit.spline_slopes([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])


def test_tank_fit_follows_an_s_curve_between_its_knots():
    truth = STank()
    tank, miss = fitted(truth)
    assert miss < 1e3
    knots = np.array(tank.voltages)
    for code in (0, 3, 7, 12, 15):
        for v in (knots[:-1] + knots[1:]) / 2:
            assert tank.frequency(code, v) == pytest.approx(truth.frequency(code, v), abs=0.1e6)
            assert tank.gain(code, v) == pytest.approx(truth.gain(code, v), rel=0.03)
    # the gain at the top of the range is a third of its peak, which the fit keeps
    assert truth.gain(7, 1.3) < 0.4 * truth.gain(7, 0.85)
    assert tank.gain(7, 1.3) == pytest.approx(truth.gain(7, 1.3), rel=0.02)
    vctrl = tank.control_for(7, truth.frequency(7, 1.0), 0.45, 1.35)
    assert vctrl == pytest.approx(1.0, abs=2e-3)
    assert tank.control_for(7, 3e9, 0.45, 1.35) is None


def test_tank_fit_follows_a_bank_that_bends():
    truth = STank(centre=0.9, bank_curve=6e18, change_curve=4e18)
    tank, miss = fitted(truth)
    assert miss < 1e3
    assert tank.bank_curve == pytest.approx(6e18, rel=1e-3)
    for code in range(16):
        for v in tank.voltages:
            assert tank.frequency(code, v) == pytest.approx(truth.frequency(code, v), abs=1e3)


def test_straight_tank_misses_a_bent_bank():
    _, miss = fitted(STank(bank_curve=6e18, change_curve=4e18), swept=(0, 15),
                     extra=[(code, v) for code in (4, 11) for v in (0.5, 1.3)])
    assert miss > 0.5e6


def test_tank_fit_shows_a_point_it_cannot_follow():
    truth = STank()
    voltages, wanted = fit.tank_points_wanted(1.8, 0.9)
    points = [(code, v, truth.frequency(code, v)) for code, v in wanted]
    points.append((11, 1.0, truth.frequency(11, 1.0) + 10e6))
    _, miss = fit.fit_tank(points, voltages)
    assert miss == pytest.approx(10e6, rel=1e-2)


def test_tank_fit_without_separable_codes_fails():
    truth = STank()
    points = [(code, 0.9, truth.frequency(code, 0.9)) for code in (0, 5, 10, 15)]
    with pytest.raises(fit.FitError):
        fit.fit_tank(points, fit.tuning_voltages(0.9))


def test_tank_fit_with_a_knot_missing_fails():
    truth = STank()
    voltages, wanted = fit.tank_points_wanted(1.8, 0.9)
    missing = (fit.SWEPT_CODES[1], voltages[2])
    points = [(code, v, truth.frequency(code, v)) for code, v in wanted if (code, v) != missing]
    with pytest.raises(fit.FitError):
        fit.fit_tank(points, voltages)


def test_parameter_curves_are_the_tanks():
    tank, _ = fitted(STank())
    values = fit.curve_values(tank, 0.9, 1.8)
    curves = fit.Curves(values)
    for code in (0, 7, 15):
        for v in (0.3, 0.45, 0.61, 0.9, 1.27, 1.5):
            assert curves.frequency(code, v) == pytest.approx(tank.frequency(code, v), abs=1.0)
            assert curves.gain(code, v) == pytest.approx(tank.gain(code, v), rel=1e-9)
    assert values["f_low_hz_c7"] == pytest.approx(tank.frequency(7, 0.45))
    assert values["f_high_hz_c7"] == pytest.approx(tank.frequency(7, 1.35))
    values["tune_knots"] = 1
    with pytest.raises(fit.FitError):
        fit.Curves(values)


def test_no_oscillation_line_fails():
    with pytest.raises(fit.FitError):
        fit.tuning_points("no settled oscillation at code 3 vctrl 0.45\n")
    assert fit.tuning_points("tuning code 3 vctrl 0.45 hz 1.8e9 swing 1.2 move 0.02e6\n") == [
        (3, 0.45, 1.8e9)]


def test_a_point_still_moving_fails_either_way():
    for move in ("0.1e6", "-0.1e6", "0.25e6", "-1.3e6"):
        with pytest.raises(fit.FitError, match="moved by"):
            fit.tuning_points(f"tuning code 4 vctrl 0.94 hz 1.74e9 swing 1.2 move {move}\n")
    log = ("tuning code 4 vctrl 0.94 hz 1.74e9 swing 1.2 move -0.09e6\n"
           "tuning code 4 vctrl 0.97 hz 1.742e9 swing 1.2 move 0.03e6\n")
    assert fit.tuning_points(log) == [(4, 0.94, 1.74e9), (4, 0.97, 1.742e9)]
    assert fit.worst_move(log) == pytest.approx(0.09e6)
    assert fit.worst_move(log.splitlines()[1] + "\n" + log.splitlines()[0]) == pytest.approx(0.09e6)


def test_a_tuning_line_without_its_move_or_garbled_fails():
    assert fit.tuning_points("tuning code 3 vctrl 0.45 hz 1.8e9 swing 1.2\n") == []
    with pytest.raises(fit.FitError):
        fit.worst_move("tuning code 3 vctrl 0.45 hz 1.8e9 swing 1.2\n")
    with pytest.raises(fit.FitError):
        fit.tuning_points("tuning code 3 vctrl 0.45 hz 1.8e9 swing 1.2 move nan\n")


def test_settling_time():
    time = np.linspace(0, 100e-9, 101)
    wave = np.where(time < 40e-9, 0.0, 1.0)
    assert fit.settling_time(time, wave, 1.0, 0.01, 5e-9) == pytest.approx(35e-9, abs=1.5e-9)
    with pytest.raises(fit.FitError):
        fit.settling_time(time, wave * 0, 1.0, 0.01, 5e-9)


def test_parameter_file_round_trip(tmp_path):
    values = {name: 1.0 for name in fit.NAMES}
    values["corner"] = "tt"
    path = tmp_path / "params.txt"
    fit.write_parameters(path, values, "python3 bench/model.py --corner tt")
    assert path.read_text().splitlines()[0] == "# generated by python3 bench/model.py --corner tt"
    assert fit.read_parameters(path)["corner"] == "tt"


def test_garbled_parameter_files_fail():
    with pytest.raises(fit.FitError):
        fit.read_parameters(CASES / "model_params_garbled.txt")
    with pytest.raises(fit.FitError):
        fit.write_parameters("/dev/null", {"corner": "tt"}, "command")


CLOCKS = {"A": ("inp", "inn"), "B": ("inn", "inp"), "C": ("aq", "aqb"), "D": ("aqb", "aq")}
DATA = {"A": ("bq", "bqb"), "B": ("aqb", "aq"), "C": ("dqb", "dq"), "D": ("cq", "cqb")}
LOADS = {"A": (1.94, 2), "B": (2, 2), "C": (2.52, 2.6), "D": (2.6, 2.6)}
NFET = "sky130_fd_pr__nfet_01v8"


def prescaler_netlist(latches="ABCD", ports="inp inn step mux_out ibias vdd vss", converters="0123"):
    lines = [".subckt esparto_nothing a b", "XXAT a b vss vss nfet", ".ends esparto_nothing",
             f".subckt esparto_prescaler {ports}", "Cw_ph0 ph0 vss 3f m=1",
             f"XMB ibias ibias vss vss {NFET} l=0.5 w=2",
             "+ nf=1 m=1"]
    for latch in latches:
        q, qb = f"{latch.lower()}q", f"{latch.lower()}qb"
        tail, a, b = (f"X{latch}_{node}" for node in "tab")
        clock = 8 if latch in "AB" else 4
        lines += [f"XX{latch}T {tail} ibias vss vss {NFET} l=0.5 w=2 m={25 if latch in 'AB' else 15}",
                  f"XX{latch}C {a} {CLOCKS[latch][0]} {tail} vss {NFET} l=0.15 w={clock}",
                  f"XX{latch}CB {b} {CLOCKS[latch][1]} {tail} vss {NFET} l=0.15 w={clock}",
                  f"XX{latch}D {qb} {DATA[latch][0]} {a} vss {NFET} l=0.15 w=4",
                  f"XX{latch}DB {q} {DATA[latch][1]} {a} vss {NFET} l=0.15 w=4",
                  f"XX{latch}L {qb} {q} {b} vss {NFET} l=0.15 w=4",
                  f"XX{latch}LB {q} {qb} {b} vss {NFET} l=0.15 w=4",
                  f"XX{latch}R {q} vdd vss sky130_fd_pr__res_high_po_0p69 L={LOADS[latch][0]} m=1",
                  f"XX{latch}RB {qb} vdd vss sky130_fd_pr__res_high_po_0p69 L={LOADS[latch][1]} m=1"]
    for phase in converters:
        x, y, z = (f"k{phase}_{node}" for node in "xyz")
        source = ("cqb", "dqb", "cq", "dq")[int(phase)]
        lines += [f"XK{phase}C {x} {source} sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1",
                  f"XK{phase}R {y} {x} vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1 m=1",
                  f"XK{phase}P1 {y} {x} vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2",
                  f"XK{phase}N1 {y} {x} vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1",
                  f"XK{phase}P2 {z} {y} vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2",
                  f"XK{phase}N2 {z} {y} vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2",
                  f"XK{phase}I3p ph{phase} {z} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2",
                  f"XK{phase}I3n ph{phase} {z} vss vss {NFET} L=0.15 W=1"]
    lines.append(".ends esparto_prescaler")
    return "\n".join(lines) + "\n"


def test_prescaler_input_keeps_the_bias_and_both_cml_stages():
    text = fit.prescaler_input(prescaler_netlist())
    lines = text.splitlines()
    assert lines[0] == ".subckt esparto_prescaler_input inp inn ibias vdd vss"
    assert lines[-1] == ".ends esparto_prescaler_input"
    assert len(lines) == 2 + 37
    assert lines[1] == f"XMB ibias ibias vss vss {NFET} l=0.5 w=2 nf=1 m=1"
    assert not any(line.startswith(("XK0C", "Cw_ph0")) for line in lines)
    assert lines.count(f"XXAT XA_t ibias vss vss {NFET} l=0.5 w=2 m=25") == 1


def test_prescaler_load_adds_the_converter_inputs_alone():
    lines = fit.prescaler_load(prescaler_netlist()).splitlines()
    assert lines[0] == ".subckt esparto_prescaler_load inp inn ibias vdd vss"
    assert lines[-1] == ".ends esparto_prescaler_load"
    assert len(lines) == 2 + 37 + 16
    names = [line.split()[0] for line in lines[1:-1]]
    assert {"XK0C", "XK0R", "XK0P1", "XK0N1", "XK3N1"} <= set(names)
    assert not any(name.startswith(("XK0P2", "XK0N2", "XK0I3", "Cw_")) for name in names)


def test_prescaler_load_with_a_converter_missing_fails():
    with pytest.raises(fit.FitError):
        fit.prescaler_load(prescaler_netlist(converters="012"))


def test_prescaler_input_missing_or_changed_fails():
    with pytest.raises(fit.FitError):
        fit.prescaler_input(prescaler_netlist(latches="ABC"))
    with pytest.raises(fit.FitError):
        fit.prescaler_input(prescaler_netlist(ports="inp inn mux_out ibias vdd vss"))
    with pytest.raises(fit.FitError):
        fit.prescaler_input(prescaler_netlist().replace("esparto_prescaler ", "esparto_other "))


def extracted():
    return (CASES / "fit_prescaler_extracted.spice").read_text()


def without(text, *names):
    return "".join(line for line in text.splitlines(keepends=True)
                   if line.split()[0] not in names)


def test_extracted_input_stages_by_net():
    lines = fit.prescaler_input(extracted()).splitlines()
    assert lines[0] == ".subckt esparto_prescaler_input inp inn ibias vdd vss"
    assert [line.split()[0] for line in lines[1:50]] == [f"X{number}" for number in range(49)]
    assert lines[50:-1] == ["Cw0 aq aqb 2.1e-16", "Cw1 inp vss 3e-17", "Cw2 cqb vss 1.2e-16",
                            "Cw5 inn vss 6.5e-16", "Cw7 vdd vss 2e-15", "Cw8 vss aq 3.3e-17"]


def test_extracted_load_keeps_the_resistor_strips_and_their_node():
    lines = fit.prescaler_load(extracted()).splitlines()
    names = [line.split()[0] for line in lines[1:-1] if line.startswith("X")]
    converters = [49, 50, 51, 52, 53, 54, 59, 60, 61, 62, 63, 68, 69, 70, 71, 72,
                  77, 78, 79, 80, 81]
    assert names == [f"X{number}" for number in list(range(49)) + converters]
    assert ("X52 k0_y k0_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 "
            "w=1 l=0.35") in lines
    assert [line for line in lines if line.startswith("Cw")] == [
        "Cw0 aq aqb 2.1e-16", "Cw1 inp vss 3e-17", "Cw2 cqb k0_x 1.2e-16",
        "Cw3 k0_x net_3_0_7 4e-17", "Cw4 net_3_0_7 vss 5e-17", "Cw5 inn vss 6.5e-16",
        "Cw7 vdd vss 2e-15", "Cw8 vss aq 3.3e-17"]


def test_net_names_compare_without_case():
    text = extracted().replace("xa_t", "XA_T").replace(" inp inn step", " INP INN STEP")
    assert len(fit.prescaler_input(text).splitlines()) == 2 + 49 + 6


def test_extracted_latch_or_converter_missing_fails():
    latch_d = [f"X{number}" for number in range(39, 47)]
    with pytest.raises(fit.FitError, match="xd_"):
        fit.prescaler_input(without(extracted(), *latch_d))
    with pytest.raises(fit.FitError, match="latch c"):
        fit.prescaler_input(without(extracted(), "X31", "X32"))
    with pytest.raises(fit.FitError, match="converter 2"):
        fit.prescaler_load(without(extracted(), "X68"))
    with pytest.raises(fit.FitError, match="converter 1"):
        fit.prescaler_load(without(extracted(), "X61"))
    with pytest.raises(fit.FitError, match="converter 3"):
        fit.prescaler_load(without(extracted(), "X81"))
    assert fit.prescaler_input(without(extracted(), "X68"))


def test_extracted_swapped_clock_fails():
    text = extracted()
    for number in (9, 10):
        text = text.replace(f"X{number} xa_a inp", f"X{number} xa_a inn").replace(
            f"X{number} xa_t inp", f"X{number} xa_t inn")
    with pytest.raises(fit.FitError, match="latch a"):
        fit.prescaler_input(text)


def test_extracted_sizes_must_match_the_schematic():
    with pytest.raises(fit.FitError, match="nfet_01v8 at 0.15"):
        fit.prescaler_input(extracted().replace("X36 xc_b cqb cq vss sky130_fd_pr__nfet_01v8 w=4",
                                                "X36 xc_b cqb cq vss sky130_fd_pr__nfet_01v8 w=2"))
    with pytest.raises(fit.FitError, match="nfet_01v8 at 0.5"):
        fit.prescaler_input(extracted().replace("X8 vss ibias xd_t vss sky130_fd_pr__nfet_01v8 "
                                                "w=15 l=0.5", "X8 vss ibias xd_t vss "
                                                "sky130_fd_pr__nfet_01v8 w=15 l=0.5 m=2"))
    dummy = "X88 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"
    with pytest.raises(fit.FitError, match="nfet_01v8 at 0.15"):
        fit.prescaler_input(extracted().replace(".ends", dummy))
    with pytest.raises(fit.FitError, match="res_xhigh"):
        fit.prescaler_load(extracted().replace("X79 net_19_3_7 k3_y vss "
                                               "sky130_fd_pr__res_xhigh_po_0p35 l=15",
                                               "X79 net_19_3_7 k3_y vss "
                                               "sky130_fd_pr__res_xhigh_po_0p35 l=7.5"))


def test_garbled_prescaler_netlist_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.prescaler_input(extracted().replace("X13 aqb bq xa_a vss sky130_fd_pr__nfet_01v8 w=4",
                                                "X13 aqb bq xa_a vss sky130_fd_pr__nfet_01v8 w=4x"))
    with pytest.raises(fit.FitError, match="no l"):
        fit.prescaler_input(extracted().replace("X17 vdd aq vss sky130_fd_pr__res_high_po_0p69 l=1.94",
                                                "X17 vdd aq vss sky130_fd_pr__res_high_po_0p69"))
    with pytest.raises(fit.FitError, match="neither"):
        fit.prescaler_input(extracted().replace("Cw0 aq aqb", "R0 aq aqb"))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.prescaler_input(extracted().replace("Cw5 inn vss 6.5e-16", "Cw5 inn vss big"))
    with pytest.raises(fit.FitError, match=".ends"):
        fit.prescaler_input(extracted().replace(".ends esparto_prescaler", ""))
    with pytest.raises(fit.FitError):
        fit.prescaler_input(extracted()[:2000])


def test_tail_time_constants_in_circuit_and_bypassed():
    log = "tail filter seconds 1.7e-05\nnoise\ntail bypass seconds 4.2e-08\n"
    assert fit.tail_time_constant(log) == pytest.approx(17e-6)
    assert fit.tail_time_constant(log, "bypass") == pytest.approx(42e-9)
    with pytest.raises(fit.FitError):
        fit.tail_time_constant("tail filter seconds 1.7e-05\n", "bypass")
    with pytest.raises(fit.FitError):
        fit.tail_time_constant("tail filter seconds tail_tau\n")


def test_control_stops_at_the_curve_peak():
    knots = [0.35, 0.6, 0.9, 1.2, 1.3, 1.4]
    hz = [1.70e9, 1.72e9, 1.745e9, 1.76e9, 1.7615e9, 1.7605e9]
    values = {"tune_knots": len(knots)}
    for k, (v, f) in enumerate(zip(knots, hz)):
        values[f"tune_v{k}"] = v
    slopes = fit.spline_slopes(knots, hz)
    for code in range(16):
        for k in range(len(knots)):
            values[f"f_v{k}_hz_c{code}"] = hz[k]
            values[f"g_v{k}_hz_per_v_c{code}"] = slopes[k]
    curves = fit.Curves(values)
    # 1.761 GHz lies both before the peak at 1.3 V and past it, where the loop cannot hold
    vctrl = curves.control_for(3, 1.761e9, 0.35, 1.4)
    assert 1.2 < vctrl < 1.3
    assert curves.frequency(3, vctrl) == pytest.approx(1.761e9, abs=1.0)
    assert curves.gain(3, vctrl) > 0
    assert curves.control_for(3, 1.762e9, 0.35, 1.4) is None
