import numpy as np
import pytest

import measure
from measure import MeasureError

REF_PERIOD = 1 / 64e6


def square(period, duty, cycles, steps=200, delay=0.0):
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_sine_frequency_is_exact():
    time = np.linspace(0, 20e-9, 20001)
    edges = measure.crossings(time, np.sin(2 * np.pi * 1.75e9 * time), 0.0)
    assert measure.frequency(edges) == pytest.approx(1.75e9, rel=1e-5)


def test_rise_and_fall_are_told_apart():
    time, value = square(10e-9, 0.3, 5, delay=1e-9)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=0.1e-9)
    assert falls[0] == pytest.approx(4e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.9, "both")


OSC_PERIOD = 1 / 1.7474e9


def test_cycle_counts_known_answer():
    clock = np.arange(200) * OSC_PERIOD
    starts = np.array([10.5, 37.5]) * OSC_PERIOD
    stops = np.array([37.5, 60.5]) * OSC_PERIOD
    assert list(measure.cycle_counts(clock, starts, stops)) == [27, 23]


def test_an_edge_beside_a_clock_edge_counts_right_on_either_side():
    clock = np.arange(200) * OSC_PERIOD
    for offset in (-3e-12, 3e-12):
        edges = np.array([10, 37, 64, 95]) * OSC_PERIOD
        edges[1] += offset
        assert list(measure.cycle_counts(clock, edges[:-1], edges[1:])) == [27, 27, 31]
    early_late = np.array([10 * OSC_PERIOD - 3e-12, 37 * OSC_PERIOD + 3e-12])
    assert list(measure.cycle_counts(clock, early_late[:1], early_late[1:])) == [27]


def test_cycle_counts_from_an_interpolated_sine():
    time = np.linspace(0, 40e-9, 40001)
    clock = measure.crossings(time, np.sin(2 * np.pi * time / OSC_PERIOD - 0.4), 0.0)
    edges = np.array([5.02, 32.01, 55.98]) * OSC_PERIOD
    assert list(measure.cycle_counts(clock, edges[:-1], edges[1:])) == [27, 24]


def test_cycle_counts_mark_windows_outside_the_clock():
    clock = np.arange(100) * OSC_PERIOD
    counts = measure.cycle_counts(clock, np.array([-5.5, 3.5]) * OSC_PERIOD,
                                  np.array([3.5, 30.5]) * OSC_PERIOD)
    assert list(counts) == [-1, 27]


def test_cycle_counts_reject_swapped_and_garbled_input():
    clock = np.arange(100) * OSC_PERIOD
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock, [30.5 * OSC_PERIOD], [3.5 * OSC_PERIOD])
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock[::-1], [3.5 * OSC_PERIOD], [30.5 * OSC_PERIOD])
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock[:1], [3.5 * OSC_PERIOD], [30.5 * OSC_PERIOD])
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock, [3.5 * OSC_PERIOD], [30.5 * OSC_PERIOD, 40.5 * OSC_PERIOD])


def test_count_errors_in_both_orders():
    assert measure.count_errors([27, 23, 31], [27, 24, 31]) == 1
    assert measure.count_errors([27, 24, 31], [27, 23, 31]) == 1
    assert measure.count_errors([27, 23], [27, 23]) == 0
    with pytest.raises(MeasureError):
        measure.count_errors([27, 23], [27])


def test_late_divided_edge_is_positive():
    ref = np.arange(10) * REF_PERIOD
    _, errors = measure.phase_errors(ref, ref + 1e-9, REF_PERIOD)
    assert np.allclose(errors, 1e-9)
    _, errors = measure.phase_errors(ref, ref - 2e-9, REF_PERIOD)
    assert np.allclose(errors, -2e-9)


def test_settled_is_the_drift_of_the_last_window():
    errors = np.concatenate([np.full(64, 5e-9), np.full(64, 1.0e-9), np.full(64, 1.1e-9)])
    assert measure.settled_ps(errors) == pytest.approx(100, rel=1e-6)
    assert measure.settled_ps(errors[::-1][:128][::-1]) == pytest.approx(100, rel=1e-6)
    assert measure.settled_ps(np.concatenate([np.full(64, 1.1e-9), np.full(64, 1.0e-9)])) == pytest.approx(100, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.settled_ps(errors[:100])


def test_cycle_charge_of_the_offset_sink():
    time = np.linspace(0, 100e-9, 1001)
    charges = measure.cycle_charges(time, np.full(time.size, -2e-6), [10e-9, 40e-9], REF_PERIOD)
    assert np.allclose(charges, -2e-6 * REF_PERIOD)
    with pytest.raises(MeasureError):
        measure.cycle_charges(time, np.zeros(time.size), [90e-9], REF_PERIOD)


def test_wrong_corrections_count_sign_and_dead_band():
    errors = [1e-9, -1e-9, 1e-9, 10e-12]
    assert measure.wrong_corrections(errors, [1e-15, -1e-15, -1e-15, -1e-15], 50e-12) == 1
    assert measure.wrong_corrections(errors, [-1e-15, 1e-15, 1e-15, 1e-15], 50e-12) == 2
    with pytest.raises(MeasureError):
        measure.wrong_corrections(errors, [1e-15], 50e-12)


def test_table_reads_names_and_rejects_bad_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 0\n2e-9 0 1\n")
    table = measure.read_table(good, ["v(a)"])
    assert list(table["v(b)"]) == [1, 0, 1]

    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(ragged)
    with pytest.raises(MeasureError):
        measure.read_table(good, ["v(c)"])
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("time v(a)\n0 0\n1e-9 1\n1e-9 1\n2e-9 0\n")
    assert measure.read_table(repeated)["time"].size == 4
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n0 0\n2e-9 1\n1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(backwards)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.read_table(empty)


def test_high_count_reads_a_flag_three_quarters_into_each_cycle():
    time, flag = square(REF_PERIOD, 0.5, 10, delay=REF_PERIOD / 2)
    starts = np.arange(9) * REF_PERIOD
    assert measure.high_count(time, flag, 0.9, starts + 0.75 * REF_PERIOD) == 9
    assert measure.high_count(time, flag, 0.9, starts + 0.25 * REF_PERIOD) == 0
    assert measure.high_count(time, 1.8 - flag, 0.9, starts + 0.75 * REF_PERIOD) == 0


def test_high_count_of_single_high_cycles():
    time = np.linspace(0, 10 * REF_PERIOD, 10001)
    flag = np.where((time > 2.5 * REF_PERIOD) & (time < 3.9 * REF_PERIOD), 1.8, 0.0)
    flag += np.where((time > 7.6 * REF_PERIOD) & (time < 7.9 * REF_PERIOD), 1.8, 0.0)
    instants = (np.arange(9) + 0.75) * REF_PERIOD
    assert measure.high_count(time, flag, 0.9, instants) == 3


def test_high_count_rejects_instants_outside_and_garbled_input():
    time, flag = square(REF_PERIOD, 0.5, 4)
    with pytest.raises(MeasureError):
        measure.high_count(time, flag, 0.9, [5 * REF_PERIOD])
    with pytest.raises(MeasureError):
        measure.high_count(time, flag, 0.9, [])
    with pytest.raises(MeasureError):
        measure.high_count(time, flag[:-1], 0.9, [REF_PERIOD])


def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 10e-9])
    value = np.array([1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.time_average(time, value) == pytest.approx(1.0)
    ramp = np.array([0.0, 0.1, 0.11, 0.12, 1.0])
    assert measure.time_average(time, ramp) == pytest.approx(0.5, rel=1e-9)
    assert measure.time_average(time, 2 * ramp) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.time_average(time[:1], value[:1])


def test_step_error_is_the_largest_gap_over_the_step():
    model = np.array([-1.0, -0.6, -0.2, 0.1, 0.0])
    simulated = np.array([-1.0, -0.5, -0.3, 0.1, 0.05])
    assert measure.step_error_pct(simulated, model, -1.0) == pytest.approx(10.0)
    assert measure.step_error_pct(model, simulated, -1.0) == pytest.approx(10.0)
    assert measure.step_error_pct(simulated * 2, model * 2, -2.0) == pytest.approx(10.0)
    assert measure.step_error_pct(-simulated, model, -1.0) > 100


def test_step_error_rejects_garbled_responses():
    with pytest.raises(MeasureError):
        measure.step_error_pct([0.0, 1.0], [0.0], 1.0)
    with pytest.raises(MeasureError):
        measure.step_error_pct([0.0, np.nan], [0.0, 1.0], 1.0)
    with pytest.raises(MeasureError):
        measure.step_error_pct([0.0, 1.0], [0.0, 1.0], 0.0)


def test_window_average_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 2.0, 5.0, 10.0])
    assert measure.window_average(time, time, 2.5, 6.5) == pytest.approx(4.5)
    assert measure.window_average(time, -time, 2.5, 6.5) == pytest.approx(-4.5)
    assert measure.window_average(time, time, 0.0, 10.0) == pytest.approx(5.0)


def test_window_average_leaves_out_what_lies_outside():
    time = np.linspace(0, 20e-9, 801)
    current = 1.8e-3 + 0.6e-3 * np.sin(2 * np.pi * 2e9 * time) + np.where(time < 2e-9, 3e-3, 0.0)
    assert measure.window_average(time, current, 4e-9, 19e-9) == pytest.approx(1.8e-3, rel=1e-4)
    assert measure.window_average(time, current, 0.0, 19e-9) > 2.0e-3


def test_window_average_rejects_a_bad_window():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.window_average(time, time, 0.6, 0.4)
    with pytest.raises(MeasureError):
        measure.window_average(time, time, 0.5, 1.2)
    with pytest.raises(MeasureError):
        measure.window_average(time, time, -0.1, 0.5)
    with pytest.raises(MeasureError):
        measure.window_average(time, time[:-1], 0.2, 0.5)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycles_known_answer(duty):
    time, value = square(2e-9, duty, 12, delay=0.25e-9)
    duties = measure.duty_cycles(time, value, 0.9, 0.0, 24e-9)
    assert duties.size == 11
    assert duties == pytest.approx(duty, abs=0.01)
    assert measure.duty_cycles(time, 1.8 - value, 0.9, 0.0, 24e-9) == pytest.approx(1 - duty, abs=0.01)


def test_duty_cycles_only_within_the_window():
    time, value = square(2e-9, 0.4, 12, delay=0.25e-9)
    assert measure.duty_cycles(time, value, 0.9, 4e-9, 13e-9).size == 4
    assert measure.duty_cycles(time, value, 0.9, 4e-9, 12e-9).size == 3


def test_duty_cycles_reject_missing_edges():
    time, value = square(2e-9, 0.4, 12)
    with pytest.raises(MeasureError):
        measure.duty_cycles(time, value, 0.9, 4.1e-9, 5.9e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycles(time, np.zeros_like(value), 0.9, 0.0, 24e-9)
    touching = np.array([-1.0, 0.0, -1.0, 1.0, -1.0, 0.0, -1.0, 1.0, -1.0])
    with pytest.raises(MeasureError):
        measure.duty_cycles(np.arange(9.0), touching, 0.0, 0.0, 8.0)
