import numpy as np
import pytest

import loop
from measure import MeasureError

VDD = 1.8
F_REF = 64e6
N = 27


def test_command_word_of_the_middle_channel():
    assert loop.command_word(1747.4e6) == 114517606
    assert loop.command_word(1710.2e6) / 2 ** 22 == pytest.approx(26.721875, abs=1e-6)


def test_tuning_lines_are_read():
    log = "noise\ntuning code 7 vctrl 0.9000 ghz 1.7512\ntuning code 8 vctrl 0.9000 ghz 1.7301\n"
    points = loop.tuning_points(log)
    assert points == [(7, 0.9, 1.7512), (8, 0.9, 1.7301)]
    assert loop.tuning_points("tuning code 7 vctrl 0.9\n") == []


def bands(step_mhz=22.0, top_ghz=1.91):
    return lambda code: top_ghz - code * step_mhz / 1e3


def test_search_finds_the_nearer_band_on_either_side():
    frequency = bands()
    assert loop.search_code(frequency, 1.7474) == 7
    assert loop.search_code(frequency, frequency(7) + 0.001) == 7
    assert loop.search_code(frequency, frequency(7) - 0.001) == 7
    assert loop.search_code(frequency, frequency(8) + 0.001) == 8
    assert loop.search_code(frequency, 2.5) == 0
    assert loop.search_code(frequency, 1.0) == 15


def test_search_uses_few_runs():
    calls = []

    def frequency(code):
        calls.append(code)
        return bands()(code)

    loop.search_code(frequency, 1.7474)
    assert len(set(calls)) <= 6


def test_control_for_target_and_its_limits():
    table = [(0.45, 1.72), (0.9, 1.745), (1.35, 1.77)]
    assert loop.control_for(table, 1.7575) == pytest.approx(1.125)
    with pytest.raises(MeasureError):
        loop.control_for(table, 1.80)
    with pytest.raises(MeasureError):
        loop.control_for([(0.45, 1.77), (0.9, 1.745), (1.35, 1.72)], 1.75)


def test_divided_word_decodes_program_and_swallow():
    time = np.array([0.0, 1e-9, 2e-9])
    high, low = np.full(3, VDD), np.zeros(3)
    words = loop.divided_words(time, high, low, high, high, [1.5e-9], VDD / 2)
    assert list(words) == [27]
    words = loop.divided_words(time, low, high, low, low, [1.5e-9], VDD / 2)
    assert list(words) == [20 + 0]


def write_locked_run(path, short_word_at=None, up_width=1.0e-9, dn_width=0.2e-9, lag=0.5e-9):
    """A locked loop at 64 MHz x 27: divided edges lag the reference by lag."""
    f_osc = N * F_REF
    stop = loop.TRANSISTOR_STARTUP + (loop.TRANSISTOR_CYCLES + 2) * loop.REF_PERIOD
    t = np.arange(0, stop, 5e-12)
    osc = np.sin(2 * np.pi * f_osc * t + 0.3)
    ref_edges = np.arange(1e-9, stop, loop.REF_PERIOD)
    div_edges = ref_edges + lag

    def pulses(edges, width):
        wave = np.zeros(t.size)
        for edge in edges:
            wave[(t >= edge) & (t < edge + width)] = VDD
        return wave

    s0 = np.full(t.size, VDD)
    if short_word_at is not None:
        edge = div_edges[short_word_at]
        s0[(t > edge - 2e-9) & (t < edge + 0.2e-9)] = 0.0
    columns = {"v(xsynth.outp)": osc / 2 + 0.9, "v(xsynth.outn)": -osc / 2 + 0.9,
               "v(ref_clk)": pulses(ref_edges, loop.REF_PERIOD / 2),
               "v(div_clk)": pulses(div_edges, 6e-9),
               "v(p1)": np.full(t.size, VDD), "v(p0)": np.zeros(t.size),
               "v(s1)": np.full(t.size, VDD), "v(s0)": s0,
               "v(xsynth.xcore.up)": pulses(ref_edges, up_width),
               "v(xsynth.xcore.dn)": pulses(ref_edges, dn_width),
               "i(vdd)": np.full(t.size, -5e-3)}
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([t] + list(columns.values())), header=" ".join(names),
               comments="")


def test_locked_run_has_no_error(tmp_path):
    wave = tmp_path / "run.txt"
    write_locked_run(wave)
    result = loop.judge_transistor_run(wave, VDD, loop.TRANSISTOR_STARTUP)
    assert result["count_errors"] == 0
    assert result["periods_counted"] >= loop.TRANSISTOR_CYCLES - 1
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert result["frequency_ghz"] == pytest.approx(N * F_REF / 1e9, rel=1e-4)


def test_a_short_period_is_one_count_error(tmp_path):
    wave = tmp_path / "run.txt"
    write_locked_run(wave, short_word_at=9)
    result = loop.judge_transistor_run(wave, VDD, loop.TRANSISTOR_STARTUP)
    assert result["count_errors"] == 1


def test_a_swapped_pump_is_caught(tmp_path):
    late = tmp_path / "late.txt"
    write_locked_run(late, up_width=1.0e-9, dn_width=0.2e-9)
    swapped = tmp_path / "swapped.txt"
    write_locked_run(swapped, up_width=0.2e-9, dn_width=1.0e-9)
    right = loop.judge_transistor_run(late, VDD, loop.TRANSISTOR_STARTUP)
    wrong = loop.judge_transistor_run(swapped, VDD, loop.TRANSISTOR_STARTUP)
    assert right["cycles_judged"] == wrong["cycles_judged"] > 0
    assert right["wrong_corrections"] + wrong["wrong_corrections"] == right["cycles_judged"]
    assert min(right["wrong_corrections"], wrong["wrong_corrections"]) == 0


def test_a_cut_run_fails(tmp_path):
    wave = tmp_path / "run.txt"
    write_locked_run(wave)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(MeasureError):
        loop.judge_transistor_run(wave, VDD, loop.TRANSISTOR_STARTUP)


def test_a_run_without_the_modulator_fails(tmp_path, monkeypatch):
    corner = loop.Corner("tt", VDD, "* models", "* cells", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    monkeypatch.setattr(loop, "BENCH", tmp_path)
    monkeypatch.setattr(loop.spicerun, "run", lambda *args, **kwargs: ({}, "note: no co-simulation\n"))
    with pytest.raises(MeasureError):
        loop.run_cosimulated(corner, "deck.sp", "settle", {})
    monkeypatch.setattr(loop.spicerun, "run",
                        lambda *args, **kwargs: ({}, "esparto_mash_cosim running, word 1\n"))
    loop.run_cosimulated(corner, "deck.sp", "settle", {})
