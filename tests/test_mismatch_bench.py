# Mismatch bench of the output levels

import importlib.util
from pathlib import Path

import pytest

from sumvane import cells, kit, spice

PATH = Path(__file__).resolve().parents[1] / "benches" / "zero_level_mismatch.py"
spec = importlib.util.spec_from_file_location("zero_level_mismatch", PATH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.13, l_centre=0.13,
                         w_p=0.15, l_p=0.195, w_tail=1.455, l_tail=1.0)
LEVELS = kit.Levels(1.20)


def test_worst_levels_in_both_orders():
    print("worst 0 is the highest, worst 1 the lowest, in either order")
    for zeros, ones in (([0.78, 0.87], [1.19, 1.17]), ([0.87, 0.78], [1.17, 1.19])):
        figures = bench.summary(zeros, ones, LEVELS)
        assert figures["zero_worst_v"] == 0.87
        assert figures["one_worst_v"] == 1.17
        assert figures["zero_misses"] == 1 and figures["one_misses"] == 1


def test_limits_just_either_side():
    figures = bench.summary([0.8599, 0.8601], [1.1801, 1.1799], LEVELS)
    assert figures["zero_misses"] == 1 and figures["one_misses"] == 1


def test_too_few_samples():
    with pytest.raises(ValueError, match="two or more"):
        bench.summary([0.8], [1.19], LEVELS)
    with pytest.raises(ValueError, match="two or more"):
        bench.summary([0.8, 0.81], [1.19], LEVELS)


def test_seed_fixes_the_sample(tmp_path):
    print("one seed twice and a second seed")
    cell = cells.build("pfscl_buf_1", SIZES)
    runs = [spice.figures(spice.run(bench.deck(cell, SIZES, kit.TYPICAL, seed), tmp_path / f"run{index}"), ["zero"])["zero"]
            for index, seed in enumerate((3, 3, 4))]
    print(runs)
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
