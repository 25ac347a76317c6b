# Kit, levels and the ngspice runner

import pytest

from sumvane import kit, spice


def test_levels_at_typical():
    print("levels at 1.20 V")
    levels = kit.Levels(1.20)
    assert levels.swing == pytest.approx(0.40)
    assert levels.high_zero == pytest.approx(0.86)
    assert levels.low_one == pytest.approx(1.18, abs=1e-3)
    assert levels.low_one - levels.high_zero == pytest.approx(0.32)


def test_levels_with_given_swing():
    levels = kit.Levels(1.08, 0.30)
    assert levels.high_zero == pytest.approx(1.08 - 0.255)
    assert levels.low_one == pytest.approx(1.08 - 0.015)


def test_wrong_kit_is_refused():
    print("kit nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_dir()


def test_kit_folder_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_dir()


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("typ_1p50V_25C")


def test_figures_read_and_missing():
    output = "No. of Data Rows : 1\nswing = 4.012e-01\ngain = 2.1\n"
    assert spice.figures(output, ["swing", "gain"]) == {"swing": pytest.approx(0.4012), "gain": 2.1}
    with pytest.raises(spice.SpiceError, match="nm"):
        spice.figures(output, ["swing", "nm"])


def test_figures_garbled():
    with pytest.raises(spice.SpiceError, match="swing"):
        spice.figures("swing = 0.4.1 V\nswing: 0.4\n", ["swing"])


def test_failing_deck(tmp_path):
    print("ngspice on a deck with an unknown model")
    deck = "bad deck\nX1 a 0 0 0 nomodel w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path)


def test_load_operating_point(tmp_path):
    print("one load point at the typical corner")
    deck = (
        "load point\nVdd vdd 0 1.2\nVd d 0 0.8\nXp d 0 vdd vdd sg13_lv_pmos w=0.15u l=0.2u\n"
        + spice.header(kit.TYPICAL)
        + ".control\nop\nlet load = -i(Vd)\nprint load\n.endc\n.end\n"
    )
    current = spice.figures(spice.run(deck, tmp_path), ["load"])["load"]
    assert 10e-6 < abs(current) < 40e-6
