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
