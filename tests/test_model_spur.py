import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
import pytest

from model import spur
from model.loop import LoopParameters

LOOP = LoopParameters(kvco_hz_per_v=65e6, icp_a=12.5e-6, r1_ohm=25e3, c1_f=171e-12, c2_f=2.6e-12,
                      r3_ohm=18e3, c3_f=1.7e-12, ratio=27.0)


def test_known_tone_is_read_at_its_level_and_offset():
    ref = 64e6
    k = np.arange(spur.RECORD_CYCLES)
    offset = 250 * ref / spur.RECORD_CYCLES + 0.3 * ref / spur.RECORD_CYCLES
    beta = 2 * 10 ** (-50 / 20)
    phase_cycles = beta / (2 * np.pi) * np.sin(2 * np.pi * offset * k / ref)
    level, where = spur.worst_spur(phase_cycles, ref)
    assert level == pytest.approx(-50, abs=0.5)
    assert where == pytest.approx(offset, rel=0.01)


def test_the_larger_of_two_tones_is_taken_in_either_order():
    ref = 64e6
    k = np.arange(spur.RECORD_CYCLES)
    low, high = 100 * ref / spur.RECORD_CYCLES, 900 * ref / spur.RECORD_CYCLES
    small, large = 2 * 10 ** (-60 / 20), 2 * 10 ** (-45 / 20)
    for first, second in ((small, large), (large, small)):
        phase = (first * np.sin(2 * np.pi * low * k / ref)
                 + second * np.sin(2 * np.pi * high * k / ref)) / (2 * np.pi)
        level, where = spur.worst_spur(phase, ref)
        assert level == pytest.approx(-45, abs=0.5)
        assert where == pytest.approx(high if second > first else low, rel=0.01)


def test_pump_charge_sign_and_mismatch():
    pump = spur.Pump(up_a=11e-6, dn_a=10e-6, sink_a=0.0, reset_s=200e-12)
    assert spur.pump_charge(np.array([1e-9]), pump)[0] == pytest.approx(11e-6 * 1.2e-9 - 10e-6 * 0.2e-9)
    assert spur.pump_charge(np.array([-1e-9]), pump)[0] == pytest.approx(11e-6 * 0.2e-9 - 10e-6 * 1.2e-9)


def test_mean_ratio_follows_the_modulator():
    assert spur.mean_ratio(spur.command_word(1747.4e6)) == pytest.approx(1747.4 / 64, abs=1e-6)
    assert spur.mean_ratio(spur.command_word(1700.0e6)) == pytest.approx(1700 / 64, abs=1e-6)


def test_garbled_or_impossible_ratios_fail():
    with pytest.raises(spur.SpurError):
        spur.read_ratios("nothing here\n")
    with pytest.raises(spur.SpurError):
        spur.read_ratios("ratio 27\nratio 33\n")
    assert spur.read_ratios("ratio 27\nVCD info\nratio 24\n").tolist() == [27, 24]


def test_mismatch_without_the_sink_makes_the_spur(tmp_path):
    program = spur.compile_sequence(tmp_path)
    matched = spur.Pump(12.5e-6, 12.5e-6, 0.0, 230e-12)
    mismatched = spur.Pump(13.75e-6, 12.5e-6, 0.0, 230e-12)
    with_sink = spur.Pump(13.75e-6, 12.5e-6, 1.25e-6, 230e-12)
    quiet, _ = spur.channel_spur(LOOP, matched, program, 1725.0e6)
    loud, _ = spur.channel_spur(LOOP, mismatched, program, 1725.0e6)
    sunk, _ = spur.channel_spur(LOOP, with_sink, program, 1725.0e6)
    assert loud > quiet + 15
    assert loud > sunk + 15
    assert -60 < loud < -35
