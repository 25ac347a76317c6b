# The path script of the characterisation guide (benches/path_sta.py), without its runs

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from sumvane.characterise import decks

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "path_sta.py"

spec = importlib.util.spec_from_file_location("path_sta", SCRIPT)
path_sta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(path_sta)

REPORT = """Startpoint: A (input port)
Endpoint: X (output port)
                                 3.3909   data arrival time
"""


def result(sta_ns, edge="rise", corner="typ_1p20V_25C"):
    return path_sta.Result(corner, 0.05, edge, 3.0, 3.0, sta_ns)


def test_arrival_reads_the_one_path():
    assert path_sta.arrival(REPORT) == pytest.approx(3.3909)


@pytest.mark.parametrize("report", ["", REPORT.replace("arrival", "required"), REPORT + REPORT,
                                    REPORT.replace("3.3909", "three")])
def test_arrival_refuses_a_report_without_one_arrival(report):
    with pytest.raises(path_sta.PathError):
        path_sta.arrival(report)


def test_share_by_hand():
    # 3.3 ns in OpenSTA against 3.0 ns in ngspice is 10% more; 2.7 ns is 10% less
    assert result(3.3).share == pytest.approx(10.0)
    assert result(2.7).share == pytest.approx(-10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_span_picks_the_least_and_greatest_share_of_the_edge(order):
    results = [result(3.2), result(3.6), result(3.4, "fall"), result(3.9, "fall", "slow_1p08V_125C")][::order]
    least, greatest = path_sta.span(results, "rise")
    assert (least.sta_ns, greatest.sta_ns) == (3.2, 3.6)
    least, greatest = path_sta.span(results, "fall")
    assert (least.sta_ns, greatest.sta_ns) == (3.4, 3.9)


def test_span_refuses_an_edge_without_results():
    with pytest.raises(path_sta.PathError):
        path_sta.span([result(3.2)], "fall")


def test_verilog_chains_seven_cells_with_b_at_0_then_1():
    text = path_sta.verilog()
    cells = re.findall(r"^\s+(pfscl_\w+) u(\d) \((.*)\);$", text, re.M)
    assert [cell for cell, _, _ in cells] == ["pfscl_buf_1", "pfscl_xor2_1"] * 3 + ["pfscl_buf_1"]
    previous = "A"
    for cell, _, pins in cells:
        found = dict(re.findall(r"\.(\w+)\((\w+)\)", pins))
        assert found["A"] == previous
        previous = found["X"]
    assert previous == "X"
    assert [dict(re.findall(r"\.(\w+)\((\w+)\)", pins)).get("B") for _, _, pins in cells] == \
        [None, "B0", None, "B1", None, "B1", None]


def test_stacks_fill_the_segment():
    # four buffers of one tail and three XORs of two leave 22 of the 32
    assert path_sta.stacks() == 22


def test_deck_holds_the_path_and_b_at_the_drive_levels(monkeypatch):
    monkeypatch.chdir(ROOT)
    setting = decks.segment(decks.setting("typ_1p20V_25C", "buf.spice", "bias.spice"), path_sta.stacks())
    text = path_sta.deck(setting, "xor.spice", "rise", 0.05, 0.01, 40.0)
    assert len(re.findall(r"^X\d ", text, re.M)) == 7
    assert [re.search(rf"^X{index} N\d (B\d) ", text, re.M).group(1) for index in (2, 4, 6)] == ["B0", "B1", "B1"]
    assert re.search(r"^XFSTACKS VBN VDDF 0 sumvane_stacks count=22$", text, re.M)
    levels = setting.levels
    assert f"VB0 B0 0 {levels.high_zero:.6g}" in text
    assert f"VB1 B1 0 {levels.low_one:.6g}" in text
    assert re.search(r"^CLOAD X 0 5e-15$", text, re.M)


def test_sta_fails_on_a_missing_liberty(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    with pytest.raises(path_sta.PathError):
        path_sta.sta_delay(tmp_path / "nokit.lib", "rise", 0.05, tmp_path / "sta")
