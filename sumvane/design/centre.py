# Centre transistor window

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from ..cells.topology import snap
from .common import SEARCH_STEPS, DesignError, bias_point, levels, reference
from .equations import W_MIN
from .transfer import CONST_VECTORS, cell_lines, evaluate_lines

CENTRE_RANGE = (W_MIN, 12.0)

WINDOW_FIGURES = ("lower_at_least", "upper_at_least", "lower_at_most", "upper_at_most", "lower", "upper")


def window_deck(corner, sizes, level, point):
    cell = reference(sizes)
    evaluate = evaluate_lines(cell, level)
    low, high = CENTRE_RANGE
    lines = [
        f"* centre transistor bounds at {corner.name}",
        spice.header(corner).rstrip(),
        cell_lines(cell, level, point),
        ".control",
        "setplot const",
        *[f"let {name} = 0" for name in CONST_VECTORS],
        "* ends of the range",
        f"let wc = {low:g}",
        *evaluate,
        "let lower_at_least = lower_ok",
        "let upper_at_least = upper_ok",
        f"let wc = {high:g}",
        *evaluate,
        "let lower_at_most = lower_ok",
        "let upper_at_most = upper_ok",
    ]

    # bisect both bounds on a log scale
    for bound, passing in (("lower", "hi"), ("upper", "lo")):
        failing = "lo" if passing == "hi" else "hi"
        lines += [
            f"* {bound} bound",
            f"let lo = ln({low:g})",
            f"let hi = ln({high:g})",
            f"repeat {SEARCH_STEPS}",
            "let wc = exp((lo + hi) / 2)",
            *["  " + line for line in evaluate],
            f"if {bound}_ok > 0.5",
            f"  let {passing} = ln(wc)",
            "else",
            f"  let {failing} = ln(wc)",
            "end",
            "end",
            f"let {bound} = exp({passing})",
        ]
    lines += [
        "print lower_at_least upper_at_least lower_at_most upper_at_most",
        "print lower upper",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass(frozen=True)
class CornerBounds:
    corner: str
    lower: float
    upper: float
    lower_note: str = ""
    upper_note: str = ""


def read_bounds(corner, output):
    """Turn the search figures of one corner into a lower and upper bound in um."""
    values = spice.figures(output, WINDOW_FIGURES)
    low, high = CENTRE_RANGE
    lower_note = upper_note = ""
    if values["lower_at_least"] > 0.5:
        lower, lower_note = low, "holds at the least width searched"
    elif values["lower_at_most"] < 0.5:
        raise DesignError(f"at {corner} the cell loses its low state or low-side margin at every centre width up to {high:g} um")
    else:
        lower = values["lower"]
    if values["upper_at_least"] < 0.5:
        raise DesignError(f"at {corner} no centre width down to {low:g} um keeps the high level and the high-side margin")
    elif values["upper_at_most"] > 0.5:
        upper, upper_note = high, "holds at the greatest width searched"
    else:
        upper = values["upper"]
    return CornerBounds(corner, lower, upper, lower_note, upper_note)


def combine_window(bounds):
    """Greatest lower and least upper bound across corners, on the 5 nm grid."""
    if not bounds:
        raise DesignError("no corner bounds for the centre transistor")
    lower = max(item.lower for item in bounds)
    upper = min(item.upper for item in bounds)
    lower_grid = round(math.ceil(lower / 0.005 - 1e-6) * 0.005, 3)
    upper_grid = round(math.floor(upper / 0.005 + 1e-6) * 0.005, 3)
    if lower_grid > upper_grid:
        worst_lower = max(bounds, key=lambda item: item.lower).corner
        worst_upper = min(bounds, key=lambda item: item.upper).corner
        raise DesignError(
            f"centre transistor window is empty: lower bound {lower:.3f} um ({worst_lower}) "
            f"exceeds upper bound {upper:.3f} um ({worst_upper})"
        )
    return lower_grid, upper_grid


def choose_centre(lower, upper):
    """Geometric mean of the window, on the grid and inside it."""
    width = snap(math.sqrt(lower * upper))
    return check_centre(min(max(width, lower), upper), lower, upper)


def check_centre(width, lower, upper):
    if width < lower:
        raise DesignError(f"centre width {width:.3f} um is below the lower bound {lower:.3f} um")
    if width > upper:
        raise DesignError(f"centre width {width:.3f} um is above the upper bound {upper:.3f} um")
    return width


def bound_centre(sizes, v_swing, folder, bias_sizes=None):
    """M3 bounds at every corner, one ngspice process per corner, and their window."""
    def run(corner):
        print(f"bounding the centre transistor at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        point = bias_point(corner, sizes, level, Path(folder) / corner.name, bias_sizes)
        output = spice.run(window_deck(corner, sizes, level, point), Path(folder) / corner.name, name="window")
        return read_bounds(corner.name, output)

    with ThreadPoolExecutor(len(kit.CORNERS)) as pool:
        bounds = list(pool.map(run, kit.CORNERS))
    return bounds, combine_window(bounds)
