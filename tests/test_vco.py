import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest

import spicerun
import vco
from model import fit

CASES = Path(__file__).resolve().parent / "cases"


def extracted():
    return (CASES / "fit_prescaler_extracted.spice").read_text()


def run_log():
    return (CASES / "vco_run.txt").read_text()


def stopped_log():
    return (CASES / "vco_stopped.txt").read_text()


# deck

def test_deck_takes_the_stages_from_the_netlist():
    text = vco.compose("* models\n", extracted())
    assert text.count(".subckt esparto_prescaler_input ") == 1
    assert "$PRESCALER_INPUT" not in text
    assert "xprescaler outp outn ibias_prescaler vdd_psc 0 esparto_prescaler_input" in text
    assert "xbias en iref vmid_pump ibias_vco ibias_psc vdd_bias 0 esparto_bias" in text
    assert "dc 20u" not in text


def test_deck_without_the_prescaler_fails():
    with pytest.raises(fit.FitError):
        vco.compose("* models\n", extracted().replace("esparto_prescaler ", "esparto_other "))
    with pytest.raises(fit.FitError):
        vco.compose("* models\n", "")


# figures

def test_figures_of_a_full_run():
    figures, problems = vco.read_figures(run_log())
    assert problems == []
    assert figures["fmin_ghz"] == 1.56007
    assert figures["fmax_ghz"] == 1.96369
    assert figures["overlap_mhz"] == 33.345
    assert figures["reach_down_mhz_c0"] == -37.065
    assert figures["f_ghz_c0_p3"] == 1.92983
    assert figures["tail_filter_us"] == 17.6004
    assert figures["tail_bias_ua"] == 18.7815
    assert figures["stopped_points"] == 0
    assert list(figures)[:7] == ["min_swing_v", "stopped_points", "tail_bias_ua",
                                 "prescaler_bias_ua", "supply_v", "tail_filter_us",
                                 "tail_bypassed_ns"]
    assert len(figures) == 7 + 3 + 5 * 16 + 5 + 7 * 16


def test_figures_of_a_run_with_a_stopped_point():
    figures, problems = vco.read_figures(stopped_log())
    assert figures["stopped_points"] == 2
    assert figures["min_swing_v"] == 0.0412
    assert "fmin_ghz" not in figures
    assert problems == ["no settled oscillation at code 13, vctrl 0.45",
                        "oscillator not running at code 14, vctrl 0.45: swing 0.31 then 0.22 V"]


@pytest.mark.parametrize("change", [
    ("overlap_mhz = 33.345", "overlap_mhz = nan"),
    ("overlap_mhz = 33.345\n", ""),
    ("f_ghz_c9_p5 = ", "f_ghz_c9_p = "),
    ("tail_filter_us = 17.6004", "tail_filter_us = -1e+06"),
    ("tail_bias_ua = 18.7815\n", ""),
    ("stopped_points = 0", "stopped_points = 0.5"),
    ("kvco_mhz_per_v", "kvco_mhz_v"),
    ("settling_drift_mhz", "oscillator not running at code 3, vctrl 0.9: swing 0.2 then 0.1 V\n"
                           "settling_drift_mhz"),
])
def test_garbled_full_run_fails(change):
    old, new = change
    assert old in run_log()
    with pytest.raises((vco.VcoError, spicerun.SpiceError)):
        vco.read_figures(run_log().replace(old, new))


def test_stopped_run_without_a_reason_or_count_fails():
    text = stopped_log()
    for line in ("no settled oscillation at code 13, vctrl 0.45\n",
                 "oscillator not running at code 14, vctrl 0.45: swing 0.31 then 0.22 V\n"):
        text = text.replace(line, "")
    with pytest.raises(vco.VcoError):
        vco.read_figures(text)
    with pytest.raises(vco.VcoError):
        vco.read_figures(stopped_log().replace("stopped_points = 2\n", ""))


def test_missing_log_fails():
    with pytest.raises(vco.VcoError):
        vco.read_figures("")


# bench

def test_bench_prints_the_figures_and_fails_a_stopped_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "fit_prescaler_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "header.spice").write_text("* models\n")
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return {}, log

    monkeypatch.setattr(vco.spicerun, "run", run)
    log = run_log()
    assert vco.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "fmin_ghz = 1.56007" in printed
    assert "tail_bias_ua = 18.7815" in printed
    derived = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed
               if line.startswith(("kvco_", "bypass_", "landing_"))}
    assert derived["kvco_spread"] == pytest.approx(1.180, abs=1e-3)
    assert derived["bypass_step_mhz"] == pytest.approx(0.04, abs=1e-6)
    assert derived["bypass_settle_us"] == 0
    assert 0.5 < derived["landing_vctrl_min_v"] < derived["landing_vctrl_max_v"] < 1.3
    assert ".subckt esparto_prescaler_input " in decks[0]

    log = stopped_log()
    assert vco.main([]) == 1
    out, err = capsys.readouterr()
    assert "stopped_points = 2" in out.splitlines()
    assert "no settled oscillation at code 13" in err

    log = run_log().replace("fmax_ghz = 1.96369\n", "")
    assert vco.main([]) == 2
    log = run_log().replace("bypass code 15, window at 90 ns", "bypass code 15, window at 90ns")
    assert vco.main([]) == 2
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert vco.main([]) == 2


# landings

def linear_curves(slope_step=0.002, bend=0.0):
    """Codes 0 to 15, 20 MHz apart at vmid, each a parabola in vctrl about 0.9 V."""
    volts = vco.control_voltages(1.8)
    curves = {}
    for code in range(16):
        centre = 1.90 - 0.02 * code
        slope = 0.05 + slope_step * code
        curves[code] = [centre + slope * (volt - 0.9) + bend * (volt - 0.9) ** 2 for volt in volts]
    return curves


def test_control_voltages_span_the_compliance():
    assert vco.control_voltages(1.8) == pytest.approx([0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35])
    assert vco.control_voltages(1.71)[-1] == pytest.approx(1.26)


def test_landing_on_a_parabola():
    volts = vco.control_voltages(1.8)
    curve = [1.7 + 0.06 * (volt - 0.9) - 0.04 * (volt - 0.9) ** 2 for volt in volts]
    volt, slope, reached = vco.landing(volts, curve, 1.71)
    assert reached
    assert 1.7 + 0.06 * (volt - 0.9) - 0.04 * (volt - 0.9) ** 2 == pytest.approx(1.71, abs=1e-9)
    assert slope == pytest.approx(0.06 - 0.08 * (volt - 0.9), abs=1e-9)
    volt, slope, reached = vco.landing(volts, curve, 1.60)
    assert not reached and volt == 0.45


def test_landing_on_a_falling_curve_keeps_the_sign():
    volts = vco.control_voltages(1.8)
    curve = [1.7 - 0.05 * (volt - 0.9) for volt in volts]
    volt, slope, reached = vco.landing(volts, curve, 1.69)
    assert reached
    assert volt == pytest.approx(1.1)
    assert slope == pytest.approx(-0.05)


def test_landing_gains_of_straight_curves():
    figures = vco.landing_gains(linear_curves(), 1.8)
    assert sorted(name for name in figures if name.startswith("kvco_low")) == sorted(
        f"kvco_low_c{code}" for code in range(5, 12))
    assert figures["kvco_low_c5"] == pytest.approx(60.0)
    assert figures["kvco_high_c11"] == pytest.approx(72.0)
    assert figures["kvco_spread"] == pytest.approx(72.0 / 60.0)
    assert figures["landing_vctrl_min_v"] == pytest.approx(0.9 - 0.0168 / 0.060)
    assert figures["landing_vctrl_max_v"] == pytest.approx(0.9 + 0.0168 / 0.060)
    assert figures["unreachable_landings"] == 0


def test_landing_gains_tell_the_low_landing_from_the_high_one():
    figures = vco.landing_gains(linear_curves(slope_step=0.0, bend=-0.04), 1.8)
    low, high = figures["kvco_low_c7"], figures["kvco_high_c7"]
    assert low > 50.0 > high
    assert figures["kvco_spread"] == pytest.approx(max(low, high) / min(low, high), rel=0.05)

    # the same codes given in the other order pick the same extremes
    reversed_curves = dict(reversed(list(linear_curves(slope_step=0.0, bend=-0.04).items())))
    assert vco.landing_gains(reversed_curves, 1.8) == figures


def test_landing_beyond_the_compliance_is_counted():
    curves = linear_curves()
    for code in curves:
        curves[code] = [1.75 + (value - 1.75) * 0.3 for value in curves[code]]
    figures = vco.landing_gains(curves, 1.8)
    assert figures["unreachable_landings"] > 0
    assert figures["landing_vctrl_max_v"] == pytest.approx(1.35)


@pytest.mark.parametrize("damage", ["bent", "missing", "nan"])
def test_garbled_tuning_curves_fail(damage):
    figures = {f"f_ghz_c{code}_p{point}": value for code, curve in linear_curves().items()
               for point, value in enumerate(curve)}
    if damage == "bent":
        figures["f_ghz_c7_p4"] = figures["f_ghz_c7_p2"]
    elif damage == "missing":
        del figures["f_ghz_c7_p4"]
    else:
        figures["f_ghz_c7_p4"] = float("nan")
    with pytest.raises((vco.VcoError, KeyError)):
        vco.tuning_curves(figures)


# bypass step

def bypass_lines(code, step_mhz, offsets=(0.012, 0.031)):
    shut, open_ = offsets
    lines = [f"bypass code {code}: tail gate offset {shut} mV shut, {open_} mV open"]
    settle = [3.0, 1.2, 0.6, 0.15, 0.05, 0.0, 0.0]
    for index, start in enumerate(range(-30, 70, 10)):
        if start < 0:
            freq = 1.9
        else:
            freq = 1.9 + (step_mhz + settle[min(index - 3, 6)] * (1 if step_mhz >= 0 else -1)) * 1e-3
        lines.append(f"bypass code {code}, window at {start} ns: {freq:.7f} GHz")
    return "\n".join(lines) + "\n"


def test_bypass_step_and_settling():
    windows = vco.bypass_windows(bypass_lines(0, 0.4))[0]
    step, settle = vco.bypass_step(windows)
    assert step == pytest.approx(0.4, abs=1e-6)
    assert settle == pytest.approx(0.040)


def test_bypass_figures_take_the_largest_step_in_either_order():
    log = bypass_lines(0, -0.3, (0.0, -0.05)) + bypass_lines(15, 0.2)
    figures = vco.bypass_figures(log)
    assert figures["bypass_step_mhz"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["bypass_offset_mv"] == pytest.approx(-0.05)
    log = bypass_lines(0, 0.2) + bypass_lines(15, -0.3, (0.0, -0.05))
    assert vco.bypass_figures(log)["bypass_step_mhz"] == pytest.approx(-0.3, abs=1e-6)
    assert vco.bypass_figures(log)["bypass_settle_us"] == pytest.approx(0.040)


@pytest.mark.parametrize("change", [
    ("bypass code 15, window at 60 ns: ", "bypass code 15, window at 60 ns: nan"),
    ("window at 0 ns", "window at zero ns"),
    ("mV open", "mV"),
])
def test_garbled_bypass_run_fails(change):
    log = bypass_lines(0, 0.2) + bypass_lines(15, 0.3)
    old, new = change
    assert old in log
    with pytest.raises(vco.VcoError):
        vco.bypass_figures(log.replace(old, new, 1))


def test_bypass_run_still_moving_or_missing_fails():
    log = bypass_lines(0, 0.2) + bypass_lines(15, 0.3)
    with pytest.raises(vco.VcoError):
        vco.bypass_figures(bypass_lines(0, 0.2))
    moving = log.replace("bypass code 15, window at 60 ns: 1.9003000", "bypass code 15, window at 60 ns: 1.9010000")
    assert moving != log
    with pytest.raises(vco.VcoError):
        vco.bypass_figures(moving)
