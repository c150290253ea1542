import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pytest

from model import fit


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", "bench/model.py")
spur_bench = load("spur_bench", "bench/spur.py")


def tank():
    return fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                    (2.8e-22, 0.0, -2.2e-22), (0.012, 0.0, -0.027))


def result(bandwidth, margin, peaking):
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "peaking_db": peaking}


def test_worst_dynamics_in_either_order():
    cases = [result(150e3, 66.0, 1.8), result(260e3, 61.0, 1.5)]
    for ordered in (cases, cases[::-1]):
        worst = bench.worst_dynamics(ordered)
        assert worst["bandwidth_low_khz"] == pytest.approx(150)
        assert worst["bandwidth_high_khz"] == pytest.approx(260)
        assert worst["phase_margin_deg"] == pytest.approx(61.0)
        assert worst["peaking_db"] == pytest.approx(1.8)


def test_search_picks_the_nearest_band():
    model = tank()
    middle = model.frequency(7, 0.9)
    assert bench.search_code(model, 0.9, middle + 1e6) == 7
    assert bench.search_code(model, 0.9, model.frequency(6, 0.9) - 1e6) == 6


def test_landings_straddle_the_chosen_code_inside_compliance():
    points = bench.operating_points(tank(), 0.9, 1.8)
    assert len(points) == 9
    landings = [vctrl for label, _, _, vctrl in points if label.startswith("landing")]
    assert min(landings) < 0.9 < max(landings)
    assert all(0.45 <= v <= 1.35 for v in landings)


def test_a_landing_just_past_compliance_is_taken_there_and_labelled():
    short = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                     (2.8e-22, 0.0, -1.3e-22), (0.012, 0.0, -0.027))
    past = {label: vctrl for label, _, _, vctrl in bench.operating_points(short, 0.9, 1.8)
            if "past" in label}
    assert past == {"landing above code 7 near 1747.4 MHz, 17 mV past the pump's compliance":
                    pytest.approx(1.367, abs=1e-3),
                    "landing above code 5 near 1784.8 MHz, 45 mV past the pump's compliance":
                    pytest.approx(1.395, abs=1e-3)}
    further = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                       (2.8e-22, 0.0, -1.2e-22), (0.012, 0.0, -0.027))
    with pytest.raises(bench.BenchError):
        bench.operating_points(further, 0.9, 1.8)


def test_a_landing_outside_compliance_fails():
    flat = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                    (0.2e-22, 0.0, -0.2e-22), (0.0, 0.0, 0.0))
    with pytest.raises(bench.BenchError):
        bench.operating_points(flat, 0.9, 1.8)


def test_spur_bench_extremes_come_from_the_parameter_curves():
    values = {"vmid_v": 0.9, "vdd_v": 1.8}
    model = tank()
    for code in range(16):
        for level, v in zip(("low", "mid", "high"), (0.45, 0.9, 1.35)):
            values[f"f_{level}_hz_c{code}"] = model.frequency(code, v)
    curves = fit.Curves(values)
    assert curves.frequency(7, 0.9) == pytest.approx(model.frequency(7, 0.9))
    low, high = spur_bench.landing_extremes(curves, 0.9, 1.8)
    assert 0.45 < low < 0.9 < high < 1.35


def lock_log(closed, lock, locked=1):
    return (f"search: code 4 at {closed} us, vmid frequency -19.83 MHz from the target\n"
            f"cycle_rms_khz = 5.90\nlock_time_us = {lock}\nlock = {locked}\n")


def test_lock_run_gives_the_tail_after_the_loop_closed():
    run = bench.lock_outcome(lock_log("30.25", "72.53"), "above")
    assert run["code"] == 4
    assert run["miss_mhz"] == pytest.approx(-19.83)
    assert run["tail_us"] == pytest.approx(42.28)
    assert bench.lock_outcome(lock_log("12.00", "40.00"), "below")["tail_us"] == pytest.approx(28.0)


def test_lock_run_unlocked_garbled_or_closing_late_fails():
    for output in (lock_log("30.25", "72.53", locked=0), lock_log("30.25", "72.53").replace("lock = 1", ""),
                   lock_log("x", "72.53"), lock_log("80.00", "72.53"), ""):
        with pytest.raises(bench.BenchError):
            bench.lock_outcome(output, "case")
