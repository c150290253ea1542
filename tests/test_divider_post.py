import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "divider_post.py"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
CLOCK_PERIOD = 0.5e-9
SAMPLE = 0.1e-9
EARLY = 0.25e-9
LATE = 9e-9
HEADER = "time clock v(div_clk) v(p1) v(p0) v(s1) v(s0) v(late)"
PERIODS = 6 + 163 + 2 - 4 - 1


def cycle():
    order = []
    for a in range(9):
        order.append(a)
        for b in range(a + 1, 9):
            order += [a, b]
    return [23 + value for value in order]


def run():
    """Six settling words, the cycle walked twice and closed, and two spare words. The arrival
    alternates word by word, as the bench's pattern does."""
    walk = cycle() * 2 + cycle()[:1]
    words = [23] * 6 + walk + [23] * 2
    labels = [index % 2 for index in range(len(words))]
    return words, labels


def waveforms(words, labels, cycles=None, arrivals=(EARLY, LATE)):
    """Sampled bench output: the divided edge lags a clock edge by 0.3 ns, and word k moves
    after edge k - 1 by the arrival that its label names."""
    cycles = list(words) if cycles is None else list(cycles)
    edges = 5e-9 + 0.3e-9 + CLOCK_PERIOD * np.concatenate([[0], np.cumsum(cycles)])
    time = np.arange(0, edges[-1] + 5e-9, SAMPLE)

    period = np.clip(np.searchsorted(edges, time, "right") - 1, 0, len(cycles) - 1)
    since = time - edges[period]
    divided = np.where((time >= edges[0]) & (since < 0.5 * CLOCK_PERIOD * np.asarray(cycles)[period]), VDD, 0.0)

    label = np.asarray(labels)
    moves = np.concatenate([[-1.0], edges[:len(words) - 1] + np.asarray(arrivals)[label[1:]]])
    applied = np.clip(np.searchsorted(moves, time, "right") - 1, 0, len(words) - 1)
    word = np.asarray(words)[applied]
    program, swallow = word // 4 - 4, word % 4
    marked = np.clip(np.searchsorted(edges + 0.15e-9, time, "right"), 0, len(words) - 1)
    columns = [time, np.sin(2 * np.pi * time / CLOCK_PERIOD), divided,
               VDD * (program >> 1 & 1), VDD * (program & 1), VDD * (swallow >> 1 & 1), VDD * (swallow & 1),
               VDD * label[marked]]
    return np.column_stack(columns)


def write(folder, table, header=HEADER):
    path = folder / "divider.txt"
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")
    return path


def judge(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures


def test_correct_run_has_no_errors(tmp_path):
    write(tmp_path, waveforms(*run()))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["count_errors"] == 0
    assert figures["ratios_covered"] == 9
    assert figures["transitions_covered"] == 81
    assert figures["periods_checked"] == PERIODS
    assert figures["arrival_early_ns"] == pytest.approx(0.25, abs=0.06)
    assert figures["arrival_late_ns"] == pytest.approx(9.0, abs=0.06)


def test_arrivals_follow_the_label(tmp_path):
    write(tmp_path, waveforms(*run(), arrivals=(LATE, EARLY)))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["arrival_early_ns"] == pytest.approx(9.0, abs=0.06)
    assert figures["arrival_late_ns"] == pytest.approx(0.25, abs=0.06)


def test_one_period_one_cycle_short_is_one_error(tmp_path):
    words, labels = run()
    cycles = list(words)
    cycles[100] -= 1
    write(tmp_path, waveforms(words, labels, cycles))
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["count_errors"] == 1


def test_one_period_one_cycle_long_is_one_error(tmp_path):
    words, labels = run()
    cycles = list(words)
    cycles[51] += 1
    write(tmp_path, waveforms(words, labels, cycles))
    assert judge(tmp_path)[1]["count_errors"] == 1


def test_swapped_program_and_swallow_bits_are_caught(tmp_path):
    table = waveforms(*run())
    table[:, [3, 4, 5, 6]] = table[:, [5, 6, 3, 4]]
    write(tmp_path, table)
    assert judge(tmp_path)[1]["count_errors"] > 50


def test_word_loaded_one_period_late_is_caught(tmp_path):
    words, labels = run()
    cycles = [words[0]] + list(words[:-1])
    write(tmp_path, waveforms(words, labels, cycles))
    assert judge(tmp_path)[1]["count_errors"] > 50


def test_word_read_at_the_edge_not_after_it(tmp_path):
    write(tmp_path, waveforms(*run(), arrivals=(0.2e-9, 0.2e-9)))
    assert judge(tmp_path)[1]["count_errors"] == 0


@pytest.mark.parametrize("flipped", [60, 61])
def test_an_arrival_missing_a_transition_fails(tmp_path, flipped):
    words, labels = run()
    labels[flipped] = 1 - labels[flipped]
    write(tmp_path, waveforms(words, labels))
    code, figures = judge(tmp_path)
    assert code != 0
    assert figures["transitions_covered"] == 80
    assert figures["count_errors"] == 0


def test_one_arrival_alone_fails(tmp_path):
    words, labels = run()
    write(tmp_path, waveforms(words, [0] * len(labels)))
    assert judge(tmp_path)[0] != 0


def test_power_up_edge_before_the_clock_is_not_judged(tmp_path):
    table = waveforms(*run())
    table[1:3, 2] = VDD
    write(tmp_path, table)
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["count_errors"] == 0
    assert figures["periods_checked"] == PERIODS + 1


def test_period_cut_by_the_end_of_the_run_is_not_judged(tmp_path):
    words, labels = run()
    edges = 5e-9 + 0.3e-9 + CLOCK_PERIOD * np.cumsum([0] + words)
    table = waveforms(words, labels)
    write(tmp_path, table[table[:, 0] <= edges[-2] + 0.1e-9])
    code, figures = judge(tmp_path)
    assert code == 0
    assert figures["count_errors"] == 0
    assert figures["periods_checked"] == PERIODS - 1


def test_missing_file_fails(tmp_path):
    assert judge(tmp_path)[0] != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "divider.txt").write_text("")
    assert judge(tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "divider.txt").write_text((CASES / "divider_garbled.txt").read_text())
    assert judge(tmp_path)[0] != 0


def test_short_file_fails(tmp_path):
    write(tmp_path, waveforms(*run())[:500])
    assert judge(tmp_path)[0] != 0


def test_missing_column_fails(tmp_path):
    write(tmp_path, waveforms(*run())[:, :-1], header=HEADER.rsplit(" ", 1)[0])
    assert judge(tmp_path)[0] != 0


def half(first):
    """One round of the walk, as one of the bench's two runs makes it; the second round
    starts with the other arrival."""
    walk = cycle() + cycle()[:1]
    words = [23] * 6 + walk + [23] * 2
    return words, [(index + first) % 2 for index in range(len(words))]


def judge_runs(paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures


def rounds(tmp_path, count=2):
    paths = []
    for first in range(count):
        folder = tmp_path / f"round{first}"
        folder.mkdir()
        paths.append(write(folder, waveforms(*half(first))))
    return paths


def test_two_rounds_cover_the_walk_together(tmp_path):
    code, figures = judge_runs(rounds(tmp_path))
    assert code == 0
    assert figures["transitions_covered"] == 81
    assert figures["count_errors"] == 0
    assert figures["periods_checked"] == 2 * (6 + 82 + 2 - 4 - 1)


def test_one_round_alone_fails(tmp_path):
    code, figures = judge_runs(rounds(tmp_path, 1))
    assert code != 0
    assert 35 <= figures["transitions_covered"] <= 46


def test_errors_of_both_rounds_add(tmp_path):
    paths = []
    for first, wrong in ((0, 30), (1, 70)):
        folder = tmp_path / f"round{first}"
        folder.mkdir()
        words, labels = half(first)
        cycles = list(words)
        cycles[wrong] += 1
        paths.append(write(folder, waveforms(words, labels, cycles)))
    code, figures = judge_runs(paths)
    assert code == 0
    assert figures["count_errors"] == 2


def test_missing_second_round_fails(tmp_path):
    paths = rounds(tmp_path, 1)
    assert judge_runs(paths + [tmp_path / "round1" / "divider.txt"])[0] != 0
