# DC transfer of the reference cell

from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from .common import DesignError, bias_point, instance, levels, reference, stage_device, vbn_lines

SWEEP_POINTS_PER_SWING = 400

SWEEP_FIGURES = ("nml", "nmh", "unity", "peak", "trip")
CONST_VECTORS = ("wc", "metres", "hold", "reach", "tail_current", "tail_drain",
                 *SWEEP_FIGURES, *[f"{name}_{direction}" for name in SWEEP_FIGURES for direction in ("rise", "fall")],
                 "hysteresis", "lower_ok", "upper_ok", "lo", "hi")


def cell_lines(cell, level, point):
    return "\n".join([
        cell.spice().rstrip(),
        vbn_lines(point),
        "* cell on its own supply, so its current is the tail current",
        f"VDUT vdut 0 {level.vdd:g}",
        f"VA a 0 {level.high_zero:.6g}",
        instance(cell, "XDUT", {"VDD": "vdut", "VSS": "0"}),
    ])


def evaluate_lines(cell, level):
    """Rising and falling DC transfer at the centre width in const.wc, reduced to figures in const."""
    step = level.swing / SWEEP_POINTS_PER_SWING
    start = level.vdd - 2.0 * level.swing
    middle = level.vdd - level.swing / 2.0
    centre = stage_device(cell, "centre")
    tail_node = stage_device(cell, "tail").drain.lower()

    # both drive levels fall on the sweep grid, so each mask picks exactly one point
    near = f"(abs(v(a) - {{}}) lt {step / 2:.6g})"

    # alter sets the channel width only; the junction areas keep the built size, which DC does not see
    lines = [
        "setplot const",
        "let metres = wc * 1e-6",
        f"alter @n.xdut.x{centre.name.lower()}.n{centre.model}[w] = $&metres",
    ]
    for direction, sweep in (("rise", f"{start:.6g} {level.vdd:g} {step:.6g}"),
                             ("fall", f"{level.vdd:g} {start:.6g} {-step:.6g}")):
        lines += [
            f"dc VA {sweep}",
            "let slope = deriv(v(x))",
            "let steep = slope gt 1",
            # first and last unity-gain points; a curve with none gives +-10 and is caught below
            "let vil = vecmin(v(a) + 10 * (1 - steep))",
            "let vih = vecmax(v(a) - 10 * (1 - steep))",
            "let nml = vil - vecmax(v(x) * (v(a) eq vil))",
            "let nmh = vecmax(v(x) * (v(a) eq vih)) - vih",
            "let unity = vecmax(steep)",
            "let peak = vecmax(slope)",
        ]
        if direction == "rise":
            lines += [
                f"let trip = vecmin(v(a) + 10 * (1 - (v(x) gt {middle:.6g})))",
                f"let const.hold = vecmax(v(x) * {near.format(f'{level.high_zero:.6g}')})",
                f"let const.reach = vecmax(v(x) * {near.format(f'{level.low_one:.6g}')})",
                f"let const.tail_current = vecmax(-i(VDUT) * {near.format(f'{level.high_zero:.6g}')})",
                f"let const.tail_drain = vecmax(v(xdut.{tail_node}) * {near.format(f'{level.high_zero:.6g}')})",
            ]
        else:
            lines.append(f"let trip = vecmax(v(a) - 10 * (1 - (v(x) lt {middle:.6g})))")

        # Write into const under a sweep suffix and never read const.NAME from a sweep's plot,
        # because ngspice resolves that to the sweep's own NAME when the plot has one.
        lines += [f"let const.{name}_{direction} = {name}" for name in SWEEP_FIGURES]

    # take the worse sweep
    def least(name):
        return f"let {name} = ({name}_rise + {name}_fall - abs({name}_rise - {name}_fall)) / 2"

    lines += [
        "setplot const",
        least("nml"),
        least("nmh"),
        least("unity"),
        "let peak = (peak_rise + peak_fall + abs(peak_rise - peak_fall)) / 2",
        f"let hysteresis = trip_rise - trip_fall - {step:.6g}",
        f"let lower_ok = (hold le {level.high_zero:.6g}) and (nml ge {level.margin_limit:.6g})",
        f"let upper_ok = (unity gt 0.5) and (reach ge {level.low_one:.6g}) and (nmh ge {level.margin_limit:.6g})",
        "destroy all",
    ]
    return lines


# Measurement for the report

@dataclass(frozen=True)
class Measurement:
    corner: str
    swing: float
    low: float
    high: float
    gain: float
    hysteresis: float
    low_margin: float
    high_margin: float
    tail_current: float
    reference: float
    tail_drain: float

    @property
    def margin(self):
        return min(self.low_margin, self.high_margin)


MEASURED = ("hold", "reach", "peak", "hysteresis", "nml", "nmh", "unity", "tail_current",
            "tail_drain", "nml_rise", "nml_fall", "nmh_rise", "nmh_fall")


def measure_deck(corner, sizes, level, point):
    cell = reference(sizes)
    return "\n".join([
        f"* {cell.name} transfer at {corner.name}",
        spice.header(corner).rstrip(),
        cell_lines(cell, level, point),
        ".control",
        "setplot const",
        *[f"let {name} = 0" for name in CONST_VECTORS],
        f"let wc = {sizes.w_centre:g}",
        *evaluate_lines(cell, level),
        "print " + " ".join(MEASURED),
        ".endc",
        ".end",
        "",
    ])


def measure(sizes, v_swing, folder, bias_sizes=None):
    """Transfer figures of the reference cell at every corner, one ngspice process each."""
    name = reference(sizes).name
    results = []
    for corner in kit.CORNERS:
        print(f"measuring {name} at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        point = bias_point(corner, sizes, level, Path(folder) / corner.name, bias_sizes)
        output = spice.run(measure_deck(corner, sizes, level, point), Path(folder) / corner.name, name="measure")
        values = spice.figures(output, MEASURED)
        if values["unity"] < 0.5:
            raise DesignError(f"{name} at {corner.name} has no unity-gain point on one of its sweeps")
        results.append(Measurement(
            corner=corner.name, swing=values["reach"] - values["hold"], low=values["hold"],
            high=values["reach"], gain=values["peak"],
            hysteresis=values["hysteresis"],
            low_margin=values["nml"], high_margin=values["nmh"],
            tail_current=values["tail_current"], reference=point.replica,
            tail_drain=values["tail_drain"],
        ))
    return results
