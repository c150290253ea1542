from pathlib import Path

import numpy as np
import pytest

import pn
from measure import MeasureError
from pn import PnError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 1.75e9
Q_MAX = 4e-12
CHARGE = 5e-15


def truth(phase):
    return 0.1 + 0.8 * np.cos(2 * np.pi * phase) + 0.15 * np.sin(4 * np.pi * phase)


def slow_truth(phase):
    return 0.04 + 0.06 * np.cos(2 * np.pi * phase)


def synthetic_runs(sign=1.0, tau_cycles=8.0, per_node=10):
    """Crossings of a drifting oscillation and of its twin moved by kicks on outp and outn."""
    centres, nodes = pn.kick_plan(10e-9, PERIOD, per_node=per_node)
    cycles = np.arange(int((centres[-1] + 60 * PERIOD) / PERIOD))
    reference = cycles * PERIOD * (1 + 2e-4 * np.exp(-cycles / 80.0))
    sampled = pn.sampled_phases(reference, centres, nodes)
    steps = sign * truth(sampled) * CHARGE / Q_MAX
    slows = sign * slow_truth(sampled) * CHARGE / Q_MAX
    shift = np.zeros_like(reference)
    for centre, step, slow in zip(centres, steps, slows):
        since = reference - centre
        relaxed = 1 - np.exp(-np.clip(since, 0, None) / (tau_cycles * PERIOD))
        shift += np.where(since > 0, step - slow + slow * relaxed, 0.0)
    kicked = reference - shift * PERIOD / (2 * np.pi)
    return reference, kicked, centres, nodes


def responses_of(reference, kicked, centres, nodes):
    times, shifts = pn.phase_shifts(reference, kicked)
    phases = pn.sampled_phases(reference, centres, nodes)
    return phases, pn.kick_responses(times, shifts, centres, phases, PERIOD)


def extract(reference, kicked, centres, nodes, charge=CHARGE):
    phases, responses = responses_of(reference, kicked, centres, nodes)
    gammas, coefficients = pn.node_sensitivity(phases, responses["step"], charge, Q_MAX)
    return phases, gammas, coefficients


def test_stationary_known_answer():
    phases = np.arange(32) / 32
    coefficients = pn.fourier_fit(phases, 0.1 + 1.0 * np.cos(2 * np.pi * phases))
    gamma_rms, gamma_dc = pn.isf_figures(coefficients)
    assert gamma_rms == pytest.approx(np.sqrt(0.01 + 0.5), rel=1e-9)
    assert gamma_dc == pytest.approx(0.1, abs=1e-12)
    # 0.51 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 6.4593e-13
    level = pn.stationary_dbc(gamma_rms, 1e-22, 1e-12, 1e6)
    assert level == pytest.approx(-121.898, abs=0.01)
    assert pn.stationary_dbc(gamma_rms, 1e-22, 2e-12, 1e6) == pytest.approx(level - 6.021, abs=0.01)


def test_lossy_tank_meets_leeson():
    resistance, capacitance, amplitude, temperature = 500.0, 2e-12, 1.0, 300.0
    density = 4 * pn.BOLTZMANN * temperature / resistance
    level = pn.stationary_dbc(1 / np.sqrt(2), density, capacitance * amplitude, 1e6)
    expected = pn.leeson_dbc(resistance, capacitance, amplitude, 1e6, temperature)
    assert level == pytest.approx(expected, abs=1e-6)
    # 2kT/P (f0 / (2 Q df))^2 with P = 1 mW and f0 / (2 Q df) = 1 / (4 pi R C df) = 79.577
    assert expected == pytest.approx(-132.80, abs=0.01)


def test_cyclostationary_rate_reduces_to_the_stationary_form():
    phases = np.arange(16) / 16
    gamma = np.cos(2 * np.pi * phases)
    density = np.full(16, 1e-22)
    rates = pn.cycle_phase_rate(gamma, np.zeros(16), density, density, 2 * density, Q_MAX)
    expected = pn.stationary_dbc(np.sqrt(np.mean(gamma ** 2)), 1e-22, Q_MAX, 1e6)
    assert pn.white_dbc(rates, 1e6) == pytest.approx(expected, abs=1e-9)


def test_opposite_node_currents_add_in_the_differential():
    density = np.array([1e-22])
    gamma = np.array([0.5])
    # i_n = -i_p, so i_p - i_n has four times the density of either
    opposite = pn.cycle_phase_rate(gamma, -gamma, density, density, 4 * density, Q_MAX)
    independent = pn.cycle_phase_rate(gamma, -gamma, density, density, 2 * density, Q_MAX)
    assert opposite[0] == pytest.approx(4 * 0.25 * 1e-22 / Q_MAX ** 2)
    assert independent[0] == pytest.approx(opposite[0] / 2)


def tail_like(instants=16):
    """A tail current steered into outp or outn: both transfers draw from the tank."""
    phases = np.arange(instants) / instants
    steer = 0.5 + 0.5 * np.cos(2 * np.pi * phases)
    gamma_p = 0.5 * np.sin(2 * np.pi * phases) + 0.05
    gamma_n = -0.5 * np.sin(2 * np.pi * phases) + 0.05
    density = 1e-22
    transfer_p, transfer_n = -steer, -(1 - steer)
    columns = [density * transfer_p ** 2, density * transfer_n ** 2,
               density * (transfer_p - transfer_n) ** 2]
    signed = np.mean(gamma_p * transfer_p + gamma_n * transfer_n) / Q_MAX
    return gamma_p, gamma_n, [column[:, None] for column in columns], signed ** 2 * density


def test_flicker_keeps_the_sign_of_each_transfer():
    gamma_p, gamma_n, columns, rate = tail_like()
    expected = 10 * np.log10(rate / (2 * (2 * np.pi * 1e6) ** 2))
    assert pn.flicker_dbc(gamma_p, gamma_n, *columns, Q_MAX, 1e6) == pytest.approx(expected,
                                                                                    abs=1e-6)
    bound = pn.flicker_bound_dbc(pn.cycle_phase_rate(gamma_p[:, None], gamma_n[:, None],
                                                     *columns, Q_MAX), 1e6)
    assert bound > expected + 3


def test_flicker_of_a_constant_transfer_cancels_over_the_cycle():
    phases = np.arange(16) / 16
    gamma = np.cos(2 * np.pi * phases)
    ones = np.ones((16, 1)) * 1e-22
    zeros = np.zeros((16, 1))
    assert pn.flicker_dbc(gamma, -gamma, ones, zeros, ones, Q_MAX, 1e6) < -250
    with pytest.raises(PnError):
        pn.flicker_dbc(gamma, -gamma, ones, zeros, np.ones((16, 2)), Q_MAX, 1e6)


def test_flicker_bound_is_coherent_over_the_cycle():
    rates = np.array([[4.0, 1.0], [0.0, 1.0]])
    expected = 10 * np.log10((1.0 ** 2 + 1.0 ** 2) / (2 * (2 * np.pi * 1e6) ** 2))
    assert pn.flicker_bound_dbc(rates, 1e6) == pytest.approx(expected)
    with pytest.raises(PnError):
        pn.flicker_bound_dbc(np.array([]), 1e6)


def test_total_curve_slopes():
    offsets = (1e5, 1e6, 1e7)
    levels = pn.total_curve(-120.0, offsets, np.full(3, -400.0))
    assert levels == pytest.approx([-100.0, -120.0, -140.0], abs=1e-6)
    levels = pn.total_curve(-120.0, offsets, np.array([-90.0, -120.0, -150.0]))
    assert levels[1] == pytest.approx(-116.990, abs=1e-3)
    assert levels[0] == pytest.approx(pn.add_dbc(-100.0, -90.0), abs=1e-9)
    assert pn.add_dbc(-120.0, -120.0) == pytest.approx(-116.990, abs=1e-3)


def test_one_megahertz_is_picked_from_the_sweep():
    offsets = [1e4, 3.1623e5, 1e6, 3.1623e6]
    assert pn.at_offset(offsets, [1.0, 2.0, 3.0, 4.0]) == 3.0
    with pytest.raises(PnError):
        pn.at_offset([1e5, 3e6], [1.0, 2.0])


def test_kicks_recover_the_sensitivity():
    phases, gammas, coefficients = extract(*synthetic_runs())
    assert gammas == pytest.approx(truth(phases), abs=0.01)
    gamma_rms, gamma_dc = pn.isf_figures(coefficients)
    assert gamma_dc == pytest.approx(0.1, abs=0.005)
    assert gamma_rms == pytest.approx(np.sqrt(0.01 + 0.32 + 0.01125), rel=0.01)


def test_slow_part_is_found():
    for tau_cycles in (6.0, 40.0):
        reference, kicked, centres, nodes = synthetic_runs(tau_cycles=tau_cycles)
        phases, responses = responses_of(reference, kicked, centres, nodes)
        assert responses["tau"] == pytest.approx(tau_cycles * PERIOD, rel=0.1)
        assert responses["slow"] * Q_MAX / CHARGE == pytest.approx(slow_truth(phases), abs=0.005)


def test_time_constant_between_grid_points_is_refined():
    grid = PERIOD * np.geomspace(1, pn.SLOW_LIMIT, 40)
    tau_cycles = float(np.sqrt(grid[15] * grid[16]) / PERIOD)
    reference, kicked, centres, nodes = synthetic_runs(tau_cycles=tau_cycles)
    phases, responses = responses_of(reference, kicked, centres, nodes)
    assert responses["tau"] == pytest.approx(tau_cycles * PERIOD, rel=0.01)
    assert responses["slow"] * Q_MAX / CHARGE == pytest.approx(slow_truth(phases), abs=0.001)


def test_doubled_charge_shows_as_six_db():
    reference, kicked, centres, nodes = synthetic_runs()
    _, _, right = extract(reference, kicked, centres, nodes)
    _, _, doubled = extract(reference, kicked, centres, nodes, charge=2 * CHARGE)
    right_level = pn.stationary_dbc(pn.isf_figures(right)[0], 1e-22, Q_MAX, 1e6)
    doubled_level = pn.stationary_dbc(pn.isf_figures(doubled)[0], 1e-22, Q_MAX, 1e6)
    assert right_level - doubled_level == pytest.approx(6.021, abs=0.05)


def test_kick_of_the_wrong_sign_fails():
    with pytest.raises(PnError, match="wrong"):
        extract(*synthetic_runs(sign=-1.0))


def test_swapped_runs_fail():
    reference, kicked, centres, nodes = synthetic_runs()
    with pytest.raises(PnError, match="wrong"):
        extract(kicked, reference, centres, nodes)


def test_slipped_cycle_fails():
    reference, kicked, _, _ = synthetic_runs()
    with pytest.raises(PnError):
        pn.phase_shifts(reference, np.delete(kicked, 40))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        pn.read_differential(tmp_path / "kick_1")


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        pn.read_differential(CASES / "pn_garbled.txt")


def test_waveform_without_oscillation_fails(tmp_path):
    path = tmp_path / "tune_4"
    time = np.linspace(0, 12e-9, 200)
    rows = "\n".join(f"{t:.6e} 0.9 0.9" for t in time)
    path.write_text("time v(outp) v(outn)\n" + rows + "\n")
    with pytest.raises(PnError):
        pn.settled_frequency(path)


def test_noise_file_is_read():
    densities = pn.read_noise(CASES / "pn_noise.txt")
    assert densities["offset_total"] == pytest.approx(4e-22)
    assert densities["carrier_total"] == pytest.approx(1e-22)
    assert densities["flicker"] == pytest.approx({"m.xvco.xmn1.msky130_fd_pr__nfet_01v8": 1e-24})


def test_noise_file_without_the_carrier_fails(tmp_path):
    path = tmp_path / "noise_0_p"
    path.write_text("frequency onoise_spectrum\n1e6 2e-11\n2e6 2e-11\n3e6 2e-11\n")
    with pytest.raises(PnError):
        pn.read_noise(path)


def test_swept_noise_file_is_read():
    swept = pn.read_swept(CASES / "pn_swept.txt")
    assert swept["frequency"] == pytest.approx([1e5, 1e6])
    assert swept["devices"]["m.xvco.xmd.msky130_fd_pr__nfet_01v8"] == pytest.approx(
        [9e-22, 1e-22])
    assert swept["devices"]["r.xbias.xrs.x0.rbody"] == pytest.approx([4e-22, 1e-22])


def test_swept_noise_file_without_devices_fails(tmp_path):
    path = tmp_path / "noise_0_p_swept"
    path.write_text("frequency onoise_spectrum\n1e5 2e-11\n1e6 2e-11\n")
    with pytest.raises(PnError):
        pn.read_swept(path)
    with pytest.raises(MeasureError):
        pn.read_swept(tmp_path / "noise_1_p_swept")


def swept_instants(tail, bias, instants=16):
    """Two devices steering current into outp at every instant, as a tail and the bias do."""
    offsets = np.array([1e5, 1e6])
    entries = []
    for _ in range(instants):
        devices = {"m.xvco.xmt.m": tail * np.ones(2), "m.xbias.xmvco.m": bias * np.ones(2)}
        zero = {name: np.zeros(2) for name in devices}
        entries.append({"p": {"frequency": offsets, "devices": devices},
                        "n": {"frequency": offsets, "devices": zero},
                        "d": {"frequency": offsets, "devices": devices}})
    return offsets, entries


def test_bias_block_share_is_split_out():
    gamma = np.full(16, 0.1)
    offsets, entries = swept_instants(3e-22, 1e-22)
    found, total, bias = pn.baseband_curve(gamma, -gamma, entries, Q_MAX)
    assert found == pytest.approx(offsets)
    # 0.01 * 4e-22 / Q_MAX^2 over 2 (2 pi 1e6)^2, and the bias a quarter of it
    expected = 10 * np.log10(0.01 * 4e-22 / Q_MAX ** 2 / (2 * (2 * np.pi * 1e6) ** 2))
    assert total[1] == pytest.approx(expected, abs=1e-6)
    assert total[0] == pytest.approx(expected + 20, abs=1e-6)
    assert bias[1] == pytest.approx(expected - 6.021, abs=1e-3)
    _, swapped, other = pn.baseband_curve(gamma, -gamma, swept_instants(1e-22, 3e-22)[1], Q_MAX)
    assert swapped == pytest.approx(total)
    assert other[1] == pytest.approx(expected - 1.249, abs=1e-3)


def test_swept_offsets_must_agree():
    gamma = np.full(16, 0.1)
    _, entries = swept_instants(3e-22, 1e-22)
    entries[5]["p"] = {"frequency": np.array([1e5, 2e6]), "devices": entries[5]["p"]["devices"]}
    with pytest.raises(PnError):
        pn.baseband_curve(gamma, -gamma, entries, Q_MAX)
    _, entries = swept_instants(3e-22, 1e-22)
    del entries[3]["d"]["devices"]["m.xbias.xmvco.m"]
    with pytest.raises(PnError):
        pn.baseband_curve(gamma, -gamma, entries, Q_MAX)


def test_code_choice_follows_the_capacitance():
    def frequency(code):
        return 1 / (2 * np.pi * np.sqrt(4e-9 * (1.7e-12 + code * 0.05e-12)))

    measured = {4: frequency(4), 11: frequency(11)}
    code, predicted = pn.choose_code(measured, frequency(7) - 3e6)
    assert code == 7
    assert predicted == pytest.approx(frequency(7), rel=1e-9)
    assert pn.choose_code(measured, frequency(9) + 3e6)[0] == 9
    with pytest.raises(PnError):
        pn.choose_code({4: frequency(11), 11: frequency(4)}, frequency(7))


def test_control_stays_inside_compliance():
    assert pn.control_for(1.7474e9, 1.7474e9, 1.8) == pytest.approx(0.9)
    assert pn.control_for(1.7374e9, 1.7474e9, 1.8) == pytest.approx(0.9 + 0.125)
    with pytest.raises(PnError):
        pn.control_for(1.70e9, 1.7474e9, 1.8)


def test_lossy_tank_simulated_meets_leeson(tmp_path):
    result, expected, isf, amplitude = pn.tank_check(".temp 27\n", 300.15, tmp_path)
    assert amplitude == pytest.approx(1.11, abs=0.05)
    assert isf["frequency"] == pytest.approx(1.747e9, rel=0.01)
    assert result["gamma_rms"] == pytest.approx(0.5 / np.sqrt(2), rel=0.06)
    assert result["total"] == pytest.approx(expected, abs=0.5)


def test_slow_node_known_answer():
    # (1e8 Hz/V)^2 * 1e-16 V^2/Hz / (2 * (1e6 Hz)^2) = 5e-13
    level = pn.slow_dbc({"gate": 1e8}, {"gate": 1e-16}, 1e6)
    assert level == pytest.approx(-123.010, abs=0.001)
    doubled = pn.slow_dbc({"gate": 2e8}, {"gate": 1e-16}, 1e6)
    assert doubled - level == pytest.approx(6.021, abs=0.001)
    assert pn.slow_dbc({"gate": -1e8}, {"gate": 1e-16}, 1e6) == pytest.approx(level)
    both = pn.slow_dbc({"gate": 1e8, "supply": 1e8}, {"gate": 1e-16, "supply": 1e-16}, 1e6)
    assert both - level == pytest.approx(3.010, abs=0.001)
    unequal = pn.slow_dbc({"gate": 1e8, "supply": 2e8}, {"gate": 1e-16, "supply": 1e-16}, 1e6)
    swapped = pn.slow_dbc({"gate": 2e8, "supply": 1e8}, {"gate": 1e-16, "supply": 1e-16}, 1e6)
    assert unequal == pytest.approx(level + 10 * np.log10(5), abs=1e-6)
    assert swapped == pytest.approx(unequal)
    curve = pn.slow_dbc({"gate": 1e8}, {"gate": np.array([1e-16, 1e-16])}, np.array([1e5, 1e6]))
    assert curve == pytest.approx([level + 20, level], abs=1e-6)


def test_slow_node_refuses_a_missing_gain_or_a_bad_density():
    with pytest.raises(PnError):
        pn.slow_dbc({"gate": 1e8}, {"supply": 1e-16}, 1e6)
    with pytest.raises(PnError):
        pn.slow_dbc({"gate": 1e8}, {"gate": -1e-16}, 1e6)
    with pytest.raises(PnError):
        pn.slow_dbc({"gate": 1e8}, {"gate": float("nan")}, 1e6)
    with pytest.raises(PnError):
        pn.slow_dbc({"gate": 1e8}, {"gate": 1e-16}, 0.0)


def test_cycle_means_of_a_sine_on_a_level():
    time = np.linspace(0, 10 * PERIOD, 4001)
    value = 0.7 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    edges = np.arange(1, 9) * PERIOD
    assert pn.cycle_means(time, value, edges) == pytest.approx(np.full(7, 0.7), abs=1e-6)
    with pytest.raises(PnError):
        pn.cycle_means(time, value, np.array([2 * PERIOD, 12 * PERIOD]))


GAINS = {"tail_gate": 50e6, "varactor_gates": -30e6}
STEP_TIMES = {"tail_gate": 10e-9, "varactor_gates": 30e-9}


def stepped_runs(gains=GAINS, times=STEP_TIMES, stop=50e-9):
    """Crossings of a reference and of a twin whose frequency follows two stepped nodes."""
    grid = np.linspace(0, stop, 200001)
    moves = {"tail_gate": np.where(grid > times["tail_gate"],
                                   5e-3 * np.exp(-(grid - times["tail_gate"]) / 600e-9), 0.0),
             "varactor_gates": np.where(grid > times["varactor_gates"],
                                        4e-3 * np.exp(-(grid - times["varactor_gates"]) / 14e-9),
                                        0.0)}
    frequency = 1 / PERIOD + sum(gains[name] * moves[name] for name in moves)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (frequency[1:] + frequency[:-1]) / 2)])
    cycles = np.arange(1, int(phase[-1]))
    stepped = np.interp(cycles, phase, grid)
    reference = cycles * PERIOD
    count = min(stepped.size, reference.size)
    deviations = {name: pn.cycle_means(grid, move, stepped[:count]) for name, move in moves.items()}
    return reference[:count], stepped[:count], deviations


def test_static_sensitivities_are_recovered():
    reference, stepped, deviations = stepped_runs()
    gains, residual = pn.static_sensitivities(reference, stepped, deviations, STEP_TIMES)
    assert gains["tail_gate"] == pytest.approx(50e6, rel=0.01)
    assert gains["varactor_gates"] == pytest.approx(-30e6, rel=0.01)
    assert residual < 5e3
    swapped_reference, swapped, moved = stepped_runs({"tail_gate": -30e6, "varactor_gates": 50e6})
    gains, _ = pn.static_sensitivities(swapped_reference, swapped, moved, STEP_TIMES)
    assert gains["tail_gate"] == pytest.approx(-30e6, rel=0.01)
    assert gains["varactor_gates"] == pytest.approx(50e6, rel=0.01)


def test_swapped_stepped_runs_turn_the_sign():
    reference, stepped, deviations = stepped_runs()
    gains, _ = pn.static_sensitivities(stepped, reference, deviations, STEP_TIMES)
    assert gains["tail_gate"] == pytest.approx(-50e6, rel=0.02)


def test_a_step_that_did_not_act_fails():
    reference, stepped, deviations = stepped_runs()
    deviations["varactor_gates"] = np.zeros_like(deviations["varactor_gates"])
    with pytest.raises(PnError):
        pn.static_sensitivities(reference, stepped, deviations, STEP_TIMES)
    deviations = {name: value[:20] for name, value in stepped_runs()[2].items()}
    with pytest.raises(PnError):
        pn.static_sensitivities(reference, stepped, deviations, STEP_TIMES)


def test_frequency_steps_the_nodes_do_not_explain_fail():
    reference, stepped, deviations = stepped_runs()
    deviations["tail_gate"] = deviations["tail_gate"][::-1].copy()
    with pytest.raises(PnError):
        pn.static_sensitivities(reference, stepped, deviations, STEP_TIMES)


def test_missing_or_garbled_stepped_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        pn.node_sensitivities(tmp_path, STEP_TIMES)
    (tmp_path / "kick_reference").write_text((CASES / "pn_step_garbled.txt").read_text())
    (tmp_path / "kick_step").write_text((CASES / "pn_step_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        pn.node_sensitivities(tmp_path, STEP_TIMES)


def test_kick_placements_differ_by_a_quarter_cycle():
    early, nodes = pn.kick_plan(10e-9, PERIOD)
    late, same = pn.kick_plan(10e-9, PERIOD, start=0.35)
    assert np.array_equal(nodes, same)
    assert ((late - early) / PERIOD) % 1.0 == pytest.approx(np.full(early.size, 0.25))


def node_entry(offsets, devices):
    return {"frequency": offsets, "devices": {name: value * np.ones(offsets.size)
                                              for name, value in devices.items()}}


def slow_inputs(instants=4):
    offsets = np.array([1e5, 1e6])
    tank = {"r.xvco.xrf.x0.rbody": 4e-17 * 4e-4, "m.xbias.xmcore.m": 1e-17 * 4e-4,
            "m.xvco.xmt.msky130": 2e-21, "m.xvco.xmn1.msky130": 5e-22}
    gate = {"r.xvco.xrf.x0.rbody": 4e-17, "m.xbias.xmcore.m": 1e-17, "m.xvco.xmt.msky130": 1e-26,
            "m.xvco.xmn1.msky130": 0.0}
    varactor = {"r.xvco.xrtp.x0.rbody": 2e-17, "r.xvco.xrbp.x0.rbody": 3e-17,
                "m.xvco.xmn1.msky130": 1e-30}
    half = {name: value / 2 for name, value in tank.items()}
    swept = [{"p": node_entry(offsets, half), "n": node_entry(offsets, half),
              "d": node_entry(offsets, tank)} for _ in range(instants)]
    nodes = [{"xvco.bias_filtered": node_entry(offsets, gate),
              "xvco.gate_p": node_entry(offsets, varactor),
              "xvco.gate_n": node_entry(offsets, varactor)} for _ in range(instants)]
    return offsets, swept, nodes


def test_slow_part_refers_the_tail_to_its_gate():
    offsets, swept, nodes = slow_inputs()
    slow = pn.slow_part(swept, nodes, {"tail_gate": 1e8, "varactor_gates": 8e7})
    assert slow["tail_transfer"] == pytest.approx(4e-4)
    assert slow["gains"] == {"xvco.bias_filtered": 1e8, "xvco.gate_p": 4e7, "xvco.gate_n": 4e7}
    # gate 4e-17 + 1e-17 + 2e-21 / 4e-4, varactor gates 5e-17 each at 4e7 Hz/V
    rate = 1e16 * 5.5e-17 + 2 * 1.6e15 * 5e-17
    assert slow["levels"][1] == pytest.approx(10 * np.log10(rate / 2e12), abs=1e-6)
    assert slow["levels"][0] == pytest.approx(slow["levels"][1] + 20, abs=1e-6)
    assert slow["node_levels"]["xvco.bias_filtered"][1] == pytest.approx(-125.607, abs=1e-3)
    assert slow["bias_levels"][1] == pytest.approx(-133.010, abs=1e-3)
    assert slow["sources"] == {"r.xvco.xrf.x0.rbody", "m.xbias.xmcore.m", "m.xvco.xmt.msky130",
                               "r.xvco.xrtp.x0.rbody", "r.xvco.xrbp.x0.rbody"}


def test_slow_part_needs_its_tail_and_agreeing_instants():
    offsets, swept, nodes = slow_inputs()
    for entry in swept:
        for output in ("p", "n", "d"):
            del entry[output]["devices"]["m.xvco.xmt.msky130"]
    with pytest.raises(PnError):
        pn.slow_part(swept, nodes, {"tail_gate": 1e8, "varactor_gates": 8e7})
    offsets, swept, nodes = slow_inputs()
    nodes[2]["xvco.gate_p"] = node_entry(np.array([1e5, 2e6]), {"r.xvco.xrtp.x0.rbody": 2e-17})
    with pytest.raises(PnError):
        pn.slow_part(swept, nodes, {"tail_gate": 1e8, "varactor_gates": 8e7})
    offsets, swept, nodes = slow_inputs()
    with pytest.raises(PnError):
        pn.slow_part(swept, nodes, {"tail_gate": 1e8})


def test_slow_node_density_file_is_read():
    swept = pn.read_swept(CASES / "pn_node_swept.txt")
    assert swept["frequency"] == pytest.approx([1e5, 1e6])
    assert swept["devices"]["r.xvco.xrf.x0.rbody"] == pytest.approx([1.6e-15, 4e-17])
    assert swept["devices"]["m.xbias.xmcore1.msky130_fd_pr__nfet_01v8"] == pytest.approx(
        [2.5e-17, 1e-18])


def test_generators_that_are_not_read_may_be_missing():
    densities = pn.read_noise(CASES / "pn_noise_off.txt")
    assert densities["flicker"]["m.xbuffer.xmn3n.msky130_fd_pr__nfet_01v8"] == pytest.approx(
        1.581997e-27 ** 2)
    assert densities["flicker"]["m.xvco.xmn1.msky130_fd_pr__nfet_01v8"] == pytest.approx(1e-22)
    assert densities["offset_total"] == pytest.approx(4e-22)


def test_flicker_that_is_not_finite_fails():
    with pytest.raises(MeasureError):
        pn.read_noise(CASES / "pn_noise_nan.txt")


def test_relaxation_time_known_answer():
    times = np.arange(40) * PERIOD
    decay = 15e-9
    falling = 3e-3 * np.exp(-times / decay)
    assert pn.relaxation_time(times, falling, 2 * PERIOD, 35 * PERIOD) == pytest.approx(decay,
                                                                                       rel=1e-6)
    assert pn.relaxation_time(times, -falling, 2 * PERIOD, 35 * PERIOD) == pytest.approx(decay,
                                                                                        rel=1e-6)
    with pytest.raises(PnError):
        pn.relaxation_time(times, falling[::-1], 2 * PERIOD, 35 * PERIOD)
    with pytest.raises(PnError):
        pn.relaxation_time(times, falling - 1e-3, 2 * PERIOD, 35 * PERIOD)
    with pytest.raises(PnError):
        pn.relaxation_time(times, falling, 2 * PERIOD, 4 * PERIOD)


def test_estimate_adds_the_slow_part_and_leaves_its_sources_out():
    phases = np.arange(16) / 16
    coefficients = pn.fourier_fit(phases, 0.05 + 0.5 * np.cos(2 * np.pi * phases))
    isf = {"q_max": Q_MAX, "coefficients": coefficients, "lasting": coefficients}
    offsets = np.array([1e5, 1e6])
    carrier = {"offset_total": 4e-22, "carrier_total": 1e-22,
               "flicker": {"m.xvco.xmn1.m": 1e-24, "m.xbias.xmcore.m": 1e-20}}
    densities = [{output: dict(carrier, carrier_total=2e-22 if output == "d" else 1e-22)
                  for output in ("p", "n", "d")} for _ in phases]
    devices = {"m.xvco.xmn1.m": np.full(2, 1e-24), "m.xbias.xmcore.m": np.full(2, 1e-18)}
    swept = [{output: {"frequency": offsets, "devices": devices} for output in ("p", "n", "d")}
             for _ in phases]
    slow = {"offsets": offsets, "levels": np.array([-100.0, -120.0]),
            "bias_levels": np.array([-110.0, -130.0]), "sources": {"m.xbias.xmcore.m"}}
    result = pn.estimate(isf, phases, densities, swept, slow)
    assert result["slow"] == pytest.approx(-120.0)
    assert result["bias"] == pytest.approx(-130.0)
    assert result["total"] == pytest.approx(pn.add_dbc(result["fast"], -120.0), abs=1e-9)
    gamma_p = pn.series(coefficients, phases)
    gamma_n = pn.series(coefficients, (phases + 0.5) % 1.0)
    _, fast_only, _ = pn.baseband_curve(gamma_p, gamma_n, swept, Q_MAX,
                                        exclude={"m.xbias.xmcore.m"})
    assert result["baseband"] == pytest.approx(fast_only[1])
    assert result["without_bias"] == pytest.approx(
        10 * np.log10(10 ** (result["total"] / 10) - 1e-13), abs=1e-6)
    unslowed = pn.estimate(isf, phases, densities, swept)
    assert unslowed["baseband"] > result["baseband"] + 20


def test_every_varactor_section_is_a_slow_node():
    sections = (".subckt esparto_vco outp outn vctrl ibias bypass vdd vss\n"
                "XCCP outp gate_p cap\nXCCN outn gate_n cap\nXCCPB outp gate_pb cap\n"
                "XCCNB outn gate_nb cap\nXCCPC outp gate_pc cap\n.ends\n"
                ".subckt other gate_nc\n.ends\n")
    steps = pn.slow_steps(sections)
    assert [name for name, _, _ in steps] == ["tail_gate", "varactor_gates", "varactor_gates_b"]
    assert steps[2][1] == ("xvco.gate_pb", "xvco.gate_nb")
    with pytest.raises(PnError):
        pn.slow_steps(".subckt esparto_vco outp outn\nXCCP outp gate_p cap\n.ends\n")
    with pytest.raises(PnError):
        pn.slow_steps(".subckt esparto_buffer outp outn\n.ends\n")
