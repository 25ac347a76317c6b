# Design report

import math
from importlib import resources
from pathlib import Path

from .. import cells, devices, kit
from ..cells.topology import GRID_UM
from . import mismatch, transfer
from .centre import CENTRE_RANGE
from .common import NOISE_MARGIN_SHARE, SEARCH_STEPS
from .equations import L_MIN, W_MIN
from .loads import LOAD_HEADROOM
from .tail import TAIL_MARGIN, TAIL_RANGE

TEMPLATES = ("title", "refusal", "sizes", "sizes_missing", "equations", "tail", "centre", "mismatch",
             "mismatch_final", "mismatch_split", "mismatch_delay", "loads", "measured", "simulations")


def template(name):
    return (resources.files(__package__) / "templates" / f"{name}.rst").read_text()


def fill(name, **values):
    return template(name).format(**values).strip() + "\n"


def table(rows):
    return devices._table([[str(cell) for cell in row] for row in rows])


def value(number, digits=3):
    return "n/a" if number is None else f"{number:.{digits}f}"


def load_result(check):
    return "met" if check.ratio >= LOAD_HEADROOM else "unmet, pending"


# Sections

def sizes_section(design):
    sizes, equations = design.sizes, design.equations
    if sizes is None:
        return fill("sizes_missing")
    rows = [("device", "W (um)", "L (um)", "set by")]
    rows += [
        ("MR1, MR2 (loads)", f"{sizes.w_p:.3f}", f"{sizes.l_p:.3f}", f"equation {equations.load_branch}"),
        ("M1 (input switch)", f"{sizes.w_n:.3f}", f"{sizes.l_n:.3f}",
         "equation 37" if equations.pulldown_branch == "37" else "W_Nmin, as I_SS is below I_LOW"),
        ("M3 (centre)", f"{sizes.w_centre:.3f}", f"{sizes.l_centre:.3f}", "centre window"),
        ("MT (tail)", f"{sizes.w_tail:.3f}", f"{sizes.l_tail:.3f}", "tail headroom"),
    ]
    return fill("sizes", table=table(rows))


def equations_section(equations):
    rows = [("quantity", "equation", "value")]
    rows += [
        ("NM, A_v, I_SS", "input", f"{equations.noise_margin:.3f} V, {equations.gain:g}, {equations.i_ss * 1e6:.2f} uA"),
        ("V_SWING", "32", f"{equations.v_swing:.3f} V"),
        ("R_P", "33", f"{equations.r_p / 1e3:.2f} kOhm"),
        ("I_HIGH", "34", f"{equations.i_high * 1e6:.2f} uA"),
        ("I_LOW", "37 at W_Nmin", f"{equations.i_low * 1e6:.2f} uA"),
        ("load", equations.load_branch,
         f"W_P {equations.w_p_raw:.4f} um, L_P {equations.l_p_raw:.4f} um before rounding"),
        ("switch", equations.pulldown_branch, f"W_N {equations.w_n_raw:.4f} um before rounding"),
    ]
    return fill("equations", p=equations.p, grid=f"{GRID_UM * 1e3:g}", l_min=f"{L_MIN:g}", w_min=f"{W_MIN:g}",
                table=table(rows))


def tail_section(design):
    tail = design.tail
    final = design.mismatch.tail if design.mismatch is not None and design.mismatch.tail else None
    steps = [tail] + ([final] if final else [])
    rows = [("quantity", "sizes of the equations", *(["final sizes"] if final else []))]
    rows += [
        ("corner", *[step.corner for step in steps]),
        ("tail W/L", *[f"{step.w:.3f}/{step.l:.3f} um" for step in steps]),
        ("tail drain in the stack", *[f"{step.drain:.3f} V" for step in steps]),
        ("tail vdss", *[f"{step.saturation_voltage:.3f} V" for step in steps]),
        ("V_GS of the upper switch", *[f"{step.switch_vgs:.3f} V" for step in steps]),
        ("VDD - V_SWING - 2 V_GS", *[f"{step.estimate:.3f} V" for step in steps]),
        ("tail current in the stack", *[f"{step.current * 1e6:.2f} uA" for step in steps]),
    ]
    return fill("tail", length=f"{tail.l:g}", margin=f"{TAIL_MARGIN:g}", steps=SEARCH_STEPS,
                low=f"{TAIL_RANGE[0]:g}", high=f"{TAIL_RANGE[1]:g}", table=table(rows))


def centre_section(design):
    rows = [("corner", "lower (um)", "upper (um)", "note")]
    for item in design.bounds:
        note = "; ".join(text for text in (item.lower_note, item.upper_note) if text)
        rows.append((item.corner, f"{item.lower:.3f}", f"{item.upper:.3f}", note or "-"))
    if design.window is not None:
        rows.append(("window", f"{design.window[0]:.3f}", f"{design.window[1]:.3f}",
                     f"M3 = {design.sizes.w_centre:.3f} um" if design.sizes is not None else "-"))
    low, high = CENTRE_RANGE
    return fill("centre", high_zero=f"{kit.HIGH_ZERO_SHARE:g}", low_one=f"{kit.LOW_ONE_SHARE:g}",
                share=f"{NOISE_MARGIN_SHARE * 100:.0f}", steps=SEARCH_STEPS, low=f"{low:g}", high=f"{high:g}",
                table=table(rows))


def mismatch_section(design, cell):
    step = design.mismatch
    rows = [("loads", "tail", "corner", "mean 0 (V)", "sigma (mV)", "bound (mV)", "headroom / bound", "result")]
    for (load, tail), spreads in step.tried:
        for spread in spreads:
            rows.append((f"x{load:g}", f"x{tail:g}", spread.corner, f"{spread.mean:.4f}",
                         f"{spread.sigma * 1e3:.1f}", f"{spread.bound * 1e3:.1f}", f"{spread.sigmas:.2f}",
                         "pass" if spread.passes else "fail"))
    parts = [fill("mismatch", sigmas=mismatch.SIGMAS, high_zero=f"{kit.HIGH_ZERO_SHARE:g}", samples=mismatch.SAMPLES,
                  cell=cell, batch=mismatch.BATCH, bound=f"{mismatch.sigma_bound(1.0, mismatch.SAMPLES):.3f}",
                  table=table(rows))]

    # add the final sizes on other seeds
    if step.final:
        base, final = step.base, step.sizes
        rows = [("corner", "highest 0 (V)", "mean 0 (V)", "sigma (mV)", "bound (mV)", "headroom / bound")]
        for spread in step.final:
            rows.append((spread.corner, f"{spread.limit:.4f}", f"{spread.mean:.4f}", f"{spread.sigma * 1e3:.1f}",
                         f"{spread.bound * 1e3:.1f}", f"{spread.sigmas:.2f}"))
        parts.append(fill("mismatch_final", load=f"{step.step[0]:g}", tail=f"{step.step[1]:g}",
                          base_load=f"{base.w_p:.3f}/{base.l_p:.3f}", final_load=f"{final.w_p:.3f}/{final.l_p:.3f}",
                          base_tail=f"{base.w_tail:.3f}/{base.l_tail:.3f}",
                          final_tail=f"{final.w_tail:.3f}/{final.l_tail:.3f}",
                          seed=mismatch.FINAL_SEED, table=table(rows)))

    # add the split by device group
    if len(step.groups) == len(step.final) == len(kit.CORNERS):
        names = [name for name, _ in step.groups[step.final[0].corner]]
        rows = [("group", *[spread.corner for spread in step.final])]
        for index, name in enumerate(names):
            rows.append((name, *[f"{step.groups[spread.corner][index][1] * 1e3:.1f}" for spread in step.final]))
        rows.append(("root sum of squares", *[
            f"{math.sqrt(sum(sigma ** 2 for _, sigma in step.groups[spread.corner])) * 1e3:.1f}"
            for spread in step.final]))
        parts.append(fill("mismatch_split", samples=mismatch.SPLIT_SAMPLES, seed=mismatch.SPLIT_SEED,
                          table=table(rows)))

    # add the delay cost
    if step.delay_base and step.delay_final:
        parts.append(fill("mismatch_delay", base=f"{step.delay_base * 1e12:.0f}",
                          final=f"{step.delay_final * 1e12:.0f}",
                          change=f"{(step.delay_final / step.delay_base - 1) * 100:+.0f}"))
    return "\n".join(parts)


def loads_section(design):
    rows = [("corner", "I_SS set by the bias (uA)", "I_sat (uA)", "I_sat / I_SS", "result",
             "I_sat / I_SS, load of the equations")]
    base = {check.corner: f"{check.ratio:.2f}" for check in design.loads_equations}
    for check in design.loads:
        rows.append((check.corner, f"{check.current * 1e6:.2f}", f"{check.saturation * 1e6:.2f}",
                     f"{check.ratio:.2f}", load_result(check), base.get(check.corner, "-")))
    return fill("loads", headroom=f"{LOAD_HEADROOM:g}", table=table(rows))


def measured_section(design, measurements, cell):
    predictions = {item.corner: item for item in design.predictions}
    rows = [("corner", "swing pred/meas (V)", "gain pred/meas", "hysteresis (mV)", "NM pred/meas (V)", "NM / swing")]
    for item in measurements:
        prediction = predictions[item.corner]
        rows.append((
            item.corner,
            f"{prediction.swing:.3f} / {item.swing:.3f}",
            f"{value(prediction.gain, digits=2)} / {item.gain:.1f}",
            f"{max(0.0, item.hysteresis) * 1e3:.0f}",
            f"{value(prediction.margin)} / {item.margin:.3f}",
            f"{item.margin / prediction.swing * 100:.0f}%",
        ))
    prediction_table = table(rows)

    rows = [("corner", "V_OL (V)", "V_OH (V)", "NM low/high (V)", "I_SS pred (uA)", "tail current (uA)",
             "replica (uA)", "tail drain (V)")]
    for item in measurements:
        prediction = predictions[item.corner]
        rows.append((
            item.corner, f"{item.low:.3f}", f"{item.high:.3f}",
            f"{item.low_margin:.3f} / {item.high_margin:.3f}",
            f"{prediction.i_ss * 1e6:.2f}", f"{item.tail_current * 1e6:.2f}",
            f"{item.reference * 1e6:.2f}", f"{item.tail_drain:.3f}",
        ))
    return fill("measured", cell=cell, points=transfer.SWEEP_POINTS_PER_SWING,
                prediction_table=prediction_table, level_table=table(rows))


def simulations_section():
    corners = [f"{corner.process} {corner.vdd:.2f} V {corner.temp:g} C" for corner in kit.CORNERS]
    listed = ", ".join(corners[:-1]) + " and " + corners[-1]
    return fill("simulations", corners=listed, batch=mismatch.BATCH)


# Whole report

def render(design, measurements):
    """The report as reStructuredText."""
    cell = cells.REFERENCE
    sections = [fill("title", cell=cell)]
    if design.refusal:
        refusal = "\n".join("    " + line for line in design.refusal.splitlines()).strip()
        sections.append(fill("refusal", refusal=refusal))
    sections.append(sizes_section(design))
    sections.append(equations_section(design.equations))
    if design.tail is not None:
        sections.append(tail_section(design))
    if design.bounds:
        sections.append(centre_section(design))
    if design.mismatch is not None and design.mismatch.tried:
        sections.append(mismatch_section(design, cell))
    if design.loads:
        sections.append(loads_section(design))
    if measurements:
        sections.append(measured_section(design, measurements, cell))
    sections.append(simulations_section())
    return "\n".join(sections)


def write_report(design, path="doc/design.rst", folder="build/design/report"):
    """Measure the reference cell at the design's sizes and write the report."""
    measurements = []
    if design.sizes is not None:
        measurements = transfer.measure(design.sizes, design.equations.v_swing, folder)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(design, measurements))
    return path
