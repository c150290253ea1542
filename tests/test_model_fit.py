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
