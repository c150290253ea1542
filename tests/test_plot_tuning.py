import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest

from model import plot_tuning, tuning_sweep
from model.tuning_sweep import SweepError

CASES = Path(__file__).resolve().parent / "cases"
SWEEP_C0_LOW_HZ = 1.89259e9
SWEEP_C15_HIGH_HZ = 1.61032e9


def sweep_log():
    return (CASES / "tuning_sweep.txt").read_text()


def bench_log():
    return (CASES / "vco_run.txt").read_text()


# deck

def test_deck_runs_evenly_spaced_points_settled_as_vmid():
    text = tuning_sweep.sweep_deck(tuning_sweep.DECK.read_text(), 9)
    assert ("foreach point 0 1 2 3 4 5 6 7 8\n let tune = 0.45 + (vhigh - 0.45)*$point/8\n"
            " let inner = 1\n let k = 0\n") in text
    assert "let inner = 0" not in text
    assert "f_low_ghz_c" not in text and "foreach step" not in text
    assert text.rstrip().endswith(".endc\n\n.end")
    assert text.count("set num_threads=1") == 1


def test_deck_of_another_shape_fails():
    deck = tuning_sweep.DECK.read_text()
    with pytest.raises(SweepError):
        tuning_sweep.sweep_deck(deck.replace("foreach point 0 1 2 3 4 5 6", "foreach point 0 1 2"), 9)
    with pytest.raises(SweepError):
        tuning_sweep.sweep_deck(deck.replace("compose settle_mid", "compose settle_middle"), 9)
    with pytest.raises(SweepError):
        tuning_sweep.sweep_deck(deck.replace("* gain and varactor charge at code 7", "* gain"), 9)
    with pytest.raises(SweepError):
        tuning_sweep.sweep_deck(deck, 8)


# sweep log

def test_points_of_the_sweep():
    curves = tuning_sweep.read_sweep(sweep_log(), 9)
    assert sorted(curves) == list(range(16))
    assert [vctrl for vctrl, _ in curves[7]] == pytest.approx([0.45 + 0.1125 * i for i in range(9)])
    assert curves[0][0][1] == pytest.approx(SWEEP_C0_LOW_HZ)
    assert curves[15][-1][1] == pytest.approx(SWEEP_C15_HIGH_HZ)


def test_sweep_with_a_failed_or_missing_point_fails():
    text = sweep_log()
    lines = text.splitlines()
    first = next(line for line in lines if line.startswith("code 3, "))
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep(text.replace(first + "\n", ""))
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep(text + "oscillation not settled at code 3, vctrl 0.9\n")
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep(text + "tuning sweep failed\n")
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep(text.replace(first, first.replace(" GHz", "x GHz", 1)))
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep(text + first + "\n")
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep(text, 5)
    with pytest.raises(SweepError):
        tuning_sweep.read_sweep("")


# against the bench's own points

def test_points_of_the_bench():
    points = plot_tuning.read_bench_points(bench_log())
    assert points[0] == pytest.approx([1.89278e9, 1.92984e9, 1.96369e9])
    assert points[15] == pytest.approx([1.56007e9, 1.584e9, 1.61028e9])


def test_bench_without_a_figure_fails():
    with pytest.raises(SweepError):
        plot_tuning.read_bench_points(bench_log().replace("f_high_ghz_c9 =", "f_top_ghz_c9 ="))
    with pytest.raises(SweepError):
        plot_tuning.read_bench_points((CASES / "vco_stopped.txt").read_text())


def test_largest_difference_in_either_order():
    curves = {code: [(0.45, 1.7e9), (0.9, 1.75e9), (1.35, 1.8e9)] for code in range(16)}
    bench = {code: [1.7e9, 1.75e9, 1.8e9] for code in range(16)}
    assert plot_tuning.compare(curves, bench) == 0.0
    bench[3] = [1.7e9 - 0.3e6, 1.75e9 + 0.5e6, 1.8e9]
    assert plot_tuning.compare(curves, bench) == pytest.approx(0.5e6)
    bench[3] = [1.7e9 + 0.5e6, 1.75e9 - 0.3e6, 1.8e9]
    assert plot_tuning.compare(curves, bench) == pytest.approx(0.5e6)
    bench[12] = [1.7e9, 1.75e9, 1.8e9 - 4e6]
    with pytest.raises(SweepError):
        plot_tuning.compare(curves, bench)
