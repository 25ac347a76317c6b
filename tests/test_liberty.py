# Liberty writer and reader, and the Verilog specify delays taken from Liberty

import shutil
import subprocess
from types import SimpleNamespace

import pytest

from sumvane import kit, verilog
from sumvane.characterise import liberty, library, logic, run, tables
from sumvane.characterise.measure import Edge

CORNER = kit.corner("typ_1p20V_25C")
AREAS = {"pfscl_bias": 566.0928, "pfscl_buf_1": 65.3184, "pfscl_xor2_1": 130.6368}


def made_up_cell(name, function, inputs):
    return SimpleNamespace(name=name, inputs=inputs, outputs=("X",), function={"X": function},
                           ports=(*inputs, "X", "VBN", "VDD", "VSS"))


def made_up_figures(cell, base):
    """Figures on the whole grid; each family's delays are apart by its own offset."""
    points = tuple(tables.grid())
    item = run.Figures(cell, CORNER.name, points=points)
    for number, family in enumerate(run.families(cell, CORNER.name, points)):
        key = (family.pin, family.side, family.edge)
        item.edges[key] = [{"X": Edge(delay=base + 0.01 * number + point.slew * 0.2 + point.load * 10,
                                      slew=0.1 + point.load * 30, energy=-0.001 * (number + 1))} for point in points]
        item.charges[key] = 0.002 + 0.0001 * number
    item.leakage = {logic.when(state): 24000.0 + 100 * index
                    for index, state in enumerate(logic.states(list(cell.inputs)))}
    item.vbn_capacitance = 0.087
    return item


def made_up_library():
    buffer = made_up_cell("pfscl_buf_1", "A", ("A",))
    xor = made_up_cell("pfscl_xor2_1", "A ^ B", ("A", "B"))
    figures = {"pfscl_buf_1": made_up_figures(buffer, 0.2), "pfscl_xor2_1": made_up_figures(xor, 0.3)}
    found = library.cells(["pfscl_bias", "pfscl_buf_1", "pfscl_xor2_1"], figures, 82526.1, AREAS)
    return liberty.text(CORNER, found)


@pytest.fixture(scope="module")
def parsed():
    return liberty.parse(made_up_library())


def test_every_cell_pin_and_supply_is_written(parsed):
    cells = {cell.arguments[0]: cell for cell in parsed.all("cell")}
    print(f"cells {sorted(cells)}")
    assert sorted(cells) == ["pfscl_bias", "pfscl_buf_1", "pfscl_xor2_1"]
    for name, cell in cells.items():
        assert float(cell.attributes["area"]) == pytest.approx(AREAS[name], abs=1e-3)
        assert {pin.arguments[0]: pin.attributes["pg_type"] for pin in cell.all("pg_pin")} == {
            "VDD": "primary_power", "VSS": "primary_ground"}

    # pfscl_bias drives VBN, with no function
    vbn = cells["pfscl_bias"].one("pin", "VBN")
    assert vbn.attributes["direction"] == "output" and "function" not in vbn.attributes
    assert float(cells["pfscl_bias"].attributes["cell_leakage_power"]) == pytest.approx(82526.1)

    # logic cells take VBN as an input with the capacitance of their tails
    for name, inputs in (("pfscl_buf_1", ["A"]), ("pfscl_xor2_1", ["A", "B"])):
        pins = {pin.arguments[0]: pin for pin in cells[name].all("pin")}
        assert sorted(pins) == sorted([*inputs, "VBN", "X"])
        assert pins["VBN"].attributes["direction"] == "input"
        assert float(pins["VBN"].attributes["capacitance"]) == pytest.approx(0.087)
        for pin in inputs:
            attributes = pins[pin].attributes
            assert attributes["direction"] == "input"
            assert attributes["related_power_pin"] == "VDD" and attributes["related_ground_pin"] == "VSS"
            assert float(attributes["capacitance"]) == max(float(attributes["rise_capacitance"]),
                                                           float(attributes["fall_capacitance"]))
        assert float(pins["X"].attributes["max_capacitance"]) == tables.LOADS_PF[-1]


def test_leakage_states_and_their_mean(parsed):
    cell = parsed.one("cell", "pfscl_xor2_1")
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    print(states)
    assert states == {"!A&!B": 24000.0, "!A&B": 24100.0, "A&!B": 24200.0, "A&B": 24300.0}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(24150.0)


def test_xor_has_a_when_arc_per_side_state_and_its_function(parsed):
    pin = parsed.one("cell", "pfscl_xor2_1").one("pin", "X")
    assert pin.attributes["function"] == "(A^B)"
    groups = {(timing.attributes["related_pin"], timing.attributes["when"]): timing.attributes["timing_sense"]
              for timing in pin.all("timing")}
    print(groups)
    assert groups == {("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                      ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}
    powers = {(group.attributes["related_pin"], group.attributes["when"]) for group in pin.all("internal_power")}
    assert powers == set(groups)


def test_buffer_has_one_plain_arc_with_every_table(parsed):
    pin = parsed.one("cell", "pfscl_buf_1").one("pin", "X")
    assert pin.attributes["function"] == "A"
    timing = pin.one("timing")
    assert "when" not in timing.attributes and timing.attributes["timing_sense"] == "positive_unate"
    kinds = {group.kind: group for group in timing.groups}
    assert sorted(kinds) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    power = pin.one("internal_power")
    kinds.update({group.kind: group for group in power.groups})
    for kind, group in kinds.items():
        assert group.attributes["index_1"] == [", ".join(f"{value:g}" for value in tables.SLEWS_NS)]
        assert group.attributes["index_2"] == [", ".join(f"{value:g}" for value in tables.LOADS_PF)]
        rows = liberty.values(group)
        assert len(rows) == 5 and all(len(row) == 5 for row in rows), kind

    # the rising output of a positive arc is the rising input's family, the first of the two
    rise = liberty.values(kinds["cell_rise"])
    fall = liberty.values(kinds["cell_fall"])
    assert rise[0][0] == pytest.approx(0.2 + 0.05 * 0.2 + 0.001 * 10)
    assert fall[0][0] == pytest.approx(rise[0][0] + 0.01)


def test_thresholds_units_and_conditions(parsed):
    attributes = parsed.attributes
    print({key: value for key, value in attributes.items() if "threshold" in key or "unit" in key})
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall"):
        assert attributes[key] == "50"
    for edge in ("rise", "fall"):
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
    assert attributes["slew_derate_from_library"] == "1"
    assert attributes["time_unit"] == "1ns" and attributes["capacitive_load_unit"] == ["1", "pf"]
    assert attributes["leakage_power_unit"] == "1nW" and attributes["voltage_unit"] == "1V"
    assert attributes["nom_voltage"] == "1.2" and attributes["nom_temperature"] == "25"
    assert attributes["voltage_map"] == ["VSS", "0"]
    conditions = parsed.one("operating_conditions")
    assert conditions.arguments == ["typ_1p20V_25C"] and conditions.attributes["voltage"] == "1.2"
    assert parsed.arguments == ["sumvane_pfscl_typ_1p20V_25C"]


def test_same_figures_give_the_same_bytes():
    assert made_up_library() == made_up_library()
    assert "Generated by sumvane" in made_up_library() and liberty.COMMAND in made_up_library()


def test_garbled_liberty_is_refused(tmp_path):
    text = made_up_library()
    for name, garbled in {"cut": text[:len(text) // 2], "empty": "", "no library": "cell (x) { area : 1; }"}.items():
        path = tmp_path / f"{name.replace(' ', '_')}.lib"
        path.write_text(garbled)
        with pytest.raises(liberty.LibertyError) as error:
            liberty.read(path)
        print(f"{name}: {error.value}")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read(tmp_path / "missing.lib")


# Verilog specify from Liberty

def test_specify_delays_are_the_stated_table_entry(parsed):
    buffer = made_up_cell("pfscl_buf_1", "A", ("A",))
    xor = made_up_cell("pfscl_xor2_1", "A ^ B", ("A", "B"))
    found = verilog.delays(buffer, parsed)
    rise = liberty.values(parsed.one("cell", "pfscl_buf_1").one("pin", "X").one("timing").one("cell_rise"))
    print(f"entry [{verilog.SLEW_INDEX}][{verilog.LOAD_INDEX}] of cell_rise: {rise[verilog.SLEW_INDEX][verilog.LOAD_INDEX]}")
    assert found == [verilog.PathDelay("A", "X", "", rise[verilog.SLEW_INDEX][verilog.LOAD_INDEX],
                                       rise[verilog.SLEW_INDEX][verilog.LOAD_INDEX] + 0.01)]
    assert min(map(min, rise)) < found[0].rise < max(map(max, rise))
    text = verilog.module(buffer, found)
    assert f"(A => X) = ({found[0].rise:.3f}, {found[0].fall:.3f});" in text

    conditional = verilog.delays(xor, parsed)
    assert {delay.when for delay in conditional} == {"!B", "B", "!A", "A"}
    assert "if (!B) (A => X) = (" in verilog.module(xor, conditional)


def test_verilog_with_specify_reads_in_iverilog_and_yosys(parsed, tmp_path):
    xor = made_up_cell("pfscl_xor2_1", "A ^ B", ("A", "B"))
    path = verilog.write(xor, tmp_path, verilog.delays(xor, parsed))
    for tool, command in (("iverilog", ["iverilog", "-o", str(tmp_path / "model.vvp"), str(path)]),
                          ("yosys", ["yosys", "-q", "-p", f"read_verilog {path}"])):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
        result = subprocess.run(command, capture_output=True, text=True)
        print(f"{tool}: exit {result.returncode} {result.stderr.strip()}")
        assert result.returncode == 0


def test_verilog_without_liberty_stops(tmp_path):
    buffer = made_up_cell("pfscl_buf_1", "A", ("A",))
    with pytest.raises(verilog.VerilogError, match="missing; run 'python -m sumvane characterise' first"):
        verilog.read_delays([buffer], tmp_path / "missing.lib")
    bias = SimpleNamespace(name="pfscl_bias", inputs=(), outputs=("VBN",), function={})
    assert verilog.read_delays([bias], tmp_path / "missing.lib") == {}
