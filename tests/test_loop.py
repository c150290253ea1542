import numpy as np
import pytest

import loop
import measure
from measure import MeasureError

VDD = 1.8
F_REF = 64e6
N = 27


def test_command_word_of_the_middle_channel():
    assert loop.command_word(1747.4e6) == 114517606
    assert loop.command_word(1710.2e6) / 2 ** 22 == pytest.approx(26.721875, abs=1e-6)


def test_tuning_lines_are_read():
    log = ("noise\ntuning code 7 vctrl 0.9000 ghz 1.7512 tank 1.068\n"
           "tuning code 8 vctrl 0.9000 ghz 1.7301 tank 1.071\n")
    points = loop.tuning_points(log)
    assert points == [(7, 0.9, 1.7512, 1.068), (8, 0.9, 1.7301, 1.071)]
    assert loop.tuning_points("tuning code 7 vctrl 0.9 ghz 1.7512\n") == []


def test_tank_preset_names_both_nodes():
    assert loop.tank_preset("xsynth.", 1.0684) == ".ic v(xsynth.outp)=1.0684 v(xsynth.outn)=1.0684"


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


WORD = loop.command_word(loop.CHANNEL)
OSC_PERIOD = loop.REF_PERIOD / loop.mean_ratio(WORD)
FIRST = 40e-9


def locked_edges(count, start=5e-9, short_at=None):
    """Divided edges that follow the modulator from its release, and each edge's modulator phase."""
    ratios = loop.modulator_ratios(WORD, count)
    cycles = np.concatenate(([0], np.cumsum(ratios[:count])))
    if short_at is not None:
        cycles[short_at + 1:] -= 1
    return start + cycles * OSC_PERIOD, ratios, loop.modulator_phase(WORD, count + 1)


def mux_cycles(ratios, count):
    """Oscillator cycles of the mux edges, two before each divided edge and one prescaler period
    apart, five cycles for each swallow step."""
    cycles = list(range(-2, -40, -4))[::-1]
    for ratio in ratios[:count]:
        program, swallow = divmod(int(ratio), 4)
        cycles += [cycles[-1] + 5 * (step + 1) for step in range(swallow)]
        cycles += [cycles[-1] + 4 * (step + 1) for step in range(program - swallow)]
    return np.array(cycles)


def write_locked_run(path, lag=1.4e-9, up_width=1.4e-9, dn_width=0.2e-9, short_at=None,
                     crossing_after=3e-12, words=None, slope=0.0, stop=None, window_after=(),
                     probe=None, skew=(0.0, 0.0, 0.0, 0.0)):
    """A locked loop at the middle channel: the divided edges lag the reference by lag once the
    modulator's phase is taken off, on the mean of the prescaler phases' skews."""
    stop = stop or FIRST + (loop.TRANSISTOR_CYCLES + 2) * loop.REF_PERIOD
    t = np.arange(0, stop, 5e-12)
    count = int(stop / loop.REF_PERIOD) + 2
    edges, ratios, phase = locked_edges(count, short_at=short_at)
    skew = np.asarray(skew)
    mux = mux_cycles(ratios, count)
    mux_edges = edges[0] + (mux + 0.3) * OSC_PERIOD + skew[mux % 4]
    ref_edges = edges - OSC_PERIOD * phase[:edges.size] - lag + skew.mean()
    edges = edges + skew[(np.round((edges - edges[0]) / OSC_PERIOD).astype(int) - 2) % 4]
    keep = edges < stop
    edges, ref_edges = edges[keep], ref_edges[keep]
    if words is not None:
        ratios = words
    osc = np.sin(2 * np.pi * (t - edges[0] + skew[-2] - crossing_after) / OSC_PERIOD)

    def pulses(starts, width):
        wave = np.zeros(t.size)
        for edge in starts:
            wave[(t >= edge) & (t < edge + width)] = VDD
        return wave

    # div_clk starts high and its first fall releases the modulator
    div = pulses(edges, 6e-9)
    div[t < 2e-9] = VDD
    word = np.full(t.size, ratios[0])
    for index, edge in enumerate(edges[:-1]):
        word[t >= edge + 0.3e-9] = ratios[index + 1]
    program, swallow = word // 4 - 4, word % 4
    columns = {"v(xsynth.outp)": osc / 2 + 0.9, "v(xsynth.outn)": -osc / 2 + 0.9,
               "v(ref_clk)": pulses(ref_edges, loop.REF_PERIOD / 2),
               "v(div_clk)": div, "v(vctrl)": 0.97 + slope * t,
               "v(p1)": VDD * (program // 2), "v(p0)": VDD * (program % 2),
               "v(s1)": VDD * (swallow // 2), "v(s0)": VDD * (swallow % 2),
               "v(xsynth.xcore.up)": pulses(ref_edges, up_width),
               "v(xsynth.xcore.dn)": pulses(ref_edges + up_width - dn_width, dn_width),
               "v(window)": pulses(ref_edges[list(window_after)] + loop.REF_PERIOD / 2,
                                   loop.REF_PERIOD),
               "i(vdd)": np.full(t.size, -5e-3),
               "v(xsynth.xdivider.mux)": pulses(mux_edges[mux_edges >= 0], 2 * OSC_PERIOD)}
    if probe is not None:
        columns["v(ref_clk)"] = pulses([probe], 2e-9)
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([t] + list(columns.values())), header=" ".join(names),
               comments="")
    return ref_edges


def judge(wave, lag=1.4e-9):
    return loop.judge_transistor_run(wave, VDD, FIRST, WORD, lag)


def test_modulator_sequence_averages_to_the_word():
    ratios = loop.modulator_ratios(WORD, 20000)
    assert ratios[0] == loop.RESET_RATIO
    assert set(ratios.tolist()) <= set(range(23, 32))
    assert np.mean(ratios[1000:]) == pytest.approx(loop.mean_ratio(WORD), abs=1e-3)
    assert loop.mean_ratio(WORD) == pytest.approx(1747.4e6 / 64e6, abs=1e-6)
    phase = loop.modulator_phase(WORD, 20000)
    assert np.abs(phase).max() < 3
    assert abs(np.mean(phase[1000:9000])) < 0.05


def test_modulator_first_ratios_by_hand():
    # a fraction of one half: the first stage carries at the second edge and reaches the ratio
    # through its two delays at the fifth, where the third stage's carry of the fourth edge joins it
    word = (27 << 22) | (1 << 21)
    assert loop.modulator_ratios(word, 5).tolist() == [27, 27, 27, 27, 27, 29]
    low = loop.modulator_ratios((26 << 22) | (1 << 21), 2000)
    assert np.mean(low[100:]) == pytest.approx(26.5, abs=2e-3)


def test_locked_run_has_no_error(tmp_path):
    wave = tmp_path / "run.txt"
    write_locked_run(wave)
    result = judge(wave)
    assert result["count_errors"] == 0
    assert result["wrong_corrections"] == 0
    assert result["periods_counted"] >= loop.TRANSISTOR_CYCLES - 1
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert result["phase_error_ns"] == pytest.approx(1.4, abs=0.01)
    assert result["settled_phase_error_ns"] == pytest.approx(1.4)
    assert abs(result["frequency_error_khz"]) < 30
    assert abs(result["vctrl_drift_mv"]) < 1e-6


def test_phase_error_less_the_modulator_is_the_lag_either_way(tmp_path):
    for lag in (0.9e-9, 2.1e-9):
        wave = tmp_path / f"run{lag}.txt"
        write_locked_run(wave, lag=lag, up_width=lag)
        result = judge(wave)
        assert result["phase_error_ns"] == pytest.approx(lag * 1e9, abs=0.01)
        assert result["raw_phase_error_ns"] != pytest.approx(lag * 1e9, abs=0.01)
        assert result["start_offset_ps"] == pytest.approx((lag - 1.4e-9) * 1e12, abs=5)
        assert result["mean_offset_ps"] == pytest.approx((lag - 1.4e-9) * 1e12, abs=5)


def test_window_counts_the_judged_cycles_that_raise_it(tmp_path):
    quiet = tmp_path / "quiet.txt"
    ref = write_locked_run(quiet)
    assert judge(quiet)["window_cycles"] == 0
    judged = np.nonzero(ref >= FIRST)[0]
    raised = tmp_path / "raised.txt"
    write_locked_run(raised, window_after=(judged[0] - 1, judged[3], judged[4]))
    assert judge(raised)["window_cycles"] == 2


def test_vctrl_drift_has_its_sign(tmp_path):
    wave = tmp_path / "run.txt"
    ref = write_locked_run(wave, slope=-1e5)
    judged = ref[ref >= FIRST][:loop.TRANSISTOR_CYCLES]
    expected = -1e5 * ((judged[-2] + judged[-1]) - (judged[0] + judged[1])) / 2 * 1e3
    assert judge(wave)["vctrl_drift_mv"] == pytest.approx(expected, rel=1e-2)
    assert expected < -10


def test_an_edge_either_side_of_an_oscillator_crossing_counts_right(tmp_path):
    for after in (-3e-12, 3e-12):
        wave = tmp_path / f"run{after}.txt"
        write_locked_run(wave, crossing_after=after)
        assert judge(wave)["count_errors"] == 0


def test_a_short_period_is_one_count_error(tmp_path):
    wave = tmp_path / "run.txt"
    write_locked_run(wave, short_at=6)
    assert judge(wave)["count_errors"] == 1


def test_a_swapped_pump_is_caught(tmp_path):
    late = tmp_path / "late.txt"
    write_locked_run(late, up_width=1.4e-9, dn_width=0.2e-9)
    swapped = tmp_path / "swapped.txt"
    write_locked_run(swapped, up_width=0.2e-9, dn_width=1.4e-9)
    right = judge(late)
    wrong = judge(swapped)
    assert right["cycles_judged"] == wrong["cycles_judged"] > 0
    assert right["wrong_corrections"] + wrong["wrong_corrections"] == right["cycles_judged"]
    assert min(right["wrong_corrections"], wrong["wrong_corrections"]) == 0


def test_words_off_the_modulator_sequence_fail(tmp_path):
    wave = tmp_path / "run.txt"
    words = loop.modulator_ratios(WORD, 40)
    words[8] = 31 if words[8] != 31 else 23
    write_locked_run(wave, words=words)
    with pytest.raises(MeasureError):
        judge(wave)


def test_a_cut_run_fails(tmp_path):
    wave = tmp_path / "run.txt"
    write_locked_run(wave)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(MeasureError):
        judge(wave)


def prerun(tmp_path, stop=40e-9, probe=loop.PROBE + 0.9e-9):
    wave = tmp_path / "prerun.txt"
    write_locked_run(wave, stop=stop, probe=probe)
    return measure.read_table(wave)


def cut(data, stop):
    return {name: values[data["time"] < stop] for name, values in data.items()}


def test_placement_puts_the_reference_at_the_settled_error(tmp_path):
    data = prerun(tmp_path)
    edges, _, phase = locked_edges(8)
    for settled in (0.8e-9, 1.6e-9):
        placement = loop.place_reference(data, VDD, WORD, settled, buffer_delay=1.3e-9)
        crossing = placement["reference"] + 1.3e-9
        following = edges[edges > crossing][0]
        index = int(np.nonzero(edges == following)[0][0])
        assert following - OSC_PERIOD * phase[index] - crossing == pytest.approx(settled, abs=2e-12)
        last = edges[edges <= data["time"][-1]][-1]
        cleared = max(last + loop.CLEARING_DELAY, data["time"][-1] + loop.PAUSE_MARGIN)
        assert placement["clearing"] == pytest.approx(cleared, abs=1e-12)
        assert placement["clearing"] + loop.CLEARING_DELAY <= edges[edges > last][0]
        assert placement["pump"] > placement["clearing"]
        assert placement["reference"] >= placement["clearing"] + loop.REFERENCE_GAP
        last_window = crossing + (loop.TRANSISTOR_CYCLES - 0.5) * loop.REF_PERIOD
        assert last_window < placement["finish"] < last_window + 5e-9
        assert placement["spread"] < 5e-12


def test_clearing_follows_the_pause_or_the_last_edge_whichever_is_later(tmp_path):
    edges, _, _ = locked_edges(8)
    data = prerun(tmp_path, stop=edges[2] + 6e-9)
    early = loop.place_reference(data, VDD, WORD, 1.4e-9, 1.3e-9)
    assert early["clearing"] == pytest.approx(data["time"][-1] + loop.PAUSE_MARGIN, abs=1e-12)
    late = loop.place_reference(prerun(tmp_path, stop=edges[2] + 1e-9), VDD, WORD, 1.4e-9, 1.3e-9)
    assert late["clearing"] == pytest.approx(edges[2] + loop.CLEARING_DELAY, abs=1e-12)


def test_buffer_delay_from_the_probe_edge(tmp_path):
    wave = tmp_path / "prerun.txt"
    write_locked_run(wave, stop=30e-9, probe=loop.PROBE + 0.86e-9)
    data = measure.read_table(wave)
    assert loop.buffer_delay(data, VDD, loop.PROBE) == pytest.approx(0.86e-9, abs=6e-12)
    with pytest.raises(MeasureError):
        loop.buffer_delay(data, VDD, 29e-9)
    write_locked_run(wave, stop=30e-9, probe=loop.PROBE + 9e-9)
    with pytest.raises(MeasureError):
        loop.buffer_delay(measure.read_table(wave), VDD, loop.PROBE)


def test_clearing_waits_for_an_edge_due_just_after_the_pause(tmp_path):
    edges, _, _ = locked_edges(8)
    data = prerun(tmp_path, stop=edges[2] - 1e-9)
    placement = loop.place_reference(data, VDD, WORD, 1.4e-9, 1.3e-9)
    assert placement["clearing"] == pytest.approx(edges[2] + loop.CLEARING_DELAY, abs=1e-12)


def test_pfd_state_follows_the_order_of_the_edges():
    assert loop.pfd_state([], []) == 0
    assert loop.pfd_state([1e-9], []) == 1
    assert loop.pfd_state([], [1e-9]) == -1
    assert loop.pfd_state([1e-9], [2e-9]) == 0
    assert loop.pfd_state([2e-9], [1e-9]) == 0
    assert loop.pfd_state([11e-9], [3.6e-9, 18.5e-9]) == -1
    assert loop.pfd_state([11e-9], [3.6e-9, 10e-9]) == 0
    assert loop.pfd_state([11e-9], [12e-9, 18.5e-9]) == -1
    assert loop.pfd_state([1e-9, 2e-9], [3e-9]) == 0
    assert loop.pfd_state([3e-9], [1e-9, 2e-9]) == 0
    assert loop.pfd_state([1e-9, 3e-9], [2e-9]) == 1


def test_clearing_follows_a_divided_edge_due_before_the_reference(tmp_path):
    # the pause leaves no room for the reference before edges[2], so edges[3] is its own and the
    # clearing edge must wait for edges[2], which would otherwise hold dn for a whole cycle
    edges, _, phase = locked_edges(8)
    for settled, delay in ((1.4e-9, 1.3e-9), (1.3e-9, 1.4e-9)):
        placement = loop.place_reference(prerun(tmp_path, stop=28e-9), VDD, WORD, settled, delay)
        assert placement["clearing"] == pytest.approx(edges[2] + loop.CLEARING_DELAY, abs=1e-12)
        assert placement["pump"] == pytest.approx(placement["clearing"] + loop.PUMP_DELAY)
        reference = edges[3] - OSC_PERIOD * phase[3] - settled - delay
        assert placement["reference"] == pytest.approx(reference, abs=2e-12)


def test_clearing_waits_for_dn_after_the_probe(tmp_path):
    edges, _, phase = locked_edges(8)
    data = prerun(tmp_path, stop=26e-9, probe=edges[1] - 1.5e-9)
    early = loop.place_reference(data, VDD, WORD, 1.4e-9, 1.3e-9)
    assert early["clearing"] == pytest.approx(data["time"][-1] + loop.PAUSE_MARGIN, abs=1e-12)
    assert early["reference"] == pytest.approx(edges[2] - OSC_PERIOD * phase[2] - 2.7e-9, abs=2e-12)
    data = prerun(tmp_path, stop=26e-9, probe=edges[1] + 1.5e-9)
    late = loop.place_reference(data, VDD, WORD, 1.4e-9, 1.3e-9)
    assert late["clearing"] == pytest.approx(edges[2] + loop.CLEARING_DELAY, abs=1e-12)
    assert late["reference"] == pytest.approx(edges[3] - OSC_PERIOD * phase[3] - 2.7e-9, abs=2e-12)


def test_clearing_waits_two_edges_after_an_unpaired_reference(tmp_path):
    edges, _, phase = locked_edges(8)
    data = prerun(tmp_path, stop=26e-9, probe=edges[1] + 1.5e-9)
    t = data["time"]
    data["v(ref_clk)"] = np.where((t >= edges[1] + 4.5e-9) & (t < edges[1] + 5.5e-9), VDD,
                                  data["v(ref_clk)"])
    placement = loop.place_reference(data, VDD, WORD, 1.4e-9, 1.3e-9)
    assert placement["clearing"] == pytest.approx(edges[3] + loop.CLEARING_DELAY, abs=1e-12)
    assert placement["reference"] == pytest.approx(edges[4] - OSC_PERIOD * phase[4] - 2.7e-9,
                                                   abs=2e-12)


def test_no_divided_edge_between_the_clearing_and_the_reference_over_a_period(tmp_path):
    edges, _, phase = locked_edges(8)
    data = prerun(tmp_path, stop=edges[3] + loop.REF_PERIOD)
    for pause in np.arange(edges[2] + 0.25e-9, edges[3] + 0.25e-9, 0.5e-9):
        part = cut(data, pause)
        placement = loop.place_reference(part, VDD, WORD, 1.6e-9, 1.0e-9)
        crossing = placement["reference"] + 1.0e-9
        own = int(np.nonzero(edges > crossing)[0][0])
        assert edges[own] - OSC_PERIOD * phase[own] - crossing == pytest.approx(1.6e-9, abs=2e-12)
        cleared = max(edges[own - 1] + loop.CLEARING_DELAY, part["time"][-1] + loop.PAUSE_MARGIN)
        assert placement["clearing"] == pytest.approx(cleared, abs=1e-12)
        assert placement["reference"] >= placement["clearing"] + loop.REFERENCE_GAP
        earlier = edges[own - 1] - OSC_PERIOD * phase[own - 1] - 1.6e-9 - 1.0e-9
        assert edges[own - 1] < pause or \
            earlier < part["time"][-1] + loop.PAUSE_MARGIN + loop.REFERENCE_GAP


def test_placement_without_a_settled_edge_fails(tmp_path):
    data = prerun(tmp_path, stop=7e-9)
    with pytest.raises(MeasureError):
        loop.place_reference(data, VDD, WORD, 1.4e-9, 1.3e-9)


def test_placement_past_the_predicted_edges_fails(tmp_path):
    data = prerun(tmp_path)
    with pytest.raises(MeasureError):
        loop.place_reference(data, VDD, WORD, 8 * loop.REF_PERIOD, 1.3e-9)


def test_placement_file_reads_as_ngspice_writes_it(tmp_path):
    path = tmp_path / "placement.raw"
    loop.write_placement(path, {"reference": 51.2e-9, "clearing": 33.1e-9, "pump": 37.1e-9,
                                "finish": 195.0e-9})
    lines = path.read_text().splitlines()
    assert lines[4] == "No. Variables: 4"
    assert lines[-4:] == [" 0\t5.120000e-08", "\t3.310000e-08", "\t3.710000e-08", "\t1.950000e-07"]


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


PAUSED_LOG = """Note: True gmin stepping completed
13: condition met: stop  when time = 2.5e-08
doAnalyses: Too many iterations without convergence

tran simulation interrupted
reference placed from 1 divided edges spread over 0 ps
14: condition met: stop  when time = 1.9e-07
doAnalyses: pause requested
simulation interrupted
No. of Data Rows : 6232
"""


def test_both_pauses_are_taken_out_of_the_log():
    left = loop.pause_removed(PAUSED_LOG)
    assert "interrupted" not in left and "iterations" not in left
    assert "Data Rows" in left and "reference placed" in left
    assert "pause requested" not in left
    assert "iterations" not in loop.pause_removed(
        PAUSED_LOG.replace("pause requested", "Too many iterations without convergence"))


def test_a_missing_or_third_pause_fails():
    with pytest.raises(loop.SpiceError):
        loop.pause_removed(PAUSED_LOG.replace("14: condition met", "14: condition"))
    with pytest.raises(loop.SpiceError):
        loop.pause_removed(PAUSED_LOG + PAUSED_LOG)
    with pytest.raises(loop.SpiceError):
        loop.pause_removed(PAUSED_LOG.replace("tran simulation interrupted", "", 1))
    with pytest.raises(loop.SpiceError):
        loop.pause_removed(PAUSED_LOG.replace("\nsimulation interrupted", "\ntimestep too small"))


def test_tuning_slope_takes_the_segment_of_the_lock_point():
    table = [(0.65, 1.728), (0.9, 1.748), (1.15, 1.770)]
    assert loop.tuning_slope(table, 0.97) == pytest.approx(88e6)
    assert loop.tuning_slope(table, 0.70) == pytest.approx(80e6)


def test_step_comparison_of_the_model_with_itself_is_zero():
    parameters = loop.LoopParameters(kvco_hz_per_v=82e6, icp_a=12.6e-6, r1_ohm=23e3, c1_f=170e-12,
                                     c2_f=2.5e-12, r3_ohm=17e3, c3_f=1.5e-12, ratio=27.303)
    times = np.arange(384) * loop.REF_PERIOD
    response = loop.phase_step_response(parameters, -1.2e-9, times)
    settled = {"times": times + 6e-9, "underlying": 1.44e-9 + response}
    error, step = loop.step_comparison(settled, parameters)
    assert step == pytest.approx(-1.2e-9, rel=1e-6)
    assert error < 0.1
    spiked = dict(settled, underlying=settled["underlying"].copy())
    spiked["underlying"][40] += 100e-12
    assert loop.step_comparison(spiked, parameters)[0] < 2
    early = dict(settled, underlying=settled["underlying"].copy())
    early["underlying"][0] += 100e-12
    error, step = loop.step_comparison(early, parameters)
    assert error < 2 and step == pytest.approx(-1.2e-9, rel=0.02)
    slower = loop.LoopParameters(**{**vars(parameters), "icp_a": 6.3e-6})
    assert loop.step_comparison(settled, slower)[0] > 20


def test_modulator_copy_follows_the_rtl(tmp_path):
    # the rtl run prints from the fifth divided edge after reset on
    from model import spur
    program = spur.compile_sequence(tmp_path)
    for channel in (1710.2e6, 1747.4e6, 1784.8e6):
        word = loop.command_word(channel)
        rtl = spur.modulator_sequence(program, word, 600)
        assert loop.modulator_ratios(word, 604)[5:].tolist() == rtl.tolist()


def test_phase_skew_reads_each_prescaler_phase():
    oscillator = np.arange(300) * OSC_PERIOD
    skew = np.array([0.0, 30e-12, 60e-12, 100e-12])
    cycles = mux_cycles(loop.modulator_ratios(WORD, 6), 6) + 40
    mux = (cycles + 0.3) * OSC_PERIOD + skew[cycles % 4]
    edge_lags, lags = loop.phase_skew(oscillator, mux)
    assert lags * OSC_PERIOD == pytest.approx(skew - skew.mean(), abs=0.5e-12)
    assert edge_lags * OSC_PERIOD == pytest.approx(skew[cycles % 4] - skew.mean(), abs=0.5e-12)


def test_phase_skew_on_either_side_of_a_crossing():
    oscillator = np.arange(300) * OSC_PERIOD
    skew = np.array([100e-12, 60e-12, 30e-12, 0.0])
    cycles = mux_cycles(loop.modulator_ratios(WORD, 6), 6) + 40
    mux = (cycles + 0.95) * OSC_PERIOD + skew[cycles % 4]
    edge_lags, _ = loop.phase_skew(oscillator, mux)
    assert edge_lags * OSC_PERIOD == pytest.approx(skew[cycles % 4] - skew.mean(), abs=0.5e-12)


def test_placement_takes_the_mean_of_the_prescaler_phases(tmp_path):
    edges, _, phase = locked_edges(8)
    wave = tmp_path / "prerun.txt"
    for skew in ((0.0, 30e-12, 60e-12, 100e-12), (100e-12, 60e-12, 30e-12, 0.0)):
        write_locked_run(wave, stop=40e-9, skew=skew)
        placement = loop.place_reference(measure.read_table(wave), VDD, WORD, 1.4e-9, 1.3e-9)
        crossing = placement["reference"] + 1.3e-9
        following = edges[edges > crossing][0]
        index = int(np.nonzero(edges == following)[0][0])
        mean = following + np.mean(skew) - OSC_PERIOD * phase[index]
        assert mean - crossing == pytest.approx(1.4e-9, abs=2e-12)
        # the pulses switch between samples 5 ps apart, so each edge is read to 2.5 ps
        assert sorted(np.array(placement["skew"]) + np.mean(skew)) == \
            pytest.approx(sorted(skew), abs=3e-12)
        assert abs(placement["correction"]) > 10e-12


def test_skew_without_every_phase_or_a_mux_edge_fails():
    oscillator = np.arange(300) * OSC_PERIOD
    cycles = np.arange(40, 160, 4)
    with pytest.raises(MeasureError):
        loop.phase_skew(oscillator, (cycles + 0.3) * OSC_PERIOD)
    with pytest.raises(MeasureError):
        loop.phase_skew(oscillator, np.array([]))
    mux = (mux_cycles(loop.modulator_ratios(WORD, 6), 6) + 40.3) * OSC_PERIOD
    with pytest.raises(MeasureError):
        loop.skew_corrections(oscillator, mux, [mux[0] - OSC_PERIOD])
    with pytest.raises(MeasureError):
        loop.skew_corrections(oscillator, mux, [mux[-1] + 10 * OSC_PERIOD])
    with pytest.raises(MeasureError):
        loop.skew_corrections(oscillator[:1], mux, [mux[5]])
    assert loop.skew_corrections(oscillator, mux, [mux[5] + OSC_PERIOD])[0] == pytest.approx([0.0])


def element_lines(path):
    """The netlist's lines with their continuations joined, comments and blank lines left out."""
    lines = []
    for line in (loop.ROOT / path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def test_settling_core_is_the_product_core_less_the_phase_window():
    product = element_lines("spice/esparto_core.sp")
    settling = element_lines("bench/loop_settle_core.sp")
    ports = product[0].split()[2:]
    assert settling[0].split()[2:] == [port for port in ports if port != "window"]
    kept = [line for line in product[1:-1] if not line.startswith("xlockwin ")]
    assert len(kept) == len(product) - 3
    assert [line for line in settling if line in kept] == kept


def pulse_level(time, delay, vdd):
    """The reference's pulse(0 vdd delay 1n 1n 6.8125n 15.625n) by hand."""
    phase = np.mod(time - delay, loop.REF_PERIOD)
    level = np.interp(phase, [0, 1e-9, 7.8125e-9, 8.8125e-9, loop.REF_PERIOD], [0, vdd, vdd, 0, 0])
    return np.where(time < delay, 0.0, level)


def pwl_level(source, time):
    """A repeating PWL source's level, read from its netlist text."""
    body, repeat = source[len("pwl("):].split(") r=")
    values = np.array([float(field) for field in body.split()]).reshape(-1, 2)
    start = float(repeat)
    span = values[-1, 0] - start
    folded = np.where(time < values[-1, 0], time, start + np.mod(time - start, span))
    return np.interp(folded, values[:, 0], values[:, 1])


def test_reference_source_is_the_pulse():
    time = np.linspace(0, 10 * loop.REF_PERIOD, 20001)
    for delay, vdd in ((5.15e-9, 1.8), (2.3e-9, 1.71)):
        source = loop.reference_source(delay, vdd)
        assert pwl_level(source, time) == pytest.approx(pulse_level(time, delay, vdd), abs=1e-4)
        vertices = np.array([float(field) for field in source[4:].split(")")[0].split()])
        assert vertices.size == 2 * (2 * (loop.REF_SEGMENTS + 1) + 2)
    assert pwl_level(loop.reference_source(5.15e-9, 1.8), np.array([5.65e-9]))[0] == \
        pytest.approx(0.9, abs=1e-4)
    with pytest.raises(ValueError):
        loop.reference_source(0.0, 1.8)


PARAMETERS = loop.LoopParameters(kvco_hz_per_v=82e6, icp_a=12.6e-6, r1_ohm=23e3, c1_f=170e-12,
                                 c2_f=2.5e-12, r3_ohm=17e3, c3_f=1.5e-12, ratio=27.303)
SETTLED = 1.4e-9


def stepped(step, cycles=loop.WHOLE_CYCLES, settled=SETTLED):
    times = 30e-9 + np.arange(cycles) * loop.REF_PERIOD
    return times, settled + loop.phase_step_response(PARAMETERS, step, times - times[0])


def test_whole_comparison_of_the_model_with_itself():
    times, underlying = stepped(-0.5e-9)
    result = loop.whole_comparison(times, underlying, SETTLED, -0.5e-9, PARAMETERS)
    assert result["error_pct"] < 1e-6
    assert np.abs(result["difference"]).max() < 1e-18
    assert result["start"] == pytest.approx(0.9e-9)
    assert result["end"] == pytest.approx(underlying[-1])
    assert result["model_end"] == pytest.approx(underlying[-1])
    assert SETTLED - 0.5e-9 < result["end"] < SETTLED
    assert result["start_mean"] < result["end_mean"]
    assert result["movement"] == pytest.approx(np.diff(underlying))
    assert np.all(result["movement"] > 0)


def test_whole_comparison_catches_a_doubled_or_reversed_step():
    times, half = stepped(-0.5e-9)
    _, whole = stepped(-1e-9)
    _, reversed_step = stepped(0.5e-9)
    doubled = loop.whole_comparison(times, whole, SETTLED, -0.5e-9, PARAMETERS)
    halved = loop.whole_comparison(times, half, SETTLED, -1e-9, PARAMETERS)
    assert 60 < doubled["error_pct"] < 101
    assert 30 < halved["error_pct"] < 51
    assert doubled["difference"][0] == pytest.approx(-0.5e-9)
    assert halved["difference"][0] == pytest.approx(0.5e-9)
    flipped = loop.whole_comparison(times, reversed_step, SETTLED, -0.5e-9, PARAMETERS)
    assert flipped["error_pct"] > 120
    assert np.all(flipped["movement"] < 0)


def test_whole_comparison_of_short_missing_or_garbled_cycles_fails():
    times, underlying = stepped(-0.5e-9)
    with pytest.raises(MeasureError):
        loop.whole_comparison(times[:15], underlying[:15], SETTLED, -0.5e-9, PARAMETERS)
    with pytest.raises(MeasureError):
        loop.whole_comparison(times, underlying[:-1], SETTLED, -0.5e-9, PARAMETERS)
    with pytest.raises(MeasureError):
        loop.whole_comparison(np.delete(times, 20), np.delete(underlying, 20), SETTLED, -0.5e-9,
                              PARAMETERS)
    garbled = underlying.copy()
    garbled[30] = np.nan
    with pytest.raises(MeasureError):
        loop.whole_comparison(times, garbled, SETTLED, -0.5e-9, PARAMETERS)
    with pytest.raises(MeasureError):
        loop.whole_comparison(times, underlying, SETTLED, 0.0, PARAMETERS)


def whole_run(path, cycles, step=-0.5e-9, **options):
    """A locked run whose divided edges follow the model's answer to a phase step at the first
    reference edge after FIRST."""
    stop = FIRST + (cycles + 2) * loop.REF_PERIOD
    edges, _, _ = locked_edges(int(stop / loop.REF_PERIOD) + 2)
    lag = np.full(edges.size, SETTLED + step)
    first = int(np.nonzero(edges - SETTLED >= FIRST)[0][0])
    lag[first:] = SETTLED + loop.phase_step_response(
        PARAMETERS, step, np.arange(edges.size - first) * loop.REF_PERIOD)
    return write_locked_run(path, lag=lag, stop=stop, **options)


def test_whole_run_follows_the_step_over_its_cycles(tmp_path):
    cycles = 2 * loop.AVERAGED
    wave = tmp_path / "whole.txt"
    whole_run(wave, cycles)
    result = loop.judge_transistor_run(wave, VDD, FIRST, WORD, SETTLED, cycles)
    assert result["times"].size == result["underlying"].size == cycles
    assert result["count_errors"] == 0 and result["wrong_corrections"] == 0
    assert result["cycles_judged"] == cycles
    assert result["start_offset_ps"] == pytest.approx(-500, abs=15)
    comparison = loop.whole_comparison(result["times"], result["underlying"], SETTLED, -0.5e-9,
                                       PARAMETERS)
    assert comparison["error_pct"] < 1
    assert comparison["start"] == pytest.approx(0.9e-9, abs=6e-12)
    assert loop.whole_comparison(result["times"], result["underlying"], SETTLED, -1e-9,
                                 PARAMETERS)["error_pct"] > 30


def test_whole_run_counts_a_short_period_and_a_swapped_pump(tmp_path):
    cycles = 2 * loop.AVERAGED
    wave = tmp_path / "whole.txt"
    whole_run(wave, cycles, short_at=12)
    assert loop.judge_transistor_run(wave, VDD, FIRST, WORD, SETTLED, cycles)["count_errors"] == 1
    whole_run(wave, cycles, up_width=0.2e-9, dn_width=1.4e-9)
    assert loop.judge_transistor_run(wave, VDD, FIRST, WORD, SETTLED,
                                     cycles)["wrong_corrections"] == cycles


def test_whole_run_shorter_than_its_cycles_fails(tmp_path):
    wave = tmp_path / "whole.txt"
    whole_run(wave, 2 * loop.AVERAGED)
    with pytest.raises(MeasureError):
        loop.judge_transistor_run(wave, VDD, FIRST, WORD, SETTLED, 2 * loop.AVERAGED + 4)


def test_garbled_or_missing_whole_run_fails(tmp_path):
    for wave in (loop.ROOT / "tests" / "cases" / "loop_whole_garbled.txt", tmp_path / "none.txt"):
        with pytest.raises(MeasureError):
            loop.judge_transistor_run(wave, VDD, FIRST, WORD, SETTLED, 2 * loop.AVERAGED)


def test_placement_finishes_after_the_whole_run_cycles(tmp_path):
    data = prerun(tmp_path)
    judged = loop.place_reference(data, VDD, WORD, SETTLED, 1.3e-9)
    whole = loop.place_reference(data, VDD, WORD, SETTLED, 1.3e-9, loop.WHOLE_CYCLES)
    assert whole["reference"] == judged["reference"]
    assert whole["finish"] - judged["finish"] == pytest.approx(
        (loop.WHOLE_CYCLES - loop.TRANSISTOR_CYCLES) * loop.REF_PERIOD)


def test_a_word_step_reaches_the_ratio_four_edges_on():
    low = (26 << 22) | 12345
    plain = loop.modulator_ratios(low, 400)
    stepped_up = loop.modulator_ratios(low, 400, [(300, low + (1 << 22))])
    assert np.nonzero(stepped_up != plain)[0][0] == 300 + loop.MODULATOR_LATENCY
    assert set((stepped_up - plain)[300 + loop.MODULATOR_LATENCY:].tolist()) == {1}
    assert loop.modulator_ratios(WORD, 400, [(300, WORD)]).tolist() == \
        loop.modulator_ratios(WORD, 400).tolist()


@pytest.mark.parametrize("change", [13107, -13107, -524288])
def test_modulator_phase_takes_each_ratio_against_its_own_word(change):
    phase = loop.modulator_phase(WORD, 3000, steps=[(300, WORD + change)])
    assert np.abs(phase).max() < 3
    assert abs(phase[100:300].mean() - phase[400:3000].mean()) < 0.05
    means = loop.modulator_means(WORD, 3000, [(300, WORD + change)])
    assert means[303] == loop.mean_ratio(WORD)
    assert means[304] == loop.mean_ratio(WORD + change)
    # against the first word alone the phase runs away by the change in every ratio
    drifting = np.cumsum(loop.modulator_ratios(WORD, 3000, [(300, WORD + change)])
                         - loop.mean_ratio(WORD))
    assert drifting[-1] == pytest.approx((3000 - 303) * change / 2 ** 22, abs=3)


def test_word_alters_set_the_bits_that_change():
    assert loop.word_alters(0b101, 0b110).splitlines() == [
        "alter v.xosc.xmash.vword0 = 0", "alter v.xosc.xmash.vword1 = 1"]
    assert len(loop.word_alters(WORD, WORD + (1 << 26)).splitlines()) == 1
    with pytest.raises(ValueError):
        loop.word_alters(WORD, WORD)


def test_step_pauses_fall_half_a_period_from_the_reference(monkeypatch):
    first, second, stop = loop.step_pauses()
    source_edge = loop.REF_DELAY + loop.REF_EDGE / 2
    for pause in (first, second):
        assert np.mod(pause - source_edge, loop.REF_PERIOD) == \
            pytest.approx(loop.REF_PERIOD / 2, abs=1e-15)
    assert abs(first - loop.SETTLE_STOP) < loop.REF_PERIOD
    assert second - first == pytest.approx(loop.STEP_DWELL, abs=loop.REF_PERIOD)
    assert stop - second == pytest.approx(loop.STEP_DWELL)
    monkeypatch.setattr(loop, "STEP_DWELL", 1e-6)
    assert loop.step_pauses()[2] - loop.step_pauses()[1] == pytest.approx(1e-6)


def test_word_step_edges_take_the_next_edge_and_refuse_a_close_one():
    edges = 3e-9 + np.arange(100) * loop.REF_PERIOD
    assert loop.word_step_edges(edges, [edges[10] + 8e-9, edges[40] - 3e-9]) == [11, 40]
    with pytest.raises(MeasureError):
        loop.word_step_edges(edges, [edges[10] + 0.5e-9])
    with pytest.raises(MeasureError):
        loop.word_step_edges(edges, [edges[10] - 0.5e-9])
    with pytest.raises(MeasureError):
        loop.word_step_edges(edges, [edges[-1] + 5e-9])
    with pytest.raises(MeasureError):
        loop.word_step_edges(edges, [1e-9])


def test_frequency_step_lag_known_answers():
    ratio = 27.306
    early = loop.frequency_step_lag(PARAMETERS, 200e3, ratio, np.array([-1e-9, 0.0, 4e-9]))
    assert early[:2].tolist() == [0.0, 0.0]
    # before the loop answers, the edges fall behind by the step's own cycles
    assert early[2] == pytest.approx(200e3 * 4e-9 / (ratio * 64e6), rel=0.01)
    assert loop.frequency_step_lag(PARAMETERS, -200e3, ratio, np.array([4e-9]))[0] == \
        pytest.approx(-early[2])
    # the lag peaks where the frequency error crosses zero, and a type-2 loop ends without one
    times = np.arange(0, 60e-6, 5e-9)
    lag = loop.frequency_step_lag(PARAMETERS, 200e3, ratio, times)
    error = loop.frequency_step_response(PARAMETERS, 200e3, times)
    crossing = times[np.nonzero(error < 0)[0][0]]
    assert times[np.argmax(lag)] == pytest.approx(crossing, abs=10e-9)
    assert abs(lag[-1]) < 0.02 * lag.max()


WORD_STEP = {"start": 2e-6 + 5e-9, "hz": 200e3, "ratio": 27.306}


def word_step_run(scale=1.0, offset=0.0, cycles=200):
    times = 1e-9 + np.arange(cycles) * loop.REF_PERIOD
    baseline = SETTLED + loop.phase_step_response(PARAMETERS, -0.5e-9, times)
    lag = loop.frequency_step_lag(PARAMETERS, WORD_STEP["hz"] * scale, WORD_STEP["ratio"],
                                  times - WORD_STEP["start"])
    return times, baseline + lag + offset, baseline


def test_frequency_step_comparison_of_the_model_with_itself():
    times, underlying, baseline = word_step_run(offset=30e-12)
    error, peak = loop.frequency_step_comparison(times, underlying, baseline, WORD_STEP,
                                                 PARAMETERS)
    assert error < 1e-6
    assert 20e-12 < peak < 200e-12


def test_frequency_step_comparison_catches_a_doubled_or_reversed_step():
    times, doubled, baseline = word_step_run(scale=2.0)
    assert 95 < loop.frequency_step_comparison(times, doubled, baseline, WORD_STEP,
                                               PARAMETERS)[0] < 101
    halved = dict(WORD_STEP, hz=2 * WORD_STEP["hz"])
    _, plain, _ = word_step_run()
    assert 45 < loop.frequency_step_comparison(times, plain, baseline, halved, PARAMETERS)[0] < 51
    _, reversed_step, _ = word_step_run(scale=-1.0)
    assert loop.frequency_step_comparison(times, reversed_step, baseline, WORD_STEP,
                                          PARAMETERS)[0] > 195
    # the model's answer to the phase step before is taken off, not left in the comparison
    assert loop.frequency_step_comparison(times, plain, np.full(times.size, SETTLED), WORD_STEP,
                                          PARAMETERS)[0] > 20


def test_frequency_step_comparison_of_short_missing_or_garbled_runs_fails():
    times, underlying, baseline = word_step_run()
    with pytest.raises(MeasureError):
        loop.frequency_step_comparison(times[120:], underlying[120:], baseline[120:], WORD_STEP,
                                       PARAMETERS)
    with pytest.raises(MeasureError):
        loop.frequency_step_comparison(times[:140], underlying[:140], baseline[:140], WORD_STEP,
                                       PARAMETERS)
    with pytest.raises(MeasureError):
        loop.frequency_step_comparison(np.delete(times, 150), np.delete(underlying, 150),
                                       np.delete(baseline, 150), WORD_STEP, PARAMETERS)
    with pytest.raises(MeasureError):
        loop.frequency_step_comparison(times, underlying[:-1], baseline, WORD_STEP, PARAMETERS)
    garbled = underlying.copy()
    garbled[170] = np.nan
    with pytest.raises(MeasureError):
        loop.frequency_step_comparison(times, garbled, baseline, WORD_STEP, PARAMETERS)
    with pytest.raises(MeasureError):
        loop.frequency_step_comparison(times, underlying, baseline, dict(WORD_STEP, hz=0.0),
                                       PARAMETERS)


def test_word_step_comparisons_judge_each_step_on_what_came_before():
    times = 1e-9 + np.arange(700) * loop.REF_PERIOD
    steps = [dict(WORD_STEP, start=4e-6 + 5e-9),
             {"start": 7e-6 + 5e-9, "hz": 8e6, "ratio": 27.431}]
    underlying = SETTLED + loop.phase_step_response(PARAMETERS, -0.5e-9, times - times[0])
    for word_step, scale in zip(steps, (1.0, 0.5)):
        underlying = underlying + loop.frequency_step_lag(
            PARAMETERS, word_step["hz"] * scale, word_step["ratio"], times - word_step["start"])
    before = times < steps[0]["start"]
    settled = {"times": times[before], "underlying": underlying[before], "all_times": times,
               "all_underlying": underlying, "word_steps": steps}
    (channel, channel_peak), (large, large_peak) = loop.word_step_comparisons(settled, PARAMETERS)
    assert channel < 0.1
    assert 48 < large < 52
    assert large_peak > 20 * channel_peak


def levels(grid, breakpoints, start):
    """A logic wave on grid from (time, level) changes, each a 20 ps ramp."""
    times, values = [0.0], [start]
    for time, level in breakpoints:
        times += [time, time + 20e-12]
        values += [values[-1], level]
    return np.interp(grid, times, values)


def write_settling_run(path, steps_taken=None, flip_at=None, lag=1.4e-9):
    """A settling run whose divided edges sit lag after the reference, less the modulator's
    phase, with the word stepped at each pause; steps_taken sets the words the modulator took."""
    pauses = loop.step_pauses()
    cycles = int(pauses[2] / loop.REF_PERIOD) - 1
    ref = loop.REF_DELAY + loop.REF_EDGE / 2 + 0.9e-9 + np.arange(cycles) * loop.REF_PERIOD
    step_words = [loop.command_word(1747.6e6), loop.command_word(1755.6e6)]
    edges = []
    taken = []
    for pause in pauses[:2]:
        taken.append(int(np.searchsorted(ref + lag, pause)))
    steps = list(zip(taken, step_words)) if steps_taken is None else steps_taken
    ratios = loop.modulator_ratios(WORD, cycles + 2, steps)
    means = loop.modulator_means(WORD, cycles + 2, steps)
    phase = loop.modulator_phase(WORD, cycles + 2, steps=steps)
    edges = ref + lag + loop.REF_PERIOD / means[1:cycles + 1] * phase[1:cycles + 1]
    words = ratios.copy()
    if flip_at is not None:
        words[flip_at] ^= 1
    grid = np.union1d(np.arange(0, pauses[2], 1e-9), np.concatenate((ref, edges)) + 10e-12)
    div = levels(grid, [(1e-9, 0.0)] + [change for edge in edges
                                        for change in ((edge, VDD), (edge + 6e-9, 0.0))], VDD)
    clock = levels(grid, [change for edge in ref
                          for change in ((edge, VDD), (edge + loop.REF_PERIOD / 2, 0.0))], 0.0)
    held = [(edge + 0.3e-9, index + 1) for index, edge in enumerate(edges)]
    program = [(time, (words[index] // 4 - 4)) for time, index in held]
    swallow = [(time, words[index] % 4) for time, index in held]
    first_program, first_swallow = divmod(int(words[0]), 4)
    columns = {
        "v(ref_clk)": clock, "v(div_clk)": div, "v(vctrl)": np.full(grid.size, 0.8),
        "v(xcore.xfilter.c1_top)": np.full(grid.size, 0.79),
        "v(xosc.p1)": levels(grid, [(t, VDD * (p // 2)) for t, p in program],
                             VDD * ((first_program - 4) // 2)),
        "v(xosc.p0)": levels(grid, [(t, VDD * (p % 2)) for t, p in program],
                             VDD * ((first_program - 4) % 2)),
        "v(xosc.s1)": levels(grid, [(t, VDD * (s // 2)) for t, s in swallow],
                             VDD * (first_swallow // 2)),
        "v(xosc.s0)": levels(grid, [(t, VDD * (s % 2)) for t, s in swallow],
                             VDD * (first_swallow % 2))}
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([grid] + list(columns.values())), header=" ".join(names),
               comments="")
    return taken, step_words, edges


def settling_corner(tmp_path, monkeypatch, decks):
    monkeypatch.setattr(loop, "SETTLE_STOP", 2.2e-6)
    monkeypatch.setattr(loop, "STEP_DWELL", 0.6e-6)
    monkeypatch.setattr(loop, "run_paused",
                        lambda corner, deck, name, substitutions: decks.append(substitutions))
    return loop.Corner("tt", VDD, "", "", tmp_path)


SETTLING_TABLE = [(0.6, 1.70), (1.0, 1.80)]


def test_settling_run_reads_the_word_steps(tmp_path, monkeypatch):
    decks = []
    corner = settling_corner(tmp_path, monkeypatch, decks)
    taken, step_words, edges = write_settling_run(tmp_path / "settle.txt")
    settled = loop.settle(corner, 6, SETTLING_TABLE, WORD, 1000.0, step_words)
    assert decks[0]["FIRST_WORD"] == loop.word_alters(WORD, step_words[0])
    assert decks[0]["SECOND_WORD"] == loop.word_alters(step_words[0], step_words[1])
    assert float(decks[0]["STOP"]) == pytest.approx(loop.step_pauses()[2], rel=1e-6)
    assert settled["drift_less_modulator_ps"] < 0.05
    assert np.abs(settled["all_underlying"] - 1.4e-9).max() < 0.05e-12
    assert settled["times"].max() < loop.step_pauses()[0] < settled["all_times"].max()
    # each wave crosses mid-rail halfway up its 20 ps ramp
    assert [step["start"] for step in settled["word_steps"]] == \
        pytest.approx([edges[index + loop.MODULATOR_LATENCY - 1] + 10e-12 for index in taken],
                      abs=0.1e-12)
    assert settled["word_steps"][0]["hz"] == pytest.approx(200e3, abs=20)
    assert settled["word_steps"][1]["hz"] == pytest.approx(8e6, abs=20)
    assert settled["vctrl_steps"] == pytest.approx((0.8, 0.8))


def test_settling_run_off_the_stepped_words_fails(tmp_path, monkeypatch):
    corner = settling_corner(tmp_path, monkeypatch, [])
    taken, step_words, _ = write_settling_run(tmp_path / "settle.txt", flip_at=160)
    with pytest.raises(MeasureError):
        loop.settle(corner, 6, SETTLING_TABLE, WORD, 1000.0, step_words)
    late = [(index + 1, word) for index, word in zip(taken, step_words)]
    write_settling_run(tmp_path / "settle.txt", steps_taken=late)
    with pytest.raises(MeasureError):
        loop.settle(corner, 6, SETTLING_TABLE, WORD, 1000.0, step_words)
    write_settling_run(tmp_path / "settle.txt", steps_taken=[])
    with pytest.raises(MeasureError):
        loop.settle(corner, 6, SETTLING_TABLE, WORD, 1000.0, step_words)


def test_settling_run_garbled_or_missing_fails(tmp_path, monkeypatch):
    corner = settling_corner(tmp_path, monkeypatch, [])
    with pytest.raises(MeasureError):
        loop.settle(corner, 6, SETTLING_TABLE, WORD, 1000.0, [WORD + 2, WORD + 4])
    write_settling_run(tmp_path / "settle.txt")
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loop.settle(corner, 6, SETTLING_TABLE, WORD, 1000.0, [WORD + 2, WORD + 4])


def test_word_steps_move_toward_the_middle_of_the_curve():
    table = [(0.65, 1.728), (0.9, 1.748), (1.15, 1.770)]
    assert loop.step_targets(table, 0.80, 0.9) == pytest.approx((1747.6e6, 1755.6e6))
    assert loop.step_targets(table, 1.00, 0.9) == pytest.approx((1747.2e6, 1739.2e6))


def test_landing_control_on_and_past_the_curve():
    table = [(0.65, 1.728), (0.9, 1.748), (1.15, 1.770)]
    assert loop.landing_control(table, 1.738) == pytest.approx(0.775)
    assert loop.landing_control(table, 1.781) == pytest.approx(1.275)
    assert loop.landing_control(table, 1.720) == pytest.approx(0.55)


def landing_runs(monkeypatch, log):
    decks = []

    def run_deck(corner, deck, name, substitutions=None, cwd=None):
        decks.append(substitutions)
        return {}, log

    monkeypatch.setattr(loop, "run_deck", run_deck)
    monkeypatch.setattr(loop.fit, "prescaler_input", lambda cells: "")
    return decks


def test_landing_point_joins_the_curve(monkeypatch):
    table = [(0.65, 1.728), (0.9, 1.748), (1.15, 1.770)]
    decks = landing_runs(monkeypatch, "tuning code 6 vctrl 0.7750 ghz 1.7395 tank 1.07\n")
    corner = loop.Corner("tt", VDD, "", "", None)
    landed = loop.measure_landing(corner, 6, table, 1.07, 1.738)
    assert decks[0]["TUNES"] == "0.7750"
    assert landed == [(0.65, 1.728), (0.775, 1.7395), (0.9, 1.748), (1.15, 1.770)]


def test_landing_outside_compliance_or_without_a_point_fails(monkeypatch):
    table = [(0.65, 1.728), (0.9, 1.748), (1.15, 1.770)]
    corner = loop.Corner("tt", VDD, "", "", None)
    decks = landing_runs(monkeypatch, "tuning code 6 vctrl 1.3 ghz 1.79 tank 1.07\n")
    with pytest.raises(MeasureError):
        loop.measure_landing(corner, 6, table, 1.07, 1.786)
    assert decks == []
    landing_runs(monkeypatch, "noise\n")
    with pytest.raises(MeasureError):
        loop.measure_landing(corner, 6, table, 1.07, 1.738)
    landing_runs(monkeypatch, "tuning code 6 vctrl 0.7750 ghz 1.7395 tank 1.07\n" * 2)
    with pytest.raises(MeasureError):
        loop.measure_landing(corner, 6, table, 1.07, 1.738)
