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


# Model section and temperature of each corner, written out here from the corner names rather
# than taken from the package
HAND_CORNERS = {
    "typ_1p20V_25C": ("mos_tt", 25),
    "slow_1p08V_125C": ("mos_ss", 125),
    "fast_1p32V_m40C": ("mos_ff", -40),
    "slow_1p08V_m40C": ("mos_ss", -40),
}


def load_current(header, folder):
    """Current that a 0.15/0.2 um load with its gate on VSS drives into a drain held at 0.8 V."""
    deck = (
        "load point\nVdd vdd 0 1.2\nVd d 0 0.8\nXp d 0 vdd vdd sg13_lv_pmos w=0.15u l=0.2u\n"
        + header
        + ".control\nop\nlet load = i(Vd)\nprint load\n.endc\n.end\n"
    )
    return spice.figures(spice.run(deck, folder), ["load"])["load"]


def test_load_operating_point(tmp_path):
    print("one load point at every corner, with the package's model lines and with lines written by hand")
    library = spice.models_dir() / "models" / "cornerMOSlv.lib"
    assert [corner.name for corner in kit.CORNERS] == list(HAND_CORNERS)
    currents = {}
    for corner in kit.CORNERS:
        section, temperature = HAND_CORNERS[corner.name]
        ours = load_current(spice.header(corner), tmp_path / corner.name)
        hand = load_current(f".lib {library} {section}\n.temp {temperature}\n", tmp_path / f"{corner.name}_hand")
        print(f"  {corner.name}: {ours * 1e6:.3f} uA with spice.header, {hand * 1e6:.3f} uA by hand")
        # the same deck twice, so the two agree to the solver's precision; typ_1p20V_25C and
        # slow_1p08V_m40C differ by under 1% here, so a loose tolerance would let them swap
        assert ours == pytest.approx(hand, rel=1e-6)
        currents[corner.name] = ours

    # the load drives current into the drain source's plus node
    assert all(current > 0 for current in currents.values())
    # the slow process at 125 C carries clearly less than the typical one
    assert currents["slow_1p08V_125C"] < 0.8 * currents["typ_1p20V_25C"]
