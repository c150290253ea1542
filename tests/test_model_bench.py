import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np
import pytest

from model import fit


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", "bench/model.py")
spur_bench = load("spur_bench", "bench/spur.py")
CASES = ROOT / "tests" / "cases"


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
    points = bench.operating_points(tank(), 0.9, 1.8, 256)
    assert len(points) == 9
    landings = [vctrl for label, _, _, vctrl in points if label.startswith("landing")]
    assert min(landings) < 0.9 < max(landings)
    assert all(0.45 <= v <= 1.35 for v in landings)


def test_a_finer_count_brings_the_landings_in():
    coarse = bench.operating_points(tank(), 0.9, 1.8, 256)
    fine = bench.operating_points(tank(), 0.9, 1.8, 512)
    for index, ((_, code, target, _), (_, same, nearer, _)) in enumerate(zip(coarse[3:], fine[3:])):
        middle = tank().frequency(code, 0.9)
        assert same == code
        assert abs(target - middle) - abs(nearer - middle) == pytest.approx(
            bench.CHANNELS_HZ[index // 2] / 512)


def test_a_landing_just_past_compliance_is_taken_there_and_labelled():
    short = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                     (2.8e-22, 0.0, -1.3e-22), (0.012, 0.0, -0.027))
    past = {label: vctrl for label, _, _, vctrl in bench.operating_points(short, 0.9, 1.8, 256)
            if "past" in label}
    assert past == {"landing above code 7 near 1747.4 MHz, 16 mV past the pump's compliance":
                    pytest.approx(1.366, abs=1e-3),
                    "landing above code 5 near 1784.8 MHz, 39 mV past the pump's compliance":
                    pytest.approx(1.389, abs=1e-3)}
    further = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                       (2.8e-22, 0.0, -1.2e-22), (0.012, 0.0, -0.027))
    points, unreachable = bench.reachable(bench.operating_points(further, 0.9, 1.8, 256))
    assert len(points) == 8
    assert unreachable[0][0].startswith("landing above code 5 near 1784.8 MHz, 1808.4 MHz, out of reach")
    assert unreachable[0][3] is None


def test_landing_ranges_cover_every_code_that_holds_a_channel():
    model = tank()
    ranges = bench.landing_ranges(model, 0.9, 1.8, 512, 0.5e6)
    codes = sorted({code for _, code, _, _ in ranges})
    chosen = {bench.search_code(model, 0.9, channel) for channel in bench.CHANNELS_HZ}
    assert chosen <= set(codes)
    assert codes == list(range(codes[0], codes[-1] + 1))
    for code in codes:
        middle = model.frequency(code, 0.9)
        reach = bench.band_step(model, 0.9, code) / 2 + middle / 512
        targets = sorted(target for _, at, target, _ in ranges if at == code)
        assert targets[0] == pytest.approx(max(middle - reach, min(bench.CHANNELS_HZ)))
        assert targets[-1] == pytest.approx(min(middle + reach, max(bench.CHANNELS_HZ)))
        assert max(np.diff(targets), default=0.0) <= 0.5e6 + 1.0
    middle_code = bench.search_code(model, 0.9, bench.CHANNELS_HZ[1])
    pulls = [target - model.frequency(middle_code, 0.9) for _, at, target, _ in ranges
             if at == middle_code]
    assert min(pulls) < -10e6 and max(pulls) > 10e6
    for label, code, target, vctrl in ranges:
        assert label.startswith(f"range of code {code}, pull ")
        assert model.frequency(code, vctrl) == pytest.approx(target, abs=10.0)


def test_a_range_point_out_of_reach_is_kept_and_labelled():
    short = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                     (0.5e-22, 0.0, -0.5e-22), (0.0, 0.0, 0.0))
    points, beyond = bench.reachable(bench.landing_ranges(short, 0.9, 1.8, 256))
    assert points and beyond
    assert all(vctrl is None and "out of reach" in label for label, _, _, vctrl in beyond)
    assert any("past the pump's compliance" in label for label, *_ in points)


def test_worst_points_in_either_order():
    cases = [dict(result(150e3, 66.0, 1.8), label="a"), dict(result(260e3, 61.0, 1.5), label="b"),
             dict(result(200e3, 64.0, 1.9), label="c")]
    for ordered in (cases, cases[::-1]):
        worst = bench.worst_points(ordered)
        assert [worst[name]["label"] for name in ("bandwidth_low", "bandwidth_high",
                                                   "phase_margin", "peaking")] == ["a", "b", "b", "c"]


def test_a_landing_outside_compliance_fails():
    flat = fit.Tank(6.82e-21, (2.21e-22, 4.36e-22, 8.73e-22, 1.76e-21), (0.45, 0.9, 1.35),
                    (0.2e-22, 0.0, -0.2e-22), (0.0, 0.0, 0.0))
    with pytest.raises(bench.BenchError):
        bench.operating_points(flat, 0.9, 1.8, 256)


def test_spur_bench_extremes_come_from_the_parameter_curves():
    model = tank()
    curves = fit.Curves(fit.curve_values(model, 0.9, 1.8))
    assert curves.frequency(7, 0.9) == pytest.approx(model.frequency(7, 0.9))
    low, high = spur_bench.landing_extremes(curves, 0.9, 1.8)
    assert 0.45 < low < 0.9 < high < 1.35


def logic(icp_code=5):
    values = bench.read_logic(CASES / "model_registers.txt", CASES / "model_sequencer.txt")
    values["icp_code"] = icp_code
    return values


def test_pump_code_from_the_pull_table():
    # between the bounds every code keeps the base; above 8 MHz a slow tank's codes (up to 4)
    # get 12 eighths, a fast tank's (9 and up) 8, and the rest 10; below -9 MHz a fast tank's 10,
    # and below -14 MHz codes 11 and up 12
    pulls = [-20e6, -14e6, -13.9e6, -9e6, -8.9e6, 0.0, 7.9e6, 8e6, 20e6]
    assert [bench.pump_code(pull, 3, "pull", logic(4)) for pull in pulls] == [4, 4, 4, 4, 4, 4, 4, 6, 6]
    assert [bench.pump_code(pull, 7, "pull", logic(4)) for pull in pulls] == [4, 4, 4, 4, 4, 4, 4, 5, 5]
    assert [bench.pump_code(pull, 9, "pull", logic(4)) for pull in pulls] == [5, 5, 5, 5, 4, 4, 4, 4, 4]
    assert [bench.pump_code(pull, 11, "pull", logic(4)) for pull in pulls] == [6, 6, 5, 5, 4, 4, 4, 4, 4]
    assert [bench.pump_code(20e6, code, "pull", logic(4)) for code in (4, 5, 8, 9)] == [6, 5, 5, 4]
    assert [bench.pump_code(-20e6, code, "pull", logic(4)) for code in (8, 9, 10, 11)] == [4, 5, 5, 6]
    assert bench.pump_code(20e6, 0, "pull", logic(12)) == 15
    assert bench.pump_code(20e6, 6, "pull", logic(2)) == 3
    assert bench.pump_code(20e6, 3, "register", logic()) == 5
    with pytest.raises(bench.BenchError):
        bench.pump_code(0.0, 3, "table", logic())
    without = logic()
    without["pull_table"] = None
    with pytest.raises(bench.BenchError):
        bench.pump_code(0.0, 3, "pull", without)


def test_a_landing_keeps_the_pump_codes_of_a_count_either_way(monkeypatch):
    monkeypatch.setattr(bench, "LOGIC", logic(4))
    model = tank()
    middle = model.frequency(7, 0.9)
    # a count is about 3.4 MHz at 512 cycles and 6.8 MHz at 256, against the bound at 8 MHz
    assert bench.pump_codes(model, 0.9, "landing above", 7, middle + 9e6, 512, "pull") == [4, 5]
    assert bench.pump_codes(model, 0.9, "landing above", 7, middle + 12e6, 512, "pull") == [5]
    slow = model.frequency(3, 0.9)
    assert bench.pump_codes(model, 0.9, "landing above", 3, slow + 12e6, 256, "pull") == [4, 6]
    assert bench.pump_codes(model, 0.9, "landing below", 7, middle - 12e6, 512, "pull") == [4]
    assert bench.pump_codes(model, 0.9, "channel", 7, middle + 9e6, 256, "pull") == [5]
    assert bench.pump_codes(model, 0.9, "landing above", 7, middle + 1e6, 256, "pull") == [4]
    assert bench.pump_codes(model, 0.9, "landing above", 7, middle + 12e6, 256, "register") == [4]


def test_a_landing_reads_whole_counts_within_one_count_of_its_pull(monkeypatch):
    monkeypatch.setattr(bench, "LOGIC", logic(4))
    model = tank()
    middle = model.frequency(7, 0.9)
    # 5 MHz is 1.46 counts, so the miss reads one or two counts, both under the 8 MHz bound
    assert bench.pump_codes(model, 0.9, "range of code 7", 7, middle + 5e6, 512, "pull") == [4]
    # exactly two counts reads one, two or three, and three counts pass the bound
    target = middle / (1 - 2 / 512)
    assert bench.pump_codes(model, 0.9, "range of code 7", 7, target, 512, "pull") == [4, 5]
    slow = model.frequency(3, 0.9)
    target = slow / (1 - 2 / 512)
    assert bench.pump_codes(model, 0.9, "range of code 3", 3, target, 512, "pull") == [4, 6]
    target = slow / (1 - 1.9 / 512)
    assert bench.pump_codes(model, 0.9, "range of code 3", 3, target, 512, "pull") == [4]


def test_loop_gain_spread_in_either_order():
    results = [{"loop_gain": 2.0}, {"loop_gain": 5.0}, {"loop_gain": 3.0}]
    assert bench.gain_spread(results) == pytest.approx(2.5)
    assert bench.gain_spread(results[::-1]) == pytest.approx(2.5)


def test_the_word_moves_to_the_threshold_inward_and_to_the_reach_outward():
    model = tank()
    logic = {"threshold_hz": 7e6, "reach_hz": 16e6}
    middle = model.frequency(7, 0.9)
    near = [("landing above code 7", 7, middle + 12e6, 1.1), ("channel", 7, middle, 0.9),
            ("landing below code 7, 3 mV past", 7, middle - 20e6, 0.7)]
    cases = bench.moved_word_cases(model, 0.9, 1.8, near, logic, 256)
    moved = [target - middle for _, _, target, _ in cases]
    # 20 MHz below reads as three counts, so the word may go out to the miss those give
    miss = 3 * (middle - 20e6) / 256
    assert moved == pytest.approx([5e6, 16e6, -13e6, -miss], abs=1.0)
    assert [label for label, *_ in cases][:2] == [
        "landing above code 7, word moved 7.00 MHz toward vmid",
        "landing above code 7, word moved 4.00 MHz away from vmid"]
    for _, code, target, vctrl in cases:
        assert model.frequency(code, vctrl) == pytest.approx(target, abs=10.0)


def test_logic_values_come_from_the_rtl():
    values = bench.read_logic(CASES / "model_registers.txt", CASES / "model_sequencer.txt")
    assert values["window_cycles"] == 256
    assert values["deciding_cycles"] == 512
    assert values["threshold_hz"] == pytest.approx(7e6)
    assert values["reach_hz"] == pytest.approx(16e6)
    assert values["icp_code"] == 5
    assert values["pull_table"] == {"bounds": [-917504, -589824, 524288], "codes": [4, 9, 11],
                                    "scales": [12, 10, 8, 10, 12]}
    alone = bench.read_logic(CASES / "model_registers.txt", CASES / "model_registers.txt")
    assert alone["deciding_cycles"] == 256
    assert alone["pull_table"] is None


def test_a_partial_or_garbled_pull_table_fails(tmp_path):
    text = (CASES / "model_sequencer.txt").read_text()
    for garbled in (text.replace("FAST_ABOVE_SCALE = 5'd8", "FAST_ABOVE_SCALE = 8"),
                    text.replace("FAST_CODES = 4'd9", "FAST_CODES = 4'd3"),
                    text.replace("BELOW_BOUND = -31'sd589824", "BELOW_BOUND = 31'sd589824"),
                    text.replace("FAR_BELOW_BOUND = -31'sd917504", "FAR_BELOW_BOUND = -31'sd9175"),
                    text.replace("FAR_CODES = 4'd11", "FAR_CODES = 4'd7"),
                    text.replace("    localparam logic [4:0] FAR_BELOW_SCALE = 5'd12;\n", "")):
        (tmp_path / "sequencer.sv").write_text(garbled)
        with pytest.raises(bench.BenchError):
            bench.pull_table(tmp_path / "sequencer.sv")


def test_logic_without_a_value_fails(tmp_path):
    for missing in ("window_length <=", "THRESHOLD_RESET", "icp <="):
        text = (CASES / "model_registers.txt").read_text().replace(missing, "unused")
        (tmp_path / "registers.sv").write_text(text)
        with pytest.raises(bench.BenchError):
            bench.read_logic(tmp_path / "registers.sv", CASES / "model_sequencer.txt")
    with pytest.raises(bench.BenchError):
        bench.read_logic(tmp_path / "missing.sv", CASES / "model_sequencer.txt")


def check(slope_error=0.0, offset=0.0):
    points = [("landing above code 7", 7, 1.76e9, 1.2), ("landing below code 7", 7, 1.72e9, 0.6)]
    checked = []
    for _, code, target, vctrl in points:
        for side in (-1, 1):
            measured = target + side * 0.04 * 40e6
            fitted = target + side * 0.04 * 40e6 * (1 + slope_error) + offset
            checked.append((code, vctrl + side * 0.04, measured, fitted))
    return points, checked


def test_the_fit_is_checked_at_the_extreme_landings():
    points = [("channel", 7, 1.75e9, 0.2), ("landing above", 7, 1.76e9, 1.2),
              ("landing below", 7, 1.74e9, 0.6), ("landing above", 5, 1.8e9, 1.3),
              ("landing below", 5, 1.78e9, 0.7)]
    for ordered in (points, points[::-1]):
        assert [vctrl for *_, vctrl in bench.extreme_landings(ordered)] == [0.6, 1.3]


def test_fit_check_passes_a_close_fit_and_fails_a_far_one(capsys):
    assert bench.print_check(*check(0.05, 0.3e6)) == []
    assert "slope 40.0 MHz/V measured, 42.0 fitted (+5.0 %)" in capsys.readouterr().out
    assert len(bench.print_check(*check(-0.15))) == 1
    assert len(bench.print_check(*check(0.0, 2e6))) == 1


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
