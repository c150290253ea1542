import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
import pytest

from model.loop import (LoopParameters, frequency_step_response, loop_metrics, open_loop_gain,
                        phase_step_response)


def first_cut(**changes):
    values = dict(kvco_hz_per_v=50e6, icp_a=20e-6, r1_ohm=37e3, c1_f=80e-12, c2_f=6e-12,
                  r3_ohm=20e3, c3_f=6e-12, ratio=27.3)
    values.update(changes)
    return LoopParameters(**values)


def planned(**changes):
    values = dict(kvco_hz_per_v=50e6, icp_a=20e-6, r1_ohm=25e3, c1_f=170e-12, c2_f=2.5e-12,
                  r3_ohm=18e3, c3_f=0.7e-12, ratio=27.3)
    values.update(changes)
    return LoopParameters(**values)


def test_first_cut_filter_fails_as_found_in_review():
    metrics = loop_metrics(first_cut())
    assert metrics["phase_margin_deg"] == pytest.approx(43.5, abs=0.3)
    assert metrics["peaking_db"] == pytest.approx(3.0, abs=0.1)
    assert metrics["bandwidth_hz"] == pytest.approx(306e3, rel=0.02)


def test_planned_filter():
    metrics = loop_metrics(planned())
    assert metrics["bandwidth_hz"] == pytest.approx(198e3, rel=0.03)
    assert metrics["phase_margin_deg"] == pytest.approx(70, abs=1.5)
    assert metrics["peaking_db"] == pytest.approx(1.4, abs=0.1)


def test_recentred_pump_with_measured_gain_and_load():
    metrics = loop_metrics(planned(kvco_hz_per_v=80e6, icp_a=12.5e-6, c3_f=1.6e-12))
    assert metrics["bandwidth_hz"] == pytest.approx(205e3, rel=0.05)


@pytest.mark.parametrize("name", ["kvco_hz_per_v", "icp_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm",
                                  "c3_f", "ratio"])
def test_a_factor_of_two_in_any_parameter_shows(name):
    # the planned ladder's second pole sits far out, so the ladder's own values are tried on the first cut
    build = first_cut if name in ("c2_f", "r3_ohm", "c3_f") else planned
    reference = loop_metrics(build())
    value = getattr(build(), name)
    for factor in (0.5, 2.0):
        changed = loop_metrics(build(**{name: value * factor}))
        moved = (abs(changed["bandwidth_hz"] / reference["bandwidth_hz"] - 1) > 0.05
                 or abs(changed["phase_margin_deg"] - reference["phase_margin_deg"]) > 2)
        assert moved, (name, factor)


def test_gain_falls_with_frequency_and_lags_past_ninety_degrees():
    gain = open_loop_gain(planned(), np.array([1e3, 1e6]))
    assert abs(gain[0]) > 1 > abs(gain[1])
    assert np.degrees(np.angle(gain[1])) < -90


def test_step_responses_start_at_the_step_and_settle():
    params = planned(kvco_hz_per_v=80e6, icp_a=12.5e-6, c3_f=1.6e-12)
    times = np.array([0.0, 1e-9, 40e-6])
    error = frequency_step_response(params, 18e6, times)
    assert error[0] == pytest.approx(18e6, rel=1e-3)
    assert abs(error[-1]) < 1e3
    phase = phase_step_response(params, -1e-9, times)
    assert phase[0] == pytest.approx(-1e-9, rel=1e-3)
    assert abs(phase[-1]) < 1e-12


def test_wider_loop_settles_sooner():
    times = np.linspace(0, 20e-6, 400)
    slow = np.abs(frequency_step_response(planned(icp_a=10e-6), 1e6, times))
    fast = np.abs(frequency_step_response(planned(icp_a=20e-6), 1e6, times))
    assert times[np.nonzero(fast > 1e3)[0][-1]] < times[np.nonzero(slow > 1e3)[0][-1]]


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_bad_parameters_fail(value):
    with pytest.raises(ValueError):
        planned(c2_f=value)
