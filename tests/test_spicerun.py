import pytest

import spicerun
from spicerun import SpiceError


def test_figures_are_read_and_a_garbled_value_fails():
    figures = spicerun.parse_figures("note: 3 steps\nfmax_ghz = 1.85\n  power_mw=12.5e0\n")
    assert figures == {"fmax_ghz": 1.85, "power_mw": 12.5}
    with pytest.raises(SpiceError):
        spicerun.parse_figures("power_mw = nan\n")
    with pytest.raises(SpiceError):
        spicerun.parse_figures("power_mw = 1.2.3\n")


def test_slow_corner_header_takes_its_process_and_passives():
    corner = spicerun.corners()["ss"]
    text = spicerun.header(corner)
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".param vdd=1.71" in text and ".temp 85" in text
    assert "parameters_fet_tt" not in text


def test_compose_keeps_the_title_first_and_fills_the_root(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("pump check\n.include $ROOT/spice/x.sp\nvx a 0 {vdd}\n")
    text = spicerun.compose(deck, "* models\n", "* cells\n", {"WORD": 27})
    lines = text.splitlines()
    assert lines[0] == "pump check"
    assert lines.index("* models") < lines.index("* cells")
    assert f".include {spicerun.ROOT}/spice/x.sp" in lines
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(SpiceError):
        spicerun.compose(empty, "", "")


def test_a_failing_deck_raises(tmp_path):
    text = "broken\nr1 a 0 1k\nx1 a b nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spicerun.run(text, tmp_path, "broken")


def test_error_lines_of_ngspice_and_not_of_the_deck():
    log = ("window from 1E-06 s: lead_ns 5.3 frequency error khz -4751\n"
           "Error: unknown subckt: nokit_cell\n"
           "doAnalyses: TRAN:  Timestep too small; time = 2.5e-08\n"
           "Warning: singular matrix check skipped\n")
    lines = spicerun.fatal_lines(log)
    assert len(lines) == 2
    assert lines[0].startswith("Error: unknown subckt")
    assert spicerun.fatal_lines("frequency error khz 3.1\n") == []


def test_corner_inputs_under_signoff(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* ss models\n")
    (tmp_path / "cells.spice").write_text(".subckt cell a b\n.ends cell\n")
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", tmp_path), ("CORNER", "ss"), ("VDD", "1.71")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    inputs = spicerun.corner_inputs("tt", tmp_path / "elsewhere")
    assert (inputs.name, inputs.vdd, inputs.folder) == ("ss", 1.71, tmp_path)
    assert inputs.header == "* ss models\n" and inputs.cells.startswith(".subckt cell")


def test_corner_inputs_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spicerun, "cell_netlists", lambda: "* cells\n")
    inputs = spicerun.corner_inputs("ff", tmp_path)
    assert (inputs.name, inputs.folder, inputs.cells) == ("ff", tmp_path, "* cells\n")
    assert inputs.vdd == spicerun.corners()["ff"]["vdd"]
    assert inputs.header.startswith("* ff")
    with pytest.raises(SystemExit):
        spicerun.corner_inputs("nocorner", tmp_path)


def test_corner_inputs_missing_netlist_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* models\n")
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "none.spice"),
                        ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(OSError):
        spicerun.corner_inputs("tt", tmp_path)
