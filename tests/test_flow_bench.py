import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow_bench
from flow_bench import ReportError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# route

def test_route_takes_the_last_count():
    assert flow_bench.route_violations(case("flow_route.log")) == 3


def test_route_takes_the_last_run_after_antenna_repair():
    assert flow_bench.route_violations(case("flow_route_rerun.log")) == 0


def test_route_unfinished_fails():
    with pytest.raises(ReportError):
        flow_bench.route_violations(case("flow_route_unfinished.log"))


def test_route_garbled_count_fails():
    with pytest.raises(ReportError):
        flow_bench.route_violations(case("flow_route_garbled.log"))


# slack

def test_corner_known_answer():
    assert flow_bench.corner_slacks(case("flow_timing_slow.txt")) == (0.412, 0.297)
    assert flow_bench.corner_slacks(case("flow_timing_negative.txt")) == (-0.218, 0.154)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    reports = [case(f"flow_timing_{corner}.txt") for corner in order]
    assert flow_bench.worst_slacks(reports) == (0.412, 0.105)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_negative_setup_wins(order):
    pair = [case("flow_timing_fast.txt"), case("flow_timing_negative.txt")]
    assert flow_bench.worst_slacks([pair[i] for i in order]) == (-0.218, 0.105)


@pytest.mark.parametrize("name", ["flow_timing_no_hold.txt", "flow_timing_garbled.txt",
                                  "flow_power_typ.txt"])
def test_incomplete_or_garbled_timing_fails(name):
    with pytest.raises(ReportError):
        flow_bench.corner_slacks(case(name))


def test_no_corners_fails():
    with pytest.raises(ReportError):
        flow_bench.worst_slacks([])


# power

def test_power_known_answer():
    assert flow_bench.total_power_mw(case("flow_power_typ.txt")) == pytest.approx(4.2039)


@pytest.mark.parametrize("name", ["flow_power_garbled.txt", "flow_timing_slow.txt"])
def test_garbled_power_fails(name):
    with pytest.raises(ReportError):
        flow_bench.total_power_mw(case(name))


# files

def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.figures(tmp_path)
