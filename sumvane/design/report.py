# Design report

import math
from importlib import resources
from pathlib import Path

from .. import cells, devices, kit
from ..cells.topology import GRID_UM
from . import mismatch, transfer
from .centre import CENTRE_RANGE
from ..cells.bias import FANOUT_LEAST, BiasSizes
from .common import NOISE_MARGIN_SHARE, SEARCH_STEPS, levels
from .equations import L_MIN, W_MIN
from .loads import LOAD_HEADROOM
from .tail import TAIL_MARGIN, TAIL_RANGE

TEMPLATES = ("title", "refusal", "sizes", "sizes_missing", "equations", "tail", "centre", "mismatch",
             "mismatch_generated", "mismatch_committed", "mismatch_amplifier", "mismatch_rejected", "mismatch_final",
             "mismatch_share",
             "mismatch_split", "mismatch_delay", "loads", "measured", "simulations")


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
    scaled = design.start is not None and sizes != design.start
    rows += [
        ("MR1, MR2 (loads)", f"{sizes.w_p:.3f}", f"{sizes.l_p:.3f}",
         "mismatch step" if scaled else f"equation {equations.load_branch}"),
        ("M1 (input switch)", f"{sizes.w_n:.3f}", f"{sizes.l_n:.3f}",
         "equation 37" if equations.pulldown_branch == "37" else "W_Nmin, as I_SS is below I_LOW"),
        ("M3 (centre)", f"{sizes.w_centre:.3f}", f"{sizes.l_centre:.3f}", "centre window"),
        ("MT (tail)", f"{sizes.w_tail:.3f}", f"{sizes.l_tail:.3f}",
         "mismatch step, tail headroom" if scaled else "tail headroom"),
    ]
    bias = design.bias
    if bias is not None:
        rows += [
            ("pfscl_bias replica", f"{bias.replicas} unit stacks", "-", "mismatch step"),
            ("pfscl_bias PMOS mirrors", f"{bias.w_mirror_p:.3f}", f"{bias.l_mirror_p:.3f}", "mismatch step"),
            ("pfscl_bias NMOS mirror", f"{bias.w_mirror_n:.3f}", f"{bias.l_mirror_n:.3f}", "mismatch step"),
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


def spread_row(item):
    return (f"{item.mean:.4f}", f"{item.sigma * 1e3:.1f}", f"{item.bound * 1e3:.1f}", f"{item.sigmas:.2f}")


def search_table(step):
    rows = [("loads", "tail", "stacks", "corner", "mean 0 (V)", "sigma (mV)", "own / bias sigma (mV)",
             "bound (mV)", "headroom / bound", "result")]
    for (load, tail, *count), spreads in step.tried:
        for item in spreads:
            bias = f"{item.bias.sigma * 1e3:.1f}" if getattr(item, "bias", None) else "not sampled"
            own = item.cell.sigma if hasattr(item, "cell") else item.sigma
            mean, sigma, bound, sigmas = spread_row(item)
            result = "pass" if item.passes else "fail"

            # a candidate without an amplifier has no total to judge
            if getattr(item, "reason", ""):
                bias, sigma, bound, sigmas, result = "no amplifier", "-", "-", "-", "fail, no amplifier"
            rows.append((f"x{load:g}", f"x{tail:g}", str(count[0]) if count else "-", item.corner, mean, sigma,
                         f"{own * 1e3:.1f} / {bias}", bound, sigmas, result))
    return table(rows)


def amplifier_section(step):
    rows = [("stacks", "mirrors", "amplifier sigma (mV)", "own sigma (mV)", "share of own variance",
             "phase margin (deg)", "result")]
    trials = list(step.amplifier) + ([step.amplifier_final] if step.amplifier_final else [])
    for index, trial in enumerate(trials):
        final = step.amplifier_final is not None and index == len(trials) - 1
        margin = "-" if trial.phase_margin is None else f"{trial.phase_margin:.1f}"
        result = "meets" if trial.meets else "over"
        if trial.meets and trial.phase_margin is not None and trial.phase_margin < mismatch.PHASE_MARGIN:
            result = "phase margin short"
        rows.append((str(trial.replicas), f"x{trial.factor:g}" + (" (final seeds)" if final else ""),
                     f"{trial.sigma * 1e3:.2f}", f"{trial.cell_sigma * 1e3:.1f}", f"{trial.share:.3f}", margin,
                     result))
    return fill("mismatch_amplifier", share=f"{mismatch.AMPLIFIER_SHARE:g}", corner=mismatch.BIAS_CORNER,
                samples=mismatch.SAMPLES, factors=", x".join(f"{factor:g}" for factor in mismatch.MIRROR_SCALES),
                fanout=FANOUT_LEAST, margin=f"{mismatch.PHASE_MARGIN:g}", table=table(rows))


def final_section(step):
    base, final, bias = step.base, step.sizes, step.bias
    rows = [("corner", "highest 0 (V)", "mean 0 (V)", "own sigma (mV)", "bias sigma (mV)", "sigma (mV)",
             "bound (mV)", "headroom / bound", "result")]
    for item in step.final:
        mean, sigma, bound, sigmas = spread_row(item)
        rows.append((item.corner, f"{item.limit:.4f}", mean, f"{item.cell.sigma * 1e3:.1f}",
                     f"{item.bias.sigma * 1e3:.1f}", sigma, bound, sigmas, "pass" if item.passes else "fail"))
    joint = [("corner", "mean headroom (mV)", "sigma (mV)", "lowest headroom (mV)", "highest headroom (mV)",
              "skew of headroom")]
    for item in step.joint:
        joint.append((item.corner, f"{item.headroom * 1e3:.1f}", f"{item.sigma * 1e3:.1f}",
                      f"{(item.limit - item.highest) * 1e3:.1f}", f"{(item.limit - item.lowest) * 1e3:.1f}",
                      f"{-item.skew:+.2f}"))
    return fill("mismatch_final", load=f"{step.step[0]:g}", tail=f"{step.step[1]:g}", replicas=bias.replicas,
                factor=f"{mismatch.mirror_factor(bias):.3g}",
                base_load=f"{base.w_p:.3f}/{base.l_p:.3f}", final_load=f"{final.w_p:.3f}/{final.l_p:.3f}",
                base_tail=f"{base.w_tail:.3f}/{base.l_tail:.3f}", final_tail=f"{final.w_tail:.3f}/{final.l_tail:.3f}",
                samples=mismatch.SAMPLES, table=table(rows), joint_table=table(joint))


def rejected_section(step):
    rows = [("loads", "tail", "stacks", "corner", "mean 0 (V)", "sigma (mV)", "bound (mV)", "headroom / bound",
             "result")]
    for trial, _ in step.rejected:
        load, tail, count = trial.step
        for item in trial.final:
            mean, sigma, bound, sigmas = spread_row(item)
            rows.append((f"x{load:g}", f"x{tail:g}", str(count), item.corner, mean, sigma, bound, sigmas,
                         "pass" if item.passes else "fail"))
    return fill("mismatch_rejected", table=table(rows))


def share_section(step):
    rows = [("corner", "slope (V/V)", "VBN sigma (mV)", "slope x VBN sigma (mV)", "sampled (mV)", "ratio")]
    for corner in kit.CORNERS:
        share = step.shares.get(corner.name)
        if share is not None:
            rows.append((corner.name, f"{share.slope:.2f}", f"{share.vbn_sigma * 1e3:.3f}",
                         f"{share.estimate * 1e3:.2f}", f"{share.spread.sigma * 1e3:.2f}", f"{share.ratio:.3f}"))
    return fill("mismatch_share", step=f"{mismatch.VBN_STEP * 1e3:g}", agreement=f"{mismatch.AGREEMENT * 100:.0f}",
                corner=mismatch.BIAS_CORNER, table=table(rows))


def split_section(step):
    corners = [item.corner for item in step.final if item.corner in step.groups]
    names = [name for name, _ in step.groups[corners[0]]]
    rows = [("group", *corners)]
    for index, name in enumerate(names):
        rows.append((name, *[f"{step.groups[corner][index][1] * 1e3:.1f}" for corner in corners]))
    rows.append(("root sum of squares", *[
        f"{math.sqrt(sum(sigma ** 2 for _, sigma in step.groups[corner])) * 1e3:.1f}" for corner in corners]))
    return fill("mismatch_split", samples=mismatch.SPLIT_SAMPLES, seed=mismatch.SPLIT_SEED, table=table(rows))


def mismatch_section(design, cell):
    """The mismatch step's page: search, amplifier, final check, bias share, split and delay."""
    step = design.mismatch
    parts = [fill("mismatch", sigmas=mismatch.SIGMAS, high_zero=f"{kit.HIGH_ZERO_SHARE:g}", samples=mismatch.SAMPLES,
                  cell=cell, batch=mismatch.BATCH, bound=f"{mismatch.sigma_bound(1.0, mismatch.SAMPLES):.3f}",
                  replicas=", ".join(str(count) for count in mismatch.REPLICAS),
                  search_seed=mismatch.SEARCH_SEED, final_seed=mismatch.FINAL_SEED, joint_seed=mismatch.JOINT_SEED,
                  split_seed=mismatch.SPLIT_SEED, amplifier_seed=mismatch.AMPLIFIER_SEED,
                  bias_seeds=mismatch.BIAS_SEEDS, table=search_table(step))]
    if step.amplifier or step.amplifier_final:
        parts.append(amplifier_section(step))
    if step.rejected:
        parts.append(rejected_section(step))
    if step.final and step.bias is not None:
        parts.append(final_section(step))
    if step.shares:
        parts.append(share_section(step))
    if step.final and all(item.corner in step.groups for item in step.final):
        parts.append(split_section(step))
    if step.delay_base and step.delay_final:
        parts.append(fill("mismatch_delay", base=f"{step.delay_base * 1e12:.0f}",
                          final=f"{step.delay_final * 1e12:.0f}",
                          change=f"{(step.delay_final / step.delay_base - 1) * 100:+.0f}"))
    return "\n".join(parts)


def render_mismatch(design, revision):
    """The mismatch step's own page, with the refusal first where there is one."""
    sections = [fill("mismatch_generated", commit=revision)]
    if design.refusal:
        refusal = "\n".join("    " + line for line in design.refusal.splitlines()).strip()
        sections.append(fill("refusal", refusal=refusal))
    if design.mismatch is not None:
        sections.append(mismatch_section(design, cells.REFERENCE))
    return "\n".join(sections)


def write_mismatch(design, path, revision):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_mismatch(design, revision))
    return path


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
        # a refused design may have been measured before any prediction was made
        prediction = predictions.get(item.corner)
        rows.append((
            item.corner,
            f"{value(prediction and prediction.swing)} / {item.swing:.3f}",
            f"{value(prediction and prediction.gain, digits=2)} / {item.gain:.1f}",
            f"{max(0.0, item.hysteresis) * 1e3:.0f}",
            f"{value(prediction and prediction.margin)} / {item.margin:.3f}",
            f"{item.margin / levels(kit.corner(item.corner), design.equations.v_swing).swing * 100:.0f}%",
        ))
    prediction_table = table(rows)

    rows = [("corner", "V_OL (V)", "V_OH (V)", "NM low/high (V)", "I_SS pred (uA)", "tail current (uA)",
             "replica (uA)", "tail drain (V)")]
    for item in measurements:
        prediction = predictions.get(item.corner)
        rows.append((
            item.corner, f"{item.low:.3f}", f"{item.high:.3f}",
            f"{item.low_margin:.3f} / {item.high_margin:.3f}",
            value(prediction and prediction.i_ss * 1e6, digits=2), f"{item.tail_current * 1e6:.2f}",
            f"{item.reference * 1e6:.2f}", f"{item.tail_drain:.3f}",
        ))
    return fill("measured", cell=cell, points=transfer.SWEEP_POINTS_PER_SWING,
                prediction_table=prediction_table, level_table=table(rows))


def simulations_section():
    corners = [f"{corner.process} {corner.vdd:.2f} V {corner.temp:g} C" for corner in kit.CORNERS]
    listed = ", ".join(corners[:-1]) + " and " + corners[-1]
    return fill("simulations", corners=listed, replicas=BiasSizes().replicas)


def committed_section(design):
    rows = [("device", "starting W/L (um)", "final W/L (um)")]
    for name, width, length in (("loads", "w_p", "l_p"), ("tail", "w_tail", "l_tail"),
                                ("centre", "w_centre", "l_centre")):
        rows.append((name, f"{getattr(design.start, width):.3f}/{getattr(design.start, length):.3f}",
                     f"{getattr(design.sizes, width):.3f}/{getattr(design.sizes, length):.3f}"))
    return fill("mismatch_committed", commit=design.committed, table=table(rows))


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
    if design.committed:
        sections.append(committed_section(design))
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
        measurements = transfer.measure(design.sizes, design.equations.v_swing, folder, design.bias)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(design, measurements))
    return path
