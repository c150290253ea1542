"""Tests of the flip-flop activity that the flow's power step reads."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flop_activity  # noqa: E402
from flop_activity import ActivityError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "activity_netlist.v"

HEADER = """$timescale
\t1ns
$end
$scope module tb $end
$var reg 1 ! ref_clk $end
$scope module dut $end
$var wire 1 " ref_clk $end
$var reg 2 # count [1:0] $end
$var reg 1 $ flag [0:0] $end
$var reg 3 % word [3:1] $end
$scope module sync $end
$var reg 1 & q $end
$upscope $end
$scope begin loop $end
$var integer 32 ' i [31:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$dumpvars
0!
0"
b0 #
0$
b100 %
1&
b0 '
$end
"""


def dump_text():
    """Eight reference cycles of 10 ns: a 2-bit counter on each rising edge, flag high from 20 to
    50 ns, word and sync.q held."""
    lines, count = [], 0
    for time in range(0, 85, 5):
        lines.append(f"#{time}")
        if time % 10 == 5:
            count = (count + 1) % 4
            lines += ["1!", '1"', f"b{count:b} #"]
        elif time > 0:
            lines += ["0!", '0"']
        if time == 20:
            lines.append("1$")
        if time == 40:
            lines.append("b1 '")
        if time == 50:
            lines.append("0$")
    return HEADER + "\n".join(lines) + "\n"


DUMP_TEXT = dump_text()


@pytest.fixture
def dump_file(tmp_path):
    path = tmp_path / "lock.vcd"
    path.write_text(DUMP_TEXT)
    return path


def figures(text=None):
    lines = (text if text is not None else DUMP_TEXT).splitlines(keepends=True)
    dump = flop_activity.Dump(lines, ["tb", "dut"])
    instances = flop_activity.flip_flops(NETLIST.read_text())
    return flop_activity.activities(dump, instances)


def test_known_answer():
    # 8 reference cycles of 10 ns: the counter's low bit moves every cycle, its high bit every
    # other one; flag is high from 20 to 50 ns
    result, unmatched, span_s, clock_hz = figures()
    assert span_s == pytest.approx(80e-9)
    assert clock_hz == pytest.approx(100e6)
    assert result["count[0]$_DFF_PN0_"] == pytest.approx((1e8, 0.5))
    assert result["count[1]$_DFF_PN0_"] == pytest.approx((5e7, 0.5))
    assert result["flag$_DFFE_PN0P_"] == pytest.approx((2.5e7, 0.375))
    assert result["sync.q$_DFF_NN0_"] == pytest.approx((0.0, 1.0))
    # word is [3:1] and holds 100
    assert result["word[3]$_DFF_P_"] == pytest.approx((0.0, 1.0))
    assert result["word[1]$_DFF_P_"] == pytest.approx((0.0, 0.0))
    assert unmatched == ["spare$_DFF_P_"]


def test_delay_gates_are_not_flip_flops():
    assert "hold1" not in flop_activity.flip_flops(NETLIST.read_text())


def test_tcl_escapes_brackets():
    assert flop_activity.tcl_pattern("count[0]$_DFF_PN0_") == r"count\[0\]$_DFF_PN0_/Q"


def test_unmatched_share_fails_and_passes(tmp_path, dump_file):
    output = tmp_path / "flops.tcl"
    arguments = [str(dump_file), "tb.dut", str(NETLIST), str(output)]
    # 6 of 7 flip-flops are in the dump
    assert flop_activity.main(arguments) == 1
    assert not output.exists()
    assert flop_activity.main(arguments + ["--least", "0.85"]) == 0
    text = output.read_text()
    assert r"[get_pins {count\[1\]$_DFF_PN0_/Q}] -density [expr {5e+07 * $per_unit}] -duty 0.500000" in text
    assert "spare" not in text


@pytest.mark.parametrize("cut", ["$enddefinitions $end\n", "$timescale\n\t1ns\n$end\n"])
def test_garbled_header_fails(cut):
    with pytest.raises(ActivityError):
        figures(DUMP_TEXT.replace(cut, ""))


def test_unparsed_change_fails():
    with pytest.raises(ActivityError):
        figures(DUMP_TEXT.replace("#40\n", "#40\n?1\n"))


def test_missing_scope_fails():
    dump = DUMP_TEXT.splitlines(keepends=True)
    with pytest.raises(ActivityError):
        flop_activity.Dump(dump, ["tb", "nodut"])


def test_missing_files_fail(tmp_path, dump_file):
    output = tmp_path / "flops.tcl"
    assert flop_activity.main([str(tmp_path / "none.vcd"), "tb.dut", str(NETLIST), str(output)]) == 1
    assert flop_activity.main([str(dump_file), "tb.dut", str(tmp_path / "none.v"), str(output)]) == 1


def test_dump_without_the_clock_fails():
    with pytest.raises(ActivityError):
        figures(DUMP_TEXT.replace('$var wire 1 " ref_clk $end\n', ""))
