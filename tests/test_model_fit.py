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


def synthetic_tank(bank_curve=0.0, change_curve=(0.0, 0.0, 0.0)):
    return fit.Tank(6.8e-21, (2.2e-22, 4.4e-22, 8.8e-22, 1.75e-21), (0.45, 0.9, 1.35),
                    (3.0e-22, 0.0, -3.0e-22), (-0.04, 0.0, 0.03), bank_curve, change_curve)


def test_tank_fit_recovers_bits_and_varactor():
    truth = synthetic_tank()
    _, wanted = fit.tank_points_wanted(1.8, 0.9)
    points = [(code, round(v, 3), truth.frequency(code, v)) for code, v in wanted]
    tank, miss = fit.fit_tank(points, (0.45, 0.9, 1.35))
    assert miss < 1e3
    assert tank.bits_s2 == pytest.approx(truth.bits_s2, rel=1e-6)
    assert tank.gain(7, 0.9) == pytest.approx(truth.gain(7, 0.9), rel=1e-4)
    assert tank.gain(7, 0.9) > 0
    assert tank.frequency(0, 0.9) > tank.frequency(15, 0.9)
    vctrl = tank.control_for(7, truth.frequency(7, 1.0), 0.45, 1.35)
    assert vctrl == pytest.approx(1.0, abs=1e-6)
    assert tank.control_for(7, 3e9, 0.45, 1.35) is None


def test_tank_fit_follows_a_bank_that_bends():
    truth = synthetic_tank(6e18, (-3e18, 0.0, 4e18))
    _, wanted = fit.tank_points_wanted(1.8, 0.9)
    points = [(code, round(v, 3), truth.frequency(code, v)) for code, v in wanted]
    tank, miss = fit.fit_tank(points, (0.45, 0.9, 1.35))
    assert miss < 1e3
    assert tank.bank_curve == pytest.approx(6e18, rel=1e-4)
    for code in range(16):
        for v in (0.45, 0.7, 0.9, 1.35):
            assert tank.frequency(code, v) == pytest.approx(truth.frequency(code, v), abs=1e3)


def test_straight_tank_misses_a_bent_bank():
    truth = synthetic_tank(6e18, (-3e18, 0.0, 4e18))
    _, wanted = fit.tank_points_wanted(1.8, 0.9)
    points = [(code, round(v, 3), truth.frequency(code, v)) for code, v in wanted]
    _, miss = fit.fit_tank(points, (0.45, 0.9, 1.35), swept=(0, 15))
    assert miss > 1e6


def test_tank_fit_shows_a_point_it_cannot_follow():
    truth = synthetic_tank()
    _, wanted = fit.tank_points_wanted(1.8, 0.9)
    points = [(code, round(v, 3), truth.frequency(code, v)) for code, v in wanted]
    code, v, hz = points[-2]
    points[-2] = (code, v, hz + 10e6)
    _, miss = fit.fit_tank(points, (0.45, 0.9, 1.35))
    assert miss == pytest.approx(10e6, rel=1e-3)


def test_tank_fit_without_separable_codes_fails():
    truth = synthetic_tank()
    points = [(code, 0.9, truth.frequency(code, 0.9)) for code in (0, 5, 10, 15)]
    with pytest.raises(fit.FitError):
        fit.fit_tank(points, (0.45, 0.9, 1.35))


def test_no_oscillation_line_fails():
    with pytest.raises(fit.FitError):
        fit.tuning_points("no settled oscillation at code 3 vctrl 0.45\n")
    assert fit.tuning_points("tuning code 3 vctrl 0.45 hz 1.8e9 swing 1.2\n") == [(3, 0.45, 1.8e9)]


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


def prescaler_netlist(latches="ABCD", ports="inp inn step mux_out ibias vdd vss", converters="0123"):
    lines = [".subckt esparto_nothing a b", "XXAT a b vss vss nfet", ".ends esparto_nothing",
             f".subckt esparto_prescaler {ports}", "Cw_ph0 ph0 vss 3f m=1",
             "XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2",
             "+ nf=1 m=1"]
    for latch in latches:
        for name in ("T", "C", "CB", "D", "DB", "L", "LB", "R", "RB"):
            lines.append(f"XX{latch}{name} n1 n2 n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4")
    for phase in converters:
        for name in ("C", "R", "P1", "N1", "P2", "N2", "I3p", "I3n"):
            lines.append(f"XK{phase}{name} k{phase}_x k{phase}_y vss sky130_fd_pr__nfet_01v8")
    lines.append(".ends esparto_prescaler")
    return "\n".join(lines) + "\n"


def test_prescaler_input_keeps_the_bias_and_both_cml_stages():
    text = fit.prescaler_input(prescaler_netlist())
    lines = text.splitlines()
    assert lines[0] == ".subckt esparto_prescaler_input inp inn ibias vdd vss"
    assert lines[-1] == ".ends esparto_prescaler_input"
    assert len(lines) == 2 + 37
    assert lines[1] == "XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1"
    assert not any(line.startswith(("XK0C", "Cw_ph0")) for line in lines)
    assert lines.count("XXAT n1 n2 n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4") == 1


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
