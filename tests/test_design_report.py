# Figures of the design report (Stage design) against the runs that made them, at the committed sizes

import dataclasses
import math
import re
from pathlib import Path

import pytest

from sumvane import devices, kit, spice
from sumvane.design import centre, common, loads, tail, transfer
from sumvane.design import sizes as committed_sizes

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "design.rst"
V_SWING = 0.4


def sections(text):
    """The report's sections by title, each its lines."""
    lines = text.splitlines()
    result, title = {}, None
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and line and re.fullmatch(r"-+", lines[index + 1]) \
                and len(lines[index + 1]) == len(line):
            title = line
            result[title] = []
        elif title is not None:
            result[title].append(line)
    return result


def tables(lines):
    """Every simple table in lines, as rows of cells cut at the columns of its rule."""
    found, index = [], 0
    while index < len(lines):
        if re.fullmatch(r"=+( +=+)*", lines[index]):
            spans = [match.span() for match in re.finditer(r"=+", lines[index])]
            rules = [place for place in range(index, len(lines)) if lines[place] == lines[index]][:3]
            assert len(rules) == 3, f"table at line {index} has no closing rule"

            def cells(line):
                starts = [start for start, _ in spans] + [None]
                return [line[starts[column]:starts[column + 1]].strip() for column in range(len(spans))]

            found.append([cells(lines[rules[0] + 1])] + [cells(line) for line in lines[rules[1] + 1:rules[2]]])
            index = rules[2] + 1
        else:
            index += 1
    return found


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
    # equation 34 by hand: 2 V_SWING / (p R_Pmin) with p = 2
    high = 2 * V_SWING / (2 * fit.r_pmin)
    print(f"  I_HIGH reported {reported:.2f} uA, from this fit {high * 1e6:.2f} uA")
    assert reported * 1e-6 == pytest.approx(high, abs=0.006e-6)

    # predictions at the final sizes: I_SS from the load model at a drop of one swing, the gain by
    # equation 37 read backwards with p = 2, and the noise margin by equation 32 read backwards
    _, stage, _ = committed()[1:]
    i_ss = V_SWING / fit.load_resistance(stage.w_p, stage.l_p)
    x = math.sqrt(2 * fit.k_n * stage.w_n / (stage.l_n * i_ss)) * V_SWING / 2
    gain = x / (x - 1)
    margin = V_SWING * (1 - 1 / gain) / 2
    _, predicted = table_of("Predicted and measured", 0)
    _, levels = table_of("Predicted and measured", 1)
    row, level_row = predicted[corner.name], levels[corner.name]
    print(f"  reported {row}, {level_row[3]} uA; here gain {gain:.2f}, NM {margin:.3f} V, I_SS {i_ss * 1e6:.2f} uA")
    assert number(row[1].split("/")[0]) == pytest.approx(gain, abs=0.006)
    assert number(row[3].split("/")[0]) == pytest.approx(margin, abs=0.0006)
    assert number(level_row[3]) == pytest.approx(i_ss * 1e6, abs=0.006)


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
