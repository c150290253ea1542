import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def device(name, drain, gate, source, ad, as_, w=2, l=0.5):
    return f"{name} {drain} {gate} {source} vss {NFET} ad={ad} pd={ad * 10} as={as_} ps={as_ * 10} w={w} l={l}"


def fields(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_swapped_copy_gives_its_areas_swapped():
    lines = [device("X1", "tail", "bias", "vss", 0.2, 0.4),
             device("X2", "vss", "bias", "tail", 0.1, 0.3),
             device("X3", "tail", "bias", "vss", 0.3, 0.2)]
    merged, before, after = merge_parallel.merge(lines)
    assert (before, after) == (3, 1)
    assert merged[0].split()[:6] == ["X1", "tail", "bias", "vss", "vss", NFET]
    values = fields(merged[0])
    assert values["m"] == "3"
    assert float(values["ad"]) == pytest.approx((0.2 + 0.3 + 0.3) / 3)
    assert float(values["as"]) == pytest.approx((0.4 + 0.1 + 0.2) / 3)
    assert float(values["ps"]) == pytest.approx(10 * (0.4 + 0.1 + 0.2) / 3)


def test_other_gate_or_size_stays_apart():
    lines = [".subckt cell tail bias other vss",
             device("X1", "tail", "bias", "vss", 0.2, 0.2),
             device("X2", "tail", "other", "vss", 0.2, 0.2),
             device("X3", "tail", "bias", "vss", 0.2, 0.2, w=1),
             "C1 tail vss 1e-15",
             device("X4", "tail", "bias", "vss", 0.2, 0.2),
             ".ends cell"]
    merged, before, after = merge_parallel.merge(lines)
    assert (before, after) == (4, 3)
    assert merged[0] == ".subckt cell tail bias other vss"
    assert fields(merged[1])["m"] == "2"
    assert fields(merged[2])["m"] == "1" and fields(merged[3])["w"] == "1"
    assert merged[4] == "C1 tail vss 1e-15" and merged[-1] == ".ends cell"


def test_garbled_device_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt cell a b vss\n" + device("X1", "a", "b", "vss", 0.2, 0.2)
                      .replace("ad=0.2", "ad=") + "\n.ends cell\n")
    assert merge_parallel.main([str(source), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2


def test_already_multiplied_fails():
    with pytest.raises(merge_parallel.ExtractionError):
        merge_parallel.merge([device("X1", "a", "b", "vss", 0.2, 0.2) + " m=2"])
