import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "prescaler_post.py"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
CLOCK_PERIOD = 0.5e-9
SAMPLE = 25e-12
EDGE = 40e-12
HEADER = "time clock v(mux) v(ck) v(step) v(stretch) supply bias ph0 ph1 ph2 ph3"

SETTLE = 8
PROGRAM = 5
SWALLOW = [1, 1, 1, 1, 2, 2, 3, 2, 2, 3, 3, 3]
TAIL = 8
PERIODS = SETTLE + PROGRAM * len(SWALLOW) + TAIL - 4

# mux rises 0.86 of an input cycle after the input's rising crossing, ck 70 ps and step 258 ps after mux
MUX_PHASE = 0.86
CK_DELAY = 70e-12
STEP_RISE = 258e-12
STEP_FALL = 210e-12

# converter outputs: ph k rises k input cycles after ph0, 0.3 of a cycle after the input's crossing
LAGS = (0.3, 1.3, 2.3, 3.3)
DUTIES = (0.5, 0.5, 0.5, 0.5)

# supply with a ripple at the input rate and a surge at the start, which the judged periods leave out
SUPPLY = 1.8e-3
RIPPLE = 0.6e-3
SURGE = 3e-3
BIAS = 18.9e-6


def plan(swallow=SWALLOW, program=PROGRAM):
    """The bench pattern's marks: each divided period opens with its swallowed prescaler periods."""
    marks = [False] * SETTLE
    for count in swallow:
        marks += [True] * count + [False] * (program - count)
    return marks + [False] * TAIL


def logic(rises, falls):
    """Breakpoints of a signal that starts low and moves at the given rises and falls."""
    moves = sorted([(time, 0.0, VDD) for time in rises] + [(time, VDD, 0.0) for time in falls])
    xs, ys = [0.0], [0.0]
    for time, before, after in moves:
        xs += [time - EDGE / 2, time + EDGE / 2]
        ys += [before, after]
    return np.array(xs), np.array(ys)


def phase_traces(end, period, lags, duties):
    traces = []
    for lag, duty in zip(lags, duties):
        rises = period * (lag + 4 * np.arange(int(end / (4 * period)) + 1))
        traces.append(logic(rises, rises + duty * 4 * period))
    return traces


def waveforms(marks, cycles=None, steps=None, offsets=None, phase=MUX_PHASE, period=CLOCK_PERIOD,
              lags=LAGS, duties=DUTIES):
    """Sampled bench output. The first period is the start from the operating point, five cycles
    long. A stretched period holds mux high for three cycles, as the phase select does."""
    marks = np.asarray(marks, dtype=bool)
    if cycles is None:
        cycles = 4 + marks.astype(int)
        cycles[0] = 5
    cycles = np.asarray(cycles)
    edges = period * (2 + phase + np.concatenate([[0], np.cumsum(cycles)]))
    if offsets is not None:
        edges = edges + np.asarray(offsets)
    high = np.where(np.concatenate([cycles, [4]]) > 4, 3, 2) * period
    falls = edges + high

    # a step that rises after edge i - 1 stretches period i
    if steps is None:
        steps = np.nonzero(marks)[0] - 1
    steps = np.asarray(steps, dtype=int)
    step = logic(edges[steps] + STEP_RISE, falls[steps] + STEP_FALL)

    change = np.nonzero(np.diff(np.concatenate([[False], marks])))[0]
    stretch = logic(edges[change[::2]] + 2e-12, edges[change[1::2]] + 2e-12)

    mux = logic(edges, falls)
    ck = logic(edges + CK_DELAY, falls + CK_DELAY)
    end = edges[-1] + 3 * period
    traces = [mux, ck, step, stretch]
    phases = phase_traces(end, period, lags, duties)
    time = np.union1d(np.arange(0, end, SAMPLE), np.concatenate([trace[0] for trace in traces + phases]))
    time = time[(time >= 0) & (time <= end)]
    supply = SUPPLY + RIPPLE * np.sin(2 * np.pi * time / period) + np.where(time < 2e-9, SURGE, 0.0)
    columns = [time, np.sin(2 * np.pi * time / period)]
    columns += [np.interp(time, *trace) for trace in traces]
    columns += [supply, np.full(time.size, BIAS)]
    columns += [np.interp(time, *trace) for trace in phases]
    return np.column_stack(columns)


def bump(table, column, centre, height, width=200e-12):
    """Add a triangular pulse to one column, its peak on a sample."""
    centre = SAMPLE * round(centre / SAMPLE)
    table[:, column] += height * np.clip(1 - np.abs(table[:, 0] - centre) / (width / 2), 0, None)
    return table


def write(folder, table, header=HEADER):
    path = folder / "prescaler.txt"
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


def post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def judge(folder):
    done = post(folder)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures


def selects(marks):
    return np.concatenate([[0], np.cumsum(marks)]) % 4


def test_correct_run_has_no_errors(tmp_path):
    write(tmp_path, waveforms(plan()))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["swallow_errors"] == 0
    assert figures["mux_errors"] == 0
    assert figures["ck_errors"] == 0
    assert figures["periods_checked"] == PERIODS
    assert figures["steps_checked"] == sum(SWALLOW)
    assert figures["runs_covered"] == 12
    assert figures["phases_covered"] == 4
    assert figures["wraps_checked"] == 6
    assert figures["phase_skew_ps"] == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("period, cycles", [(SETTLE, 4), (SETTLE + 1, 5), (40, 3), (41, 6)])
def test_one_period_of_the_wrong_length_is_one_error(tmp_path, period, cycles):
    marks = plan()
    counts = 4 + np.asarray(marks, dtype=int)
    counts[0] = 5
    counts[period] = cycles
    write(tmp_path, waveforms(marks, counts))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["swallow_errors"] == 1


@pytest.mark.parametrize("column, height, mux, ck", [(2, 1.2, 2, 0), (3, 1.2, 0, 2), (2, 0.6, 0, 0)])
def test_runt_in_either_clock_splits_a_period(tmp_path, column, height, mux, ck):
    table = bump(waveforms(plan()), column, edge(plan(), 30) + 3 * CLOCK_PERIOD, height)
    write(tmp_path, table)
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["mux_errors"] == mux
    assert figures["ck_errors"] == ck
    assert figures["swallow_errors"] == max(mux, ck)


def test_stretch_one_period_late_is_caught(tmp_path):
    marks = plan()
    counts = 4 + np.concatenate([[False], marks[:-1]]).astype(int)
    counts[0] = 5
    write(tmp_path, waveforms(marks, counts))
    assert judge(tmp_path)[1]["swallow_errors"] == 2 * len(SWALLOW)


def test_stretch_one_period_early_is_caught(tmp_path):
    marks = plan()
    counts = 4 + np.concatenate([marks[1:], [False]]).astype(int)
    counts[0] = 5
    write(tmp_path, waveforms(marks, counts))
    assert judge(tmp_path)[1]["swallow_errors"] == 2 * len(SWALLOW)


@pytest.mark.parametrize("shift", [-3e-12, 3e-12])
def test_edges_beside_a_clock_crossing_count_right(tmp_path, shift):
    marks = plan()
    offsets = np.where(np.arange(len(marks) + 1) % 2, shift, -shift)
    write(tmp_path, waveforms(marks, offsets=offsets, phase=0.0))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["swallow_errors"] == 0
    assert figures["phase_skew_ps"] < 6.5


def test_counts_follow_the_input_clock(tmp_path):
    marks = plan()
    counts = 4 + np.asarray(marks, dtype=int)
    counts[0] = 5
    counts[30] += 1
    write(tmp_path, waveforms(marks, counts, period=1 / 1.7e9))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["swallow_errors"] == 1


def test_inverted_clock_counts_the_same(tmp_path):
    table = waveforms(plan())
    table[:, 1] = -table[:, 1]
    write(tmp_path, table)
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["swallow_errors"] == 0


@pytest.mark.parametrize("delay", [5e-12, -5e-12])
def test_phase_skew_in_either_direction(tmp_path, delay):
    marks = plan()
    offsets = np.where(selects(marks) == 2, delay, 0.0)
    write(tmp_path, waveforms(marks, offsets=offsets))
    assert judge(tmp_path)[1]["phase_skew_ps"] == pytest.approx(5, abs=0.2)


def test_phase_skew_spans_the_earliest_and_latest_phase(tmp_path):
    marks = plan()
    offsets = np.select([selects(marks) == 0, selects(marks) == 3], [4e-12, -6e-12], 0.0)
    write(tmp_path, waveforms(marks, offsets=offsets))
    assert judge(tmp_path)[1]["phase_skew_ps"] == pytest.approx(10, abs=0.2)


def test_step_in_the_wrong_period_fails(tmp_path):
    marks = plan()
    steps = np.nonzero(marks)[0] - 1
    steps[5] -= 1
    write(tmp_path, waveforms(marks, steps=steps))
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["swallow_errors"] == 0


def test_missing_step_fails(tmp_path):
    marks = plan()
    write(tmp_path, waveforms(marks, steps=np.nonzero(marks)[0][1:] - 1))
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["steps_checked"] == sum(SWALLOW) - 1


def test_pattern_missing_a_run_fails(tmp_path):
    write(tmp_path, waveforms(plan(SWALLOW[:-1])))
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["runs_covered"] == 11
    assert figures["swallow_errors"] == 0


def test_pattern_without_steps_fails(tmp_path):
    write(tmp_path, waveforms(plan([0] * len(SWALLOW))))
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["runs_covered"] == 0


def test_run_longer_than_the_counters_give_fails(tmp_path):
    write(tmp_path, waveforms(plan(SWALLOW + [4], program=7)))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "cannot issue" in done.stderr


def test_gap_shorter_than_the_counters_give_fails(tmp_path):
    write(tmp_path, waveforms(plan(program=4)))
    assert judge(tmp_path)[0] != 0


def edge(marks, index):
    return CLOCK_PERIOD * (2 + MUX_PHASE + 5 + sum(4 + int(mark) for mark in marks[1:index]))


@pytest.mark.parametrize("after, lost", [(0.1e-9, 1), (0.05e-9, 2)])
def test_period_cut_by_the_end_of_the_run_is_not_judged(tmp_path, after, lost):
    marks = plan()
    table = waveforms(marks)
    write(tmp_path, table[table[:, 0] <= edge(marks, len(marks) - 1) + after])
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["swallow_errors"] == 0
    assert figures["periods_checked"] == PERIODS - lost


def test_run_cut_by_the_end_of_the_run_is_not_covered(tmp_path):
    marks = plan()
    last = len(marks) - TAIL
    assert marks[last - PROGRAM:last] == [True] * 3 + [False] * 2
    table = waveforms(marks)
    write(tmp_path, table[table[:, 0] <= edge(marks, last - PROGRAM + 3) + 0.1e-9])
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["runs_covered"] == 11


def test_missing_file_fails(tmp_path):
    assert judge(tmp_path)[0] != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "prescaler.txt").write_text("")
    assert judge(tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "prescaler.txt").write_text((CASES / "prescaler_garbled.txt").read_text())
    assert judge(tmp_path)[0] != 0


def test_missing_column_fails(tmp_path):
    write(tmp_path, waveforms(plan())[:, :-1], header=HEADER.rsplit(" ", 1)[0])
    assert judge(tmp_path)[0] != 0


def test_too_few_periods_fail(tmp_path):
    (tmp_path / "prescaler.txt").write_text((CASES / "prescaler_short.txt").read_text())
    assert judge(tmp_path)[0] != 0


def test_run_cut_short_fails(tmp_path):
    table = waveforms(plan())
    write(tmp_path, table[table[:, 0] < 40e-9])
    assert judge(tmp_path)[0] != 0


def test_mux_that_never_switches_fails(tmp_path):
    table = waveforms(plan())
    table[:, 2] = 0.9
    write(tmp_path, table)
    assert judge(tmp_path)[0] != 0


def test_counters_clock_that_never_switches_fails(tmp_path):
    table = waveforms(plan())
    table[:, 3] = 0.0
    write(tmp_path, table)
    assert judge(tmp_path)[0] != 0


SUPPLY_COLUMN = 6
PHASE_COLUMN = 8


def replace_phase(table, phase, rises, falls):
    table[:, PHASE_COLUMN + phase] = np.interp(table[:, 0], *logic(rises, falls))
    return table


def test_current_over_the_judged_periods(tmp_path):
    write(tmp_path, waveforms(plan()))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["supply_ma"] == pytest.approx(1e3 * SUPPLY, abs=0.01)
    assert figures["bias_ua"] == pytest.approx(1e6 * BIAS, abs=0.01)


def test_current_follows_the_supply_column(tmp_path):
    table = waveforms(plan())
    table[:, SUPPLY_COLUMN] *= 2
    write(tmp_path, table)
    assert judge(tmp_path)[1]["supply_ma"] == pytest.approx(2e3 * SUPPLY, abs=0.02)


def test_supply_of_the_wrong_sign_fails(tmp_path):
    table = waveforms(plan())
    table[:, SUPPLY_COLUMN] = -table[:, SUPPLY_COLUMN]
    write(tmp_path, table)
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["swallow_errors"] == 0
    assert "supply_ma" not in figures


@pytest.mark.parametrize("duties", [(0.46, 0.50, 0.53, 0.55), (0.55, 0.53, 0.50, 0.46)])
def test_duty_of_each_phase(tmp_path, duties):
    write(tmp_path, waveforms(plan(), duties=duties))
    code, figures = judge(tmp_path)
    assert code == 0
    for phase, duty in enumerate(duties):
        assert figures[f"duty_ph{phase}_pct"] == pytest.approx(100 * duty, abs=0.2)
    assert figures["duty_min_pct"] == pytest.approx(46, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(55, abs=0.2)
    assert figures["phase_edge_skew_ps"] == pytest.approx(0, abs=0.2)


def test_equal_phases_have_no_skew(tmp_path):
    write(tmp_path, waveforms(plan()))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["phase_edge_skew_ps"] == pytest.approx(0, abs=0.2)
    for phase in range(4):
        assert figures[f"edge_ph{phase}_ps"] == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("delay", [6e-12, -6e-12])
def test_late_phase_edge_is_positive(tmp_path, delay):
    lags = np.array(LAGS) + np.array([0, 0, delay, 0]) / CLOCK_PERIOD
    write(tmp_path, waveforms(plan(), lags=lags))
    figures = judge(tmp_path)[1]
    assert figures["edge_ph2_ps"] == pytest.approx(0.75e12 * delay, abs=0.2)
    assert figures["edge_ph0_ps"] == pytest.approx(-0.25e12 * delay, abs=0.2)
    assert figures["phase_edge_skew_ps"] == pytest.approx(6, abs=0.2)


@pytest.mark.parametrize("offsets", [(4, -2, 0, -6), (-6, 0, -2, 4)])
def test_phase_edge_skew_spans_the_earliest_and_latest(tmp_path, offsets):
    lags = np.array(LAGS) + 1e-12 * np.array(offsets) / CLOCK_PERIOD
    write(tmp_path, waveforms(plan(), lags=lags))
    figures = judge(tmp_path)[1]
    for phase, offset in enumerate(offsets):
        assert figures[f"edge_ph{phase}_ps"] == pytest.approx(offset + 1, abs=0.2)
    assert figures["phase_edge_skew_ps"] == pytest.approx(10, abs=0.2)


def test_phase_edges_beside_an_input_crossing(tmp_path):
    lags = np.array([0.0, 1.0, 2.0, 3.0]) + np.array([-3e-12, 0, 0, 0]) / CLOCK_PERIOD
    write(tmp_path, waveforms(plan(), lags=lags))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["edge_ph0_ps"] == pytest.approx(-2.25, abs=0.2)
    assert figures["edge_ph3_ps"] == pytest.approx(0.75, abs=0.2)


def test_phases_out_of_order_fail(tmp_path):
    write(tmp_path, waveforms(plan(), lags=(0.3, 3.3, 2.3, 1.3)))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "after ph0" in done.stderr
    assert "swallow_errors = 0" in done.stdout


def test_phase_dividing_by_two_fails(tmp_path):
    table = waveforms(plan())
    rises = CLOCK_PERIOD * (1.3 + 2 * np.arange(int(table[-1, 0] / (2 * CLOCK_PERIOD))))
    write(tmp_path, replace_phase(table, 1, rises, rises + CLOCK_PERIOD))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "ph1 does not divide" in done.stderr


def test_phase_that_stops_fails(tmp_path):
    table = waveforms(plan())
    rises = CLOCK_PERIOD * (2.3 + 4 * np.arange(int(30e-9 / (4 * CLOCK_PERIOD))))
    write(tmp_path, replace_phase(table, 2, rises, rises + 2 * CLOCK_PERIOD))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "ph2 stops" in done.stderr


def test_phase_that_never_switches_fails(tmp_path):
    table = waveforms(plan())
    table[:, PHASE_COLUMN + 3] = 0.9
    write(tmp_path, table)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "ph3 never switches" in done.stderr
