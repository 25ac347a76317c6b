# Figures of the design report (Stage design) against the runs that made them, at the committed sizes

import dataclasses
import re
from pathlib import Path

import pytest

from rst_tables import sections, tables
from sumvane import devices, kit, spice
from sumvane.design import centre, common, equations, loads, procedure, tail, transfer
from sumvane.design import sizes as committed_sizes

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "design.rst"
V_SWING = 0.4


def table_of(title, number=0):
    """Rows of one table of the committed report, keyed by their first cell."""
    section = sections(REPORT.read_text())
    assert title in section, f"the design report has no section {title}"
    rows = tables(section[title])[number]
    return rows[0], {row[0]: row[1:] for row in rows[1:]}


def number(cell, unit=""):
    match = re.fullmatch(r"(-?[\d.]+)" + (r"\s*" + re.escape(unit) if unit else ""), cell.strip())
    assert match, f"no number in {cell!r}"
    return float(match.group(1))


def committed():
    return committed_sizes.read(ROOT / committed_sizes.PATH)


# The parser itself

def test_tables_are_read_at_their_columns():
    lines = ["=====  ========", "a b    c", "=====  ========", "x y    1.5 / 2", "z      -", "=====  ========"]
    assert tables(lines) == [[["a b", "c"], ["x y", "1.5 / 2"], ["z", "-"]]]


def test_table_without_closing_rule_fails():
    with pytest.raises(AssertionError, match="no closing rule"):
        tables(["===  ===", "a    b", "===  ===", "x    y"])


def test_cell_without_a_number_fails():
    with pytest.raises(AssertionError, match="no number"):
        number("n/a V", "V")


# One figure or more of each measured table against the run that made it

def test_equations_and_predictions_against_a_typical_fit(tmp_path):
    print("I_HIGH (Equations) and the typical corner's predictions (Predicted and measured) against a fit run here")
    corner = kit.TYPICAL
    fit = devices.fit_corner(corner, tmp_path / "fit")
    _, rows = table_of("Equations")
    reported = number(rows["I_HIGH"][1], "uA")
    high = equations.high_current(V_SWING, fit.r_pmin)
    print(f"  I_HIGH reported {reported:.2f} uA, from this fit {high * 1e6:.2f} uA")
    assert reported * 1e-6 == pytest.approx(high, abs=0.006e-6)

    # predictions at the final sizes, as the design step makes them from this fit (equations 37 and
    # 32 read backwards, whose hand calculations are in tests/test_design.py)
    _, stage, _ = committed()[1:]
    prediction = procedure.predict(fit, stage, V_SWING)
    _, predicted = table_of("Predicted and measured", 0)
    _, levels = table_of("Predicted and measured", 1)
    row, level_row = predicted[corner.name], levels[corner.name]
    print(f"  reported {row}, {level_row[3]} uA; here {prediction}")
    assert number(row[0].split("/")[0]) == pytest.approx(prediction.swing, abs=0.0006)
    assert number(row[1].split("/")[0]) == pytest.approx(prediction.gain, abs=0.006)
    assert number(row[3].split("/")[0]) == pytest.approx(prediction.margin, abs=0.0006)
    assert number(level_row[3]) == pytest.approx(prediction.i_ss * 1e6, abs=0.006)


def test_tail_table_against_the_tail_step(tmp_path):
    print("the tail table's column at the sizes of the equations against the tail step run again")
    started = committed()[1]
    sizes = dataclasses.replace(started, w_centre=started.w_n)
    step = tail.size_tail(sizes, V_SWING, tmp_path / "tail")
    header, rows = table_of("Tail transistor")
    column = header.index("sizes of the equations") - 1
    print(f"  reported {[(name, cells[column]) for name, cells in rows.items()]}")
    print(f"  run {step}")
    assert rows["corner"][column] == step.corner
    assert rows["tail W/L"][column] == f"{step.w:.3f}/{step.l:.3f} um"
    assert number(rows["tail drain in the stack"][column], "V") == pytest.approx(step.drain, abs=0.0006)
    assert number(rows["tail vdss"][column], "V") == pytest.approx(step.saturation_voltage, abs=0.0006)
    assert number(rows["tail current in the stack"][column], "uA") == pytest.approx(step.current * 1e6, abs=0.006)
    # and the width is the committed start's
    assert (step.w, step.l) == (started.w_tail, started.l_tail)


def test_centre_row_against_the_window_run(tmp_path):
    print("the centre window's row at slow_1p08V_125C against its bisection run again at the committed sizes")
    corner = kit.corner("slow_1p08V_125C")
    _, _, stage, bias = committed()
    level = common.levels(corner, V_SWING)
    point = common.bias_point(corner, stage, level, tmp_path / "bias", bias)
    output = spice.run(centre.window_deck(corner, stage, level, point), tmp_path / "window", name="window")
    bounds = centre.read_bounds(corner.name, output)
    _, rows = table_of("Centre transistor")
    print(f"  reported {rows[corner.name]}, run {bounds.lower:.4f} / {bounds.upper:.4f} um")
    assert number(rows[corner.name][0]) == pytest.approx(bounds.lower, abs=0.0006)
    assert number(rows[corner.name][1]) == pytest.approx(bounds.upper, abs=0.0006)


def test_load_row_against_an_operating_point(tmp_path):
    print("the load headroom row at slow_1p08V_m40C against its operating point run again")
    corner = kit.corner("slow_1p08V_m40C")
    _, _, stage, _ = committed()
    level = common.levels(corner, V_SWING)
    figures = spice.figures(spice.run(loads.load_deck(corner, stage, level), tmp_path, name="load"),
                            ["current", "saturation"])
    _, rows = table_of("Load headroom")
    row = rows[corner.name]
    print(f"  reported {row[:3]}; run {figures['current'] * 1e6:.2f} and {figures['saturation'] * 1e6:.2f} uA")
    assert number(row[0]) == pytest.approx(figures["current"] * 1e6, abs=0.006)
    assert number(row[1]) == pytest.approx(figures["saturation"] * 1e6, abs=0.006)
    assert number(row[2]) == pytest.approx(figures["saturation"] / figures["current"], abs=0.006)


def test_measured_rows_against_the_measurement_run(tmp_path):
    print("the typical corner's measured figures (Predicted and measured) against the measurement run again")
    corner = kit.TYPICAL
    _, _, stage, bias = committed()
    level = common.levels(corner, V_SWING)
    point = common.bias_point(corner, stage, level, tmp_path / "bias", bias)
    output = spice.run(transfer.measure_deck(corner, stage, level, point), tmp_path / "measure", name="measure")
    figures = spice.figures(output, transfer.MEASURED)
    _, predicted = table_of("Predicted and measured", 0)
    _, levels = table_of("Predicted and measured", 1)
    row, level_row = predicted[corner.name], levels[corner.name]
    print(f"  reported {row} and {level_row}")
    print(f"  run {figures}; replica {point.replica * 1e6:.2f} uA")
    assert number(row[0].split("/")[1]) == pytest.approx(figures["reach"] - figures["hold"], abs=0.0006)
    assert number(row[3].split("/")[1]) == pytest.approx(min(figures["nml"], figures["nmh"]), abs=0.0006)
    assert number(level_row[0]) == pytest.approx(figures["hold"], abs=0.0006)
    assert number(level_row[1]) == pytest.approx(figures["reach"], abs=0.0006)
    assert number(level_row[4]) == pytest.approx(figures["tail_current"] * 1e6, abs=0.006)
    assert number(level_row[5]) == pytest.approx(point.replica * 1e6, abs=0.006)
