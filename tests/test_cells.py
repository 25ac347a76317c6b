# Cell registry and described cells

import json
from pathlib import Path

import pytest

from sumvane import cells, cli, layout
from sumvane.cells import description, stages
from sumvane.layout import latch as latch_layout

CASES = Path(__file__).resolve().parent / "cases"
SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.615, l_tail=2.0)


def test_unknown_cell_lists_the_known_cells():
    print("registry against a cell it does not hold")
    with pytest.raises(cells.UnknownCell) as caught:
        cells.build("pfscl_nokit_1", SIZES)
    assert str(caught.value) == "no cell 'pfscl_nokit_1' in the library; known cells: " + ", ".join(cells.CELLS)
    assert "pfscl_buf_1" in str(caught.value)


def test_command_line_refuses_an_unknown_cell(capsys):
    print("sumvane schematic pfscl_nokit_1")
    with pytest.raises(SystemExit) as caught:
        cli.main(["schematic", "pfscl_nokit_1"])
    assert caught.value.code == 2
    assert "known cells: " + ", ".join(cells.CELLS) in capsys.readouterr().err


def test_every_cell_has_one_module():
    print("devices, stages and roles of every registered cell")
    for name in cells.CELLS:
        module = cells.lookup(name)
        cell = cells.build(name, SIZES)
        assert name in module.NAMES and cell.name == name
        if cell.layout != "stages":
            # a cell of its own kind is checked by its layout plan, which places every device once
            print(f"{name}: drawn by the {cell.layout} plan")
            drawn = layout.plan(cell).notes
            assert set(drawn["devices"]) | set(drawn.get("resistors", {})) == {device.name for device in cell.devices}
            continue
        assert cell.stages, f"{name} has no layout plan"
        for stage in cell.stages:
            if stage.kind in stages.LATCHES:
                roles = [*latch_layout.ORDERS[stage.kind][1], "input_load", "output_load"]
            else:
                roles = [role for strip in stages.STRIPS[stage.kind].values() for role in strip.roles]
            for role in roles:
                assert cell.device(stage.name, role).stage == stage.name
        assert {device.stage for device in cell.devices} == {stage.name for stage in cell.stages}
    assert cells.REFERENCE in cells.CELLS


def test_buffer_names_are_kept():
    cell = cells.build("pfscl_buf_1", SIZES)
    assert [device.name for device in cell.devices] == ["MT", "M1", "M3", "MR1", "MR2"]
    assert [device.role for device in cell.devices] == ["tail", "input", "centre", "input_load", "output_load"]
    assert cell.nets == ["S", "VBN", "VSS", "YN", "A", "X", "VDD"]


def test_two_buffers_from_their_description():
    print("tests/cases/two_buffers.toml")
    cell = description.cell(description.load(CASES / "two_buffers.toml"), SIZES)
    assert cell.ports == ("A", "X", "VBN", "VDD", "VSS")
    assert [stage.name for stage in cell.stages] == ["first", "second"]
    assert cell.device("first", "centre").drain == "MID" == cell.device("second", "input").gate
    assert cell.device("second", "tail").drain == "S_2"
    assert len({device.name for device in cell.devices}) == 10


@pytest.mark.parametrize("text, message", [
    ("name = 'x'\ninputs = ['A']\noutputs = ['X']\n", "lacks or garbles 'stage'"),
    ("name = 'x'\ninputs = ['A']\noutputs = ['X']\n[[stage]\n", "cannot be read"),
    ("name = 'x'\ninputs = ['A']\noutputs = ['X']\n"
     "[[stage]]\nname = 's'\nkind = 'fundamental'\ninputs = ['A']\noutput = 'X'\n"
     "[[join]]\nnet = 'X'\nfrom = 's'\nto = 'nostage'\n", "names a stage that is not described"),
    ("name = 'x'\ninputs = ['A']\noutputs = ['X']\n"
     "[[stage]]\nname = 'a'\nkind = 'fundamental'\ninputs = ['A']\noutput = 'M'\nsuffix = '1'\n"
     "[[stage]]\nname = 'b'\nkind = 'fundamental'\ninputs = ['A']\noutput = 'X'\nsuffix = '2'\n"
     "[[join]]\nnet = 'M'\nfrom = 'a'\nto = 'b'\n", "is not the output of a and an input of b"),
    ("name = 'x'\ninputs = ['A']\noutputs = ['X']\n"
     "[[stage]]\nname = 'a'\nkind = 'fundamental'\ninputs = ['A']\noutput = 'M'\n"
     "[[stage]]\nname = 'b'\nkind = 'fundamental'\ninputs = ['M']\noutput = 'X'\n", "share the suffix"),
])
def test_garbled_descriptions_fail(tmp_path, text, message):
    print(f"description that must fail: {message}")
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(description.DescriptionError, match=message):
        description.load(path)


def test_missing_description_and_unknown_kind_fail(tmp_path):
    with pytest.raises(description.DescriptionError, match="cannot be read"):
        description.load(tmp_path / "none.toml")
    path = tmp_path / "cell.toml"
    path.write_text("name = 'x'\ninputs = ['A']\noutputs = ['X']\n"
                    "[[stage]]\nname = 'a'\nkind = 'nokind'\ninputs = ['A']\noutput = 'X'\n")
    with pytest.raises(ValueError, match="no stage kind .nokind.; known kinds: ao21, fundamental, latch, latch_clear, latch_clear_closed, nor2"):
        description.cell(description.load(path), SIZES)
