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
    assert figures["tail_bias_ua"] == 18.7815
    assert figures["stopped_points"] == 0
    assert list(figures)[:4] == ["min_swing_v", "stopped_points", "tail_bias_ua",
                                 "prescaler_bias_ua"]
    assert len(figures) == 4 + 3 + 5 * 16 + 5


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
    assert ".subckt esparto_prescaler_input " in decks[0]

    log = stopped_log()
    assert vco.main([]) == 1
    out, err = capsys.readouterr()
    assert "stopped_points = 2" in out.splitlines()
    assert "no settled oscillation at code 13" in err

    log = run_log().replace("fmax_ghz = 1.96369\n", "")
    assert vco.main([]) == 2
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert vco.main([]) == 2
