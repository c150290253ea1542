import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
import pytest

from model import plot_lock
from model.plot_lock import TraceError

CASES = Path(__file__).resolve().parent / "cases"


def trace():
    return plot_lock.read_columns(CASES / "lock_trace.txt", plot_lock.TRACE_COLUMNS)


def sequence():
    return plot_lock.read_columns(CASES / "lock_sequence.txt", plot_lock.SEQUENCE_COLUMNS)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# run output

def test_run_of_the_lock_bench():
    run = plot_lock.read_run((CASES / "lock_run.txt").read_text())
    assert run.channel_hz == pytest.approx(1747.4e6)
    assert run.corner == "tt"
    assert run.parameters == "build/signoff/esparto/spec/model/tt/params_tt.txt"
    assert run.lock_time_us == 52.78


def test_run_without_lock_fails():
    text = (CASES / "lock_run.txt").read_text()
    with pytest.raises(TraceError):
        plot_lock.read_run(text.replace("lock = 1", "lock = 0"))
    with pytest.raises(TraceError):
        plot_lock.read_run(text.replace("lock_time_us = 52.78\n", ""))
    with pytest.raises(TraceError):
        plot_lock.read_run(text.replace("lock_time_us = 52.78", "lock_time_us = 5x.78"))
    with pytest.raises(TraceError):
        plot_lock.read_run("")


# columns

def test_columns_of_the_trace():
    rows = trace()
    assert len(rows["time_us"]) == 17
    assert rows["error_hz"][5] == 67.0e6
    assert rows["vctrl_v"][13] == 0.75


def test_garbled_or_missing_columns_fail(tmp_path):
    text = (CASES / "lock_trace.txt").read_text()
    with pytest.raises(TraceError):
        plot_lock.read_columns(write(tmp_path, "a.txt", text.replace("0.75000", "0.7x")),
                               plot_lock.TRACE_COLUMNS)
    with pytest.raises(TraceError):
        plot_lock.read_columns(write(tmp_path, "b.txt", text.replace("vctrl_v", "vin_v")),
                               plot_lock.TRACE_COLUMNS)
    with pytest.raises(TraceError):
        plot_lock.read_columns(write(tmp_path, "c.txt", text.replace(" 0.75000\n", "\n")),
                               plot_lock.TRACE_COLUMNS)
    with pytest.raises(TraceError):
        plot_lock.read_columns(write(tmp_path, "d.txt", text.splitlines()[0] + "\n"),
                               plot_lock.TRACE_COLUMNS)
    with pytest.raises(TraceError):
        plot_lock.read_columns(write(tmp_path, "e.txt", text.replace("3.00000", "1.50000")),
                               plot_lock.TRACE_COLUMNS)
    with pytest.raises(OSError):
        plot_lock.read_columns(tmp_path / "none.txt", plot_lock.TRACE_COLUMNS)


def test_files_of_other_edges_do_not_join():
    rows = trace()
    plot_lock.join(rows, sequence())
    shifted = dict(rows, time_us=rows["time_us"] + 0.5)
    with pytest.raises(TraceError):
        plot_lock.join(shifted, sequence())
    short = {name: values[:-1] for name, values in rows.items()}
    with pytest.raises(TraceError):
        plot_lock.join(short, sequence())


# phases

def test_phases_start_one_cycle_before_their_first_row():
    phase = plot_lock.phases(plot_lock.join(trace(), sequence()))
    assert phase.bias == (1.0, 3.0)
    assert phase.windows[0] == ((3.0, 4.0), (4.0, 5.0))
    assert phase.windows[1] == ((5.0, 6.0), (6.0, 7.0))
    assert phase.windows[4] == ((11.0, 12.0), (12.0, 13.0))
    assert phase.closed_us == 13.0
    assert phase.flag_us == 15.0


def test_missing_or_repeated_windows_fail():
    rows = plot_lock.join(trace(), sequence())
    missing = dict(rows, window=np.where(rows["window"] == 2, 1, rows["window"]))
    with pytest.raises(TraceError):
        plot_lock.phases(missing)
    swapped = dict(rows, window=rows["window"].copy())
    swapped["window"][[5, 6, 7, 8]] = [2, 2, 1, 1]
    with pytest.raises(TraceError):
        plot_lock.phases(swapped)
    never_locked = dict(rows, lock=np.zeros_like(rows["lock"]))
    with pytest.raises(TraceError):
        plot_lock.phases(never_locked)
    two_waits = dict(rows, state=np.where(rows["time_us"] == 5.0, 1, rows["state"]))
    with pytest.raises(TraceError):
        plot_lock.phases(two_waits)


def test_centred_mean_matches_the_lock_run():
    mean = plot_lock.centred_mean(np.arange(8.0), cycles=4)
    assert np.isnan(mean[[0, 1, 7]]).all()
    assert mean[2] == 1.5
    assert mean[6] == 5.5
    assert np.isnan(plot_lock.centred_mean(np.arange(3.0), cycles=4)).all()


def test_plot_of_the_case(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for case, name in (("lock_run.txt", "run.log"), ("lock_trace.txt", "trace.txt"),
                       ("lock_sequence.txt", "sequence.txt")):
        (folder / name).write_text((CASES / case).read_text())
    assert plot_lock.main([str(folder), str(tmp_path / "lock.png")]) == 0
    assert (tmp_path / "lock.png").stat().st_size > 1000
    (folder / "sequence.txt").unlink()
    assert plot_lock.main([str(folder), str(tmp_path / "other.png")]) == 1
    assert not (tmp_path / "other.png").exists()
