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
