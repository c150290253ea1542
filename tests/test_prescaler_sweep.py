import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import prescaler_sweep  # noqa: E402
from prescaler_sweep import SweepError, outcome, parse_summary, sweep, verdict  # noqa: E402

SCRIPT = Path(prescaler_sweep.__file__)
LINE = ("prescaler tt f_clock=2200000000.0: periods_checked=73, phase_skew_ps=3.35, swallow_errors=0, "
        "supply_ma=1.7799, edge_ph1_ps=-2.59")

# a stand-in for signoff: wrong periods from FAIL_GHZ on, and no figure at 3.4 GHz
FAKE_SIGNOFF = """#!/usr/bin/env python3
import os
import sys
args = sys.argv[1:]
corner = args[args.index("--corner") + 1]
ghz = float(args[args.index("--at") + 1].split("=")[1]) / 1e9
if abs(ghz - 3.4) < 1e-6:
    print(f"prescaler {corner} f_clock={ghz * 1e9}: the post of bench prescaler exited with 2: ph1 never switches")
    sys.exit(1)
errors = 0 if ghz < float(os.environ["FAIL_GHZ"]) - 1e-6 else 7
print(f"prescaler {corner} f_clock={ghz * 1e9}: swallow_errors={errors}, supply_ma={1.5 + ghz / 10:.4f}")
print(f"row swallow, {'met' if errors == 0 else 'missed'}: {errors} (at most 0) at {corner}")
"""


def test_summary_line_gives_its_figures():
    figures, fault = parse_summary("row swallow, met\n" + LINE + "\nNot a sign-off.\n", "tt")
    assert fault is None
    assert figures["swallow_errors"] == 0
    assert figures["supply_ma"] == pytest.approx(1.7799)
    assert figures["edge_ph1_ps"] == pytest.approx(-2.59)
    assert len(figures) == 5


def test_summary_of_a_failed_run_gives_the_reason():
    text = "prescaler ss f_clock=3000000000.0: the post of bench prescaler exited with 2: bad\n"
    figures, fault = parse_summary(text, "ss")
    assert figures is None
    assert "exited with 2" in fault


@pytest.mark.parametrize("line", [
    LINE.replace("swallow_errors=0", "swallow_errors=nan"),
    LINE.replace("swallow_errors=0", "swallow_errors="),
    LINE.replace("swallow_errors=0, ", ""),
])
def test_garbled_or_missing_figure_is_a_fault(line):
    figures, fault = parse_summary(line, "tt")
    assert figures is None
    assert fault


@pytest.mark.parametrize("text", ["", "row swallow, met\n", LINE.replace(" tt ", " ss "), LINE + "\n" + LINE])
def test_summary_missing_or_doubled_fails(text):
    with pytest.raises(SweepError):
        parse_summary(text, "tt")


def test_outcome_counts_only_zero_wrong_periods():
    assert outcome({"swallow_errors": 0.0}, None) == (True, "counts")
    assert outcome({"swallow_errors": 2.0}, None) == (False, "2 wrong periods")
    assert outcome(None, "timestep too small")[0] is False


def test_verdict_is_the_last_point_before_the_first_failure():
    results = {2.0: (True, ""), 2.2: (True, ""), 2.4: (False, ""), 2.6: (True, ""), 2.8: (False, "")}
    assert verdict(results) == (2.2, 2.4)
    assert verdict(dict(reversed(list(results.items())))) == (2.2, 2.4)


def test_verdict_without_a_failure_or_without_a_pass():
    assert verdict({2.0: (True, ""), 2.2: (True, "")}) == (2.2, None)
    assert verdict({2.0: (False, ""), 2.2: (True, "")}) == (None, 2.0)


def fake_measure(failing_from, started, active, peak, lock):
    def measure(ghz):
        with lock:
            started.append(ghz)
            active[0] += 1
            peak[0] = max(peak[0], active[0])
        time.sleep(0.02)
        with lock:
            active[0] -= 1
        return {"swallow_errors": 3.0 if ghz >= failing_from else 0.0}, None
    return measure


def test_sweep_in_order_stops_at_the_first_failure():
    started, active, peak, lock = [], [0], [0], threading.Lock()
    results = sweep([2.4, 2.0, 2.2, 2.6, 2.8, 3.0], fake_measure(2.5, started, active, peak, lock), jobs=1)
    assert started == [2.0, 2.2, 2.4, 2.6]
    assert verdict(results) == (2.4, 2.6)
    assert peak[0] == 1


def test_sweep_runs_two_at_once_and_never_more():
    started, active, peak, lock = [], [0], [0], threading.Lock()
    frequencies = [2.0 + 0.2 * index for index in range(10)]
    results = sweep(frequencies, fake_measure(3.1, started, active, peak, lock), jobs=2)
    assert peak[0] == 2
    assert verdict(results) == (pytest.approx(3.0), pytest.approx(3.2))
    assert max(started) <= 3.4 + 1e-9
    assert all(ghz in started for ghz in frequencies if ghz < 3.1)


def run_sweep(tmp_path, fail_ghz, corner="tt"):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "signoff"
    fake.write_text(FAKE_SIGNOFF.replace("#!/usr/bin/env python3", f"#!{sys.executable}"))
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_folder}:/usr/bin:/bin", FAIL_GHZ=str(fail_ghz))
    return subprocess.run([sys.executable, str(SCRIPT), "--corner", corner, "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, env=env)


def test_whole_sweep_through_signoff(tmp_path):
    done = run_sweep(tmp_path, 3.0)
    assert done.returncode == 0, done.stderr
    assert "highest_counting_ghz = 2.8" in done.stdout
    assert "first_failing_ghz = 3.0" in done.stdout
    assert (tmp_path / "out" / "f2.0.log").is_file()
    assert not (tmp_path / "out" / "f3.4.log").exists()


def test_run_without_a_figure_is_a_failure(tmp_path):
    done = run_sweep(tmp_path, 9.0, corner="ss")
    assert done.returncode == 0, done.stderr
    assert "highest_counting_ghz = 3.2" in done.stdout
    assert "first_failing_ghz = 3.4" in done.stdout
    assert "no figure: the post of bench prescaler exited with 2" in done.stdout


def test_failure_at_the_lowest_frequency_fails(tmp_path):
    done = run_sweep(tmp_path, 1.0)
    assert done.returncode != 0
    assert "highest_counting_ghz" not in done.stdout
    assert "first_failing_ghz = 2.0" in done.stdout


def test_sweep_without_signoff_fails(tmp_path):
    env = {"PATH": str(tmp_path)}
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert "signoff does not start" in done.stdout
