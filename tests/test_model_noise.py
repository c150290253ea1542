import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
import pytest

from model import noise
from model.loop import LoopParameters

LOOP = LoopParameters(kvco_hz_per_v=65e6, icp_a=12.6e-6, r1_ohm=25e3, c1_f=171e-12, c2_f=2.6e-12,
                      r3_ohm=17.9e3, c3_f=1.68e-12, ratio=27.3)


def test_flat_density_integrates_to_its_known_rms():
    frequency = np.logspace(3, 8, 2000)
    density = np.full(frequency.size, 1e-12)
    expected = np.degrees(np.sqrt(1e-12 * (noise.HIGH_HZ - noise.LOW_HZ)))
    assert noise.rms_degrees(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_density_outside_the_band_is_left_out():
    frequency = np.logspace(3, 8, 2000)
    density = np.where(frequency < noise.LOW_HZ / 2, 1.0, 0.0)
    assert noise.rms_degrees(frequency, density) < 1e-3


def test_oscillator_curve_interpolates_and_extends():
    offsets = np.array([1e6, 1e5])
    curve = np.array([-110.0, -90.0])
    got = noise.interpolate_dbc(offsets, curve, np.array([1e4, 3.16e5, 1e7]))
    assert got == pytest.approx([-70.0, -100.0, -130.0], abs=0.05)
    with pytest.raises(ValueError):
        noise.interpolate_dbc([1e6], [-110.0], np.array([1e5]))
    with pytest.raises(ValueError):
        noise.interpolate_dbc([1e5, 1e6], [-90.0, float("nan")], np.array([1e5]))


def test_loop_rejects_the_oscillator_in_band_and_passes_it_outside():
    frequency = np.array([1e4, 10e6])
    oscillator = np.array([-70.0, -130.0])
    sources = noise.budget(LOOP, frequency, oscillator, 1.28e-6, 230e-12, 300.0)
    passed = noise.dbc(sources["oscillator"])
    assert passed[0] < -100
    assert passed[1] == pytest.approx(-130, abs=0.5)


def test_pump_noise_follows_n_squared_in_band():
    frequency = np.array([1e4])
    low = noise.budget(LOOP, frequency, np.array([-200.0]), 1.28e-6, 230e-12, 300.0)["pump"][0]
    doubled = LoopParameters(**{**vars(LOOP), "ratio": 2 * LOOP.ratio})
    high = noise.budget(doubled, frequency, np.array([-200.0]), 1.28e-6, 230e-12, 300.0)["pump"][0]
    assert high / low == pytest.approx(4, rel=0.05)


def test_oscillator_at_the_limit_gives_about_the_plan_s_degree():
    offsets = np.array([1e4, 1e6, 1e8])
    curve = np.array([-70.0, -110.0, -150.0])
    total, by_source, *_ = noise.phase_error(LOOP, offsets, curve, 1.28e-6, 230e-12, 300.0)
    assert 0.6 < by_source["oscillator"] < 1.4
    assert by_source["modulator"] < 0.2
    assert total >= max(by_source.values())


def test_leeson_falls_twenty_db_a_decade():
    levels = noise.leeson_dbc(np.array([1e5, 1e6]), 1.75e9, 1.2, 4e-9, 10.0)
    assert levels[0] - levels[1] == pytest.approx(20, abs=1e-6)
    assert -140 < levels[1] < -110


def test_split_moves_the_part_s_share():
    frequency = np.array([1e5, 1e6])
    sources = {"oscillator": np.array([4e-9, 2e-12]), "pump": np.array([1e-10, 1e-10])}
    offsets = [1e5, 1e6]
    split = noise.split_source(frequency, sources, "oscillator", offsets, [-80.0, -110.0],
                               [-83.0103, -120.0], "oscillator bias")
    assert split["oscillator bias"] == pytest.approx([2e-9, 2e-13], rel=1e-4)
    assert split["oscillator"] == pytest.approx([2e-9, 1.8e-12], rel=1e-4)
    assert split["pump"] is sources["pump"]
    assert sum(split.values()) == pytest.approx(sum(sources.values()))


def test_split_refuses_a_part_above_its_whole_or_a_missing_source():
    frequency = np.array([1e5, 1e6])
    sources = {"oscillator": np.array([4e-9, 2e-12])}
    with pytest.raises(ValueError):
        noise.split_source(frequency, sources, "oscillator", [1e5, 1e6], [-80.0, -110.0],
                           [-70.0, -120.0], "oscillator bias")
    with pytest.raises(ValueError):
        noise.split_source(frequency, sources, "pump", [1e5, 1e6], [-80.0, -110.0],
                           [-90.0, -120.0], "pump part")


def test_plot_reads_the_pn_bench_curves(tmp_path):
    from model import plot_noise
    log = tmp_path / "command.log"
    log.write_text("pn_dbc_at_1000khz = -110.00\npn_bias_dbc_at_1000khz = -113.00\n"
                   "pn_dbc_at_100khz = -80.00\npn_bias_dbc_at_100khz = -90.00\n")
    offsets, whole, part = plot_noise.read_bias_curves(log)
    assert offsets == [1e5, 1e6]
    assert whole == [-80.0, -110.0]
    assert part == [-90.0, -113.0]
    log.write_text("pn_dbc_at_1000khz = -110.00\npn_dbc_at_100khz = -80.00\n")
    with pytest.raises(ValueError):
        plot_noise.read_bias_curves(log)


def test_plot_refuses_a_garbled_table(tmp_path):
    from model import plot_noise
    table = tmp_path / "phase_noise_tt.csv"
    table.write_text("offset_hz,oscillator,total\n1e4,-90,-90\n1e5,abc,-100\n")
    with pytest.raises(ValueError):
        plot_noise.read_table(table)
    table.write_text("offset_hz,oscillator,total\n1e4,-90,-90\n1e5,-100,-100\n")
    offsets, columns = plot_noise.read_table(table)
    assert offsets == pytest.approx([1e4, 1e5])
    assert columns["oscillator"] == pytest.approx([-90.0, -100.0])


def test_part_of_a_source_integrates_to_its_share():
    frequency = np.logspace(3, 8, 2000)
    sources = {"oscillator": np.full(frequency.size, 1e-12), "pump": np.full(frequency.size, 1e-13)}
    whole = np.degrees(np.sqrt(1e-12 * (noise.HIGH_HZ - noise.LOW_HZ)))
    offsets = [1e3, 1e8]
    half = noise.part_degrees(frequency, sources, "oscillator", offsets, [-110.0, -110.0],
                              [-113.0103, -113.0103])
    assert half == pytest.approx(whole / np.sqrt(2), rel=1e-3)
    quarter = noise.part_degrees(frequency, sources, "oscillator", offsets, [-110.0, -110.0],
                                 [-116.0206, -116.0206])
    assert quarter == pytest.approx(half / np.sqrt(2), rel=1e-3)
    with pytest.raises(ValueError):
        noise.part_degrees(frequency, sources, "oscillator", offsets, [-116.0, -116.0],
                           [-110.0, -110.0])
    with pytest.raises(ValueError):
        noise.part_degrees(frequency, sources, "oscillator", [1e6], [-110.0], [-113.0])
