# Design procedure tests

import dataclasses
import re
from importlib import resources
from types import SimpleNamespace

import pytest

from sumvane import design, kit, spice
from sumvane.cells import StageSizes
from sumvane.cells.bias import BiasSizes
from sumvane.design import DesignError, centre, common, equations, loads, mismatch, procedure, report, tail, transfer
from sumvane.design.centre import CornerBounds
from sumvane.design.loads import LoadCheck
from sumvane.devices import DeviceFit


def hand_fit(r_pmin=20e3, k_n=125e-6):
    """A typical-corner fit with round numbers: k_p 100 uA/V^2, |V_TP| 0.5 V, R_DSW 500 Ohm um."""
    return DeviceFit(
        corner=kit.TYPICAL.name, vdd=1.2, temp=25.0, v_swing=0.4, k_n=k_n, gm_over_id=10.0,
        density_n=20e-6, k_p=100e-6, v_tp=0.5, r_dsw=500.0, r_pmin=r_pmin, i_low=3e-6,
    )


# Equations at one point each, worked by hand

def test_equation_32():
    print("equation 32: 2 x 0.10 / (1 - 1/2) = 0.40 V")
    assert equations.swing(0.10, 2.0) == pytest.approx(0.40)


def test_equation_33():
    # 2 x 0.4 / (2 x 20 uA) = 20 kOhm
    assert equations.load_resistance(0.4, 20e-6, 2) == pytest.approx(20e3)


def test_equation_34():
    # 2 x 0.4 / (2 x 11.49 kOhm) = 34.81 uA
    assert equations.high_current(0.4, 11.49e3, 2) == pytest.approx(34.813e-6, rel=1e-4)


def test_equation_35():
    # 2 x 50 uA / 0.8 V x (0.13 um / (100 uA/V^2 x 0.7 V) + 500e-6 Ohm m) = 0.29464 um
    width = equations.load_width(50e-6, 0.4, 100e-6, 0.7, 500.0, l_min=0.13e-6, p=2)
    assert width == pytest.approx(0.294643e-6, rel=1e-5)


def test_equation_36():
    # 100 uA/V^2 x 0.15 um x 0.7 V x (20 kOhm - 500e-6 / 0.15e-6 Ohm) = 0.175 um
    length = equations.load_length(20e-6, 0.4, 100e-6, 0.7, 500.0, w_min=0.15e-6, p=2)
    assert length == pytest.approx(0.175e-6, rel=1e-6)


def test_equation_37():
    # 4 x 4 x 0.13 um x 20 uA / (2 x 125 uA/V^2 x 0.16 V^2) = 1.04 um
    width = equations.pulldown_width(20e-6, 0.4, 2.0, 125e-6, l_min=0.13e-6, p=2)
    assert width == pytest.approx(1.04e-6, rel=1e-6)


def test_low_current():
    # 0.15 um x 2 x 125 uA/V^2 x 0.16 V^2 / (4 x 4 x 0.13 um) = 2.8846 uA
    current = equations.low_current(0.4, 2.0, 125e-6, w_min=0.15e-6, l_min=0.13e-6, p=2)
    assert current == pytest.approx(2.88462e-6, rel=1e-5)


def test_predicted_gain_reads_equation_37_backwards():
    print("A_v from equation 37 read backwards, at the switch of test_equation_37 and at four times its width")
    # x = sqrt(2 x 125 uA/V^2 x 1.04 um / (0.13 um x 20 uA)) x 0.4 V / 2 = sqrt(100) x 0.2 = 2,
    # so A_v = x / (x - 1) = 2, the gain that test_equation_37 sized the switch for
    assert equations.predicted_gain(125e-6, 1.04e-6, 0.13e-6, 20e-6, 0.4, p=2) == pytest.approx(2.0, rel=1e-9)
    # four times the width doubles x to 4: A_v = 4 / 3
    assert equations.predicted_gain(125e-6, 4.16e-6, 0.13e-6, 20e-6, 0.4, p=2) == pytest.approx(4 / 3, rel=1e-9)
    # twice the tail current gives x = sqrt(50) x 0.2 = 1.4142: A_v = 1.4142 / 0.4142 = 3.4142
    assert equations.predicted_gain(125e-6, 1.04e-6, 0.13e-6, 40e-6, 0.4, p=2) == pytest.approx(3.41421, rel=1e-5)


def test_predicted_gain_none_at_or_under_x_of_one():
    print("x = 1 at a quarter of the width: no gain above 1; just over it a large one")
    assert equations.predicted_gain(125e-6, 0.26e-6, 0.13e-6, 20e-6, 0.4, p=2) is None
    assert equations.predicted_gain(125e-6, 0.25e-6, 0.13e-6, 20e-6, 0.4, p=2) is None
    # x = sqrt(0.27 / 0.26) = 1.01905: A_v = 53.49
    assert equations.predicted_gain(125e-6, 0.27e-6, 0.13e-6, 20e-6, 0.4, p=2) == pytest.approx(53.49, rel=1e-3)


def test_predicted_margin_reads_equation_32_backwards():
    # NM = V_SWING (1 - 1/A_v) / 2: 0.4 x 0.5 / 2 = 0.1 V, the margin that test_equation_32 started from
    assert equations.predicted_margin(0.4, 2.0) == pytest.approx(0.10, rel=1e-12)
    # 0.4 x (1 - 3/4) / 2 = 0.05 V
    assert equations.predicted_margin(0.4, 4 / 3) == pytest.approx(0.05, rel=1e-12)
    # and back through equation 32
    assert equations.swing(equations.predicted_margin(0.36, 2.5), 2.5) == pytest.approx(0.36, rel=1e-12)


def test_stage_at_plan_values():
    print("sizing the stage from the hand fit")
    stage = equations.size_stage(hand_fit(), 20e-6, 0.10, 2.0)
    assert stage.load_branch == "36" and stage.pulldown_branch == "37"
    assert (stage.w_p, stage.l_p, stage.w_n, stage.l_n) == (0.15, 0.175, 1.04, 0.13)


# Branches on either side of I_HIGH and I_LOW

def test_load_branch_around_high_current():
    # R_Pmin from the model itself, (0.13 / (100e-6 x 0.7) + 500) / 0.15 = 15.714 kOhm, so the branches meet
    fit = hand_fit(r_pmin=15714.29)
    i_high = equations.high_current(0.4, fit.r_pmin)
    assert i_high == pytest.approx(25.455e-6, rel=1e-4)
    print(f"I_HIGH = {i_high * 1e6:.2f} uA")

    below = equations.size_stage(fit, i_high * 0.99, 0.10, 2.0)
    assert below.load_branch == "36"
    assert below.w_p_raw == 0.15 and below.l_p_raw == pytest.approx(0.13167, rel=1e-3)

    above = equations.size_stage(fit, i_high * 1.01, 0.10, 2.0)
    assert above.load_branch == "35"
    assert above.l_p_raw == 0.13 and above.w_p_raw == pytest.approx(0.1515, rel=1e-3)


def test_pulldown_branch_around_low_current():
    fit = hand_fit()
    i_low = equations.low_current(0.4, 2.0, fit.k_n)
    print(f"I_LOW = {i_low * 1e6:.3f} uA")

    below = equations.size_stage(fit, i_low * 0.99, 0.10, 2.0)
    assert below.pulldown_branch == "W_Nmin" and below.w_n == 0.15

    above = equations.size_stage(fit, i_low * 1.01, 0.10, 2.0)
    assert above.pulldown_branch == "37"
    assert above.w_n_raw == pytest.approx(0.1515, rel=1e-3)


def test_sizes_on_grid_and_limits():
    assert equations.round_size(0.1234, 0.13) == 0.13
    assert equations.round_size(1.0435, 0.15) == 1.045
    assert equations.round_size(0.1951, 0.13) == 0.195


# Centre transistor window

def test_window_takes_greatest_lower_and_least_upper():
    first = CornerBounds("typ_1p20V_25C", 0.753, 1.947)
    second = CornerBounds("slow_1p08V_m40C", 0.890, 1.500)
    third = CornerBounds("fast_1p32V_m40C", 0.688, 2.167)
    for order in ([first, second, third], [third, second, first], [second, first, third]):
        assert centre.combine_window(order) == (0.89, 1.5)


def test_window_refused_when_empty():
    first = CornerBounds("typ_1p20V_25C", 0.70, 1.00)
    second = CornerBounds("slow_1p08V_m40C", 1.20, 2.00)
    for order in ([first, second], [second, first]):
        with pytest.raises(DesignError, match="window is empty"):
            centre.combine_window(order)


def test_centre_just_past_each_bound():
    lower, upper = 0.89, 1.435
    assert centre.choose_centre(lower, upper) == 1.13
    assert centre.check_centre(lower, lower, upper) == lower
    assert centre.check_centre(upper, lower, upper) == upper
    with pytest.raises(DesignError, match="below the lower bound"):
        centre.check_centre(lower - 0.005, lower, upper)
    with pytest.raises(DesignError, match="above the upper bound"):
        centre.check_centre(upper + 0.005, lower, upper)


def test_bounds_from_search_ends():
    inside = "lower_at_least = 0\nupper_at_least = 1\nlower_at_most = 1\nupper_at_most = 0\nlower = 0.8\nupper = 1.6\n"
    assert centre.read_bounds("typ_1p20V_25C", inside) == CornerBounds("typ_1p20V_25C", 0.8, 1.6)

    never_holds = inside.replace("lower_at_most = 1", "lower_at_most = 0")
    with pytest.raises(DesignError, match="loses its low state"):
        centre.read_bounds("typ_1p20V_25C", never_holds)

    never_margin = inside.replace("upper_at_least = 1", "upper_at_least = 0")
    with pytest.raises(DesignError, match="keeps the high level"):
        centre.read_bounds("typ_1p20V_25C", never_margin)


def test_garbled_search_output_fails():
    garbled = "lower_at_least = 0\nupper_at_least = 1\nlower_at_most = #\nupper_at_most = 0\nlower = 0.8\n"
    with pytest.raises(spice.SpiceError, match="lower_at_most, upper"):
        centre.read_bounds("typ_1p20V_25C", garbled)


# Load headroom

def test_load_headroom_just_past_limit():
    print("load headroom 0.1% either side of 1.3 x I_SS")
    current = 20e-6
    passing = [LoadCheck(corner.name, current, 1.3 * current * 1.001) for corner in kit.CORNERS]
    assert loads.check_load(passing) == []
    for index in (0, 3):
        failing = LoadCheck(passing[index].corner, current, 1.3 * current * 0.999)
        checks = passing[:index] + [failing] + passing[index + 1:]
        for order in (checks, checks[::-1]):
            assert loads.check_load(order) == [failing]


def test_load_headroom_needs_every_corner():
    checks = [LoadCheck(corner.name, 20e-6, 30e-6) for corner in kit.CORNERS[:3]]
    with pytest.raises(DesignError, match="no load headroom measured at slow_1p08V_m40C"):
        loads.check_load(checks)


# Refused inputs

@pytest.mark.parametrize("gain", [1.0, 0.5, -2.0])
def test_gain_at_or_below_one_refused(gain):
    with pytest.raises(DesignError, match="must exceed 1"):
        equations.swing(0.10, gain)
    with pytest.raises(DesignError, match="must exceed 1"):
        design.design({}, gain=gain)


@pytest.mark.parametrize("margin", [0.0, -0.10])
def test_noise_margin_not_positive_refused(margin):
    with pytest.raises(DesignError, match="must be positive"):
        design.design({}, noise_margin=margin)


def test_unknown_kit_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        design.design({}, kit_name="nokit")


def test_missing_corner_fit_refused():
    with pytest.raises(DesignError, match="no device fit"):
        design.design({kit.TYPICAL.name: hand_fit()})


# The transfer-curve reduction in ngspice

def test_worse_sweep_counts(tmp_path):
    print("measuring pfscl_buf_1 at the typical corner with a centre width that has hysteresis")
    sizes = StageSizes(w_n=1.045, l_n=0.13, w_centre=2.07, l_centre=0.13,
                       w_p=0.15, l_p=0.195, w_tail=1.395, l_tail=1.0)
    corner = kit.TYPICAL
    level = design.levels(corner, 0.4)
    point = common.bias_point(corner, sizes, level, tmp_path / "bias")
    output = spice.run(transfer.measure_deck(corner, sizes, level, point), tmp_path)
    values = spice.figures(output, transfer.MEASURED)
    print({name: round(value, 4) for name, value in values.items()})

    # the rising sweep trips later, so its high-side margin is the lesser
    assert values["hysteresis"] > 0.005
    assert values["nmh_rise"] < values["nmh_fall"]
    assert values["nmh"] == pytest.approx(values["nmh_rise"])
    assert values["nml"] == pytest.approx(min(values["nml_rise"], values["nml_fall"]))
    assert values["hold"] <= level.high_zero and values["reach"] >= level.low_one


# Tail at a scaled length

def tail_widths(monkeypatch, widths):
    """Stand in for the tail search: each pass returns the next width and records its finger count."""
    passes = []

    def search(sizes, v_swing, folder, length, fingers, bias_sizes=None):
        passes.append((length, fingers))
        return tail.TailStep("slow_1p08V_m40C", widths[len(passes) - 1], length, 0.3, 0.2, 0.7, -0.7, 15e-6)

    monkeypatch.setattr(tail, "size_tail", search)
    return passes


def test_tail_searched_with_its_drawn_fingers(monkeypatch):
    print("scaled tail of 2.9 um: one pass at 4 fingers, or a second at 6")
    sizes = StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78, w_tail=2.9, l_tail=2.0)
    passes = tail_widths(monkeypatch, [3.15])
    assert tail.fit_tail(sizes, 0.4, "unused").w == 3.15
    assert passes == [(2.0, 4)]
    passes = tail_widths(monkeypatch, [3.25, 3.3])
    assert tail.fit_tail(sizes, 0.4, "unused").w == 3.3
    assert passes == [(2.0, 4), (2.0, 6)]
    tail_widths(monkeypatch, [3.25, 3.15])
    with pytest.raises(DesignError, match="settles on no finger count"):
        tail.fit_tail(sizes, 0.4, "unused")


# Report

def test_report_templates_are_package_data():
    print("every report template in the package, and no other")
    folder = resources.files("sumvane.design") / "templates"
    for name in report.TEMPLATES:
        assert (folder / f"{name}.rst").is_file(), name
    assert sorted(item.name for item in folder.iterdir()) == sorted(f"{name}.rst" for name in report.TEMPLATES)


def test_refusal_report_without_sizes():
    print("report of a design refused before any size was chosen")
    refused = design.Design(
        equations=equations.size_stage(hand_fit(), 20e-6, 0.10, 2.0),
        refusal="at slow_1p08V_125C no centre width down to 0.15 um keeps the high level and the high-side margin",
    )
    text = report.render(refused, [])
    assert refused.refusal in text
    assert "No sizes were chosen" in text
    assert "Refusal\n-------" in text
    assert not re.search(r"[{}]|\$\w", text)


# Committed sizes and the refusal at the final check

def started(start_sizes):
    """A design stopped after the centre window, at the given starting sizes."""
    return design.Design(equations=equations.size_stage(hand_fit(), 20e-6, 0.10, 2.0), start=start_sizes,
                         bias=BiasSizes())


COMMITTED_START = StageSizes(w_n=1.045, l_n=0.13, w_centre=1.13, l_centre=0.13, w_p=0.15, l_p=0.195,
                             w_tail=1.775, l_tail=1.0)
COMMITTED_STAGE = StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                             w_tail=4.615, l_tail=2.0)


def test_rebuild_refuses_other_starting_sizes(monkeypatch):
    print("a fit that moves the load of the equations by 5 nm, and one that leaves it")
    committed = ("0123456789ab", COMMITTED_START, COMMITTED_STAGE, BiasSizes(replicas=2))
    monkeypatch.setattr(procedure, "finish", lambda result, fits, folder: result)
    moved = dataclasses.replace(COMMITTED_START, l_p=0.2)
    monkeypatch.setattr(procedure, "start", lambda *arguments, **keywords: started(moved))
    with pytest.raises(DesignError, match=r"commit 0123456789ab\) started from: l_p 0.2 against 0.195 um"):
        design.rebuild({}, committed)
    monkeypatch.setattr(procedure, "start", lambda *arguments, **keywords: started(COMMITTED_START))
    monkeypatch.setattr(procedure, "bound_centre", lambda *arguments: ([], (0.9, 1.6)))
    result = design.rebuild({}, committed)
    assert result.sizes == COMMITTED_STAGE and result.bias.replicas == 2 and result.committed == "0123456789ab"


def test_rebuild_refuses_another_centre(monkeypatch):
    print("a centre window at the committed sizes whose geometric mean is 1.19 um against the committed 1.2 um")
    committed = ("0123456789ab", COMMITTED_START, COMMITTED_STAGE, BiasSizes())
    monkeypatch.setattr(procedure, "finish", lambda result, fits, folder: result)
    monkeypatch.setattr(procedure, "start", lambda *arguments, **keywords: started(COMMITTED_START))
    monkeypatch.setattr(procedure, "bound_centre", lambda *arguments: ([], (0.9, 1.575)))
    with pytest.raises(DesignError, match="gives M3 = 1.19 um, not the committed 1.2 um"):
        design.rebuild({}, committed)


def test_views_step_stops_on_other_starting_sizes(tmp_path, monkeypatch, capsys):
    print("python -m sumvane design with the equations giving a wider switch than the committed search")
    from sumvane import cli, devices
    from sumvane.design import sizes as committed_sizes

    monkeypatch.chdir(tmp_path)
    committed_sizes.write(COMMITTED_START, COMMITTED_STAGE, BiasSizes(), cli.SIZES_COMMITTED, "0123456789ab")
    monkeypatch.setattr(kit, "kit_dir", lambda *arguments: tmp_path)
    monkeypatch.setattr(devices, "fit_all", lambda folder: {})
    monkeypatch.setattr(devices, "write_report", lambda fits, path: path)
    monkeypatch.setattr(procedure, "start", lambda *arguments, **keywords: started(
        dataclasses.replace(COMMITTED_START, w_n=1.05)))
    monkeypatch.setattr(transfer, "measure", lambda *arguments: [])
    assert cli.main(["design"]) == 1
    assert "w_n 1.05 against 1.045 um" in capsys.readouterr().err
    assert not cli.SIZES.exists()
    assert "other starting sizes" in (tmp_path / "build/views/doc/design.rst").read_text()


def refused_at_the_final_check(monkeypatch, message):
    """procedure.design with every simulation stubbed: each step passes the search, and its final
    check fails with the given message; a FinalSpreadError sends the search on up the ladder."""
    own = mismatch.Spread("slow_1p08V_m40C", 200, 0.72, 0.02, 0.774, 0.66, 0.76, -0.4)
    bias = mismatch.Spread("slow_1p08V_m40C", 200, 0.701, 0.01, 0.774, 0.68, 0.72, -0.1)
    wide = mismatch.Spread("slow_1p08V_m40C", 200, 0.65, 0.01, 0.774, 0.62, 0.68, 0.0)

    def confirm(step, sizes, v_swing, folder):
        step.sizes = sizes
        step.final = [mismatch.Total(own, bias, 0.70)]
        step.shares = {"slow_1p08V_m40C": mismatch.BiasShare(bias, 0.00105, -9.4)}
        step.joint = [own]
        raise message

    monkeypatch.setattr(procedure, "start", lambda *arguments, **keywords: started(COMMITTED_START))
    monkeypatch.setattr(mismatch, "fit_tail", lambda sizes, *arguments: SimpleNamespace(w=sizes.w_tail))
    monkeypatch.setattr(mismatch, "nominal", lambda corner, *arguments: mismatch.Nominal(corner.name, 0.5, 0.65, -9.0))
    monkeypatch.setattr(mismatch, "cell_spread", lambda corner, *arguments, **keywords: dataclasses.replace(
        wide, corner=corner.name))
    monkeypatch.setattr(mismatch, "bias_share", lambda corner, *arguments, **keywords: mismatch.BiasShare(
        dataclasses.replace(wide, corner=corner.name), 0.001, -9.0))
    monkeypatch.setattr(mismatch, "size_amplifier", lambda sizes, bias_sizes, replicas, *arguments: (
        mismatch.mirrors(bias_sizes, 1.0, replicas), [mismatch.AmplifierTrial(replicas, 1.0, 0.003, 0.01, 64.0)]))
    monkeypatch.setattr(procedure, "bound_centre", lambda *arguments: ([], (1.0, 1.4)))
    monkeypatch.setattr(mismatch, "confirm_mismatch", confirm)
    fits = {corner.name: dataclasses.replace(hand_fit(), corner=corner.name) for corner in kit.CORNERS}
    with pytest.raises(DesignError) as error:
        design.design(fits)
    return error.value.design


def test_final_check_misses_send_the_search_up_the_ladder(tmp_path, monkeypatch):
    print("every step misses its final check: the search goes on, then refuses, and the page lists each miss")
    miss = mismatch.FinalSpreadError("at the final sizes the output 0 at slow_1p08V_m40C is 2.41 sigma under "
                                     "the highest 0, short of 3")
    refused = refused_at_the_final_check(monkeypatch, miss)
    assert "passes its final check on other seeds" in refused.refusal
    steps = len(mismatch.LADDER) * len(mismatch.REPLICAS)
    assert len(refused.mismatch.rejected) == steps == len(refused.mismatch.tried)
    page = design.write_mismatch(refused, tmp_path / "mismatch.rst", "0123456789ab").read_text()
    assert "Refusal\n-------" in page and "Steps turned down" in page
    assert page.count("slow_1p08V_m40C  0.7210") == steps
    assert not re.search(r"[{}]|\$\w", page)


def test_refusal_at_the_final_check_writes_both_reports(tmp_path, monkeypatch):
    print("make size refused at the final check by the two ways to the bias share: both reports")
    refused = refused_at_the_final_check(monkeypatch, mismatch.MismatchError(
        "at slow_1p08V_m40C the bias cell's share of the 0 level is 10.00 mV sampled but 9.87 mV ..."))
    assert "bias cell's share" in refused.refusal
    page = design.write_mismatch(refused, tmp_path / "mismatch.rst", "0123456789ab").read_text()
    assert "Refusal\n-------" in page and "bias cell's share of the 0 level is 10.00 mV" in page
    assert "commit 0123456789ab" in page.splitlines()[0]
    final = page[page.index("Final sizes"):]
    assert "slow_1p08V_m40C  0.7740" in final and "20.0" in final and "10.0" in final
    assert "Bias share" in page and "9.40" in page
    assert "x1     x1    1       slow_1p08V_m40C  0.6500" in page

    # the design report measures the refused sizes and has every figure
    measured = [transfer.Measurement("slow_1p08V_m40C", 0.36, 0.70, 1.06, 8.0, 0.0, 0.08, 0.09, 2e-5, 2e-5, 0.3)]
    monkeypatch.setattr(transfer, "measure", lambda *arguments: measured)
    text = design.write_report(refused, tmp_path / "design.rst").read_text()
    assert "bias cell's share" in text and "0.360" in text
    assert not re.search(r"[{}]|\$\w", text + page)


def test_measured_section_without_predictions():
    print("the refusal report's measurement of a design with no predictions")
    refused = started(COMMITTED_START)
    refused.sizes = COMMITTED_STAGE
    measured = [transfer.Measurement("slow_1p08V_m40C", 0.36, 0.70, 1.06, 8.0, 0.0, 0.08, 0.09, 2e-5, 2e-5, 0.3)]
    text = report.measured_section(refused, measured, "pfscl_buf_1")
    assert "n/a / 0.360" in text and "n/a / 8.0" in text
