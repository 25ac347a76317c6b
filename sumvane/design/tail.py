# Tail transistor

import math
from dataclasses import dataclass, replace

from .. import kit, spice
from ..cells.topology import NMOS, PMOS, load_fingers, tail_fingers
from ..cells.bias import replica_tails
from .common import SEARCH_STEPS, DesignError, bias_cell, bias_lines, levels
from .equations import W_MIN

# Long channel, drain kept 0.1 V above the model's saturation voltage
TAIL_LENGTH = 1.0
TAIL_MARGIN = 0.10
TAIL_RANGE = (W_MIN, 20.0)
TAIL_CORNER = "slow_1p08V_m40C"
TAIL_SEARCH_FINGERS = 2


@dataclass(frozen=True)
class TailStep:
    corner: str
    w: float
    l: float
    drain: float
    saturation_voltage: float
    switch_vgs: float
    estimate: float
    current: float


def alter_lines(bias):
    """Set the stack's tail, the replica's tails and the amplifier's one-finger tail to const.metres."""
    lines = ["alter @n.xtail.nsg13_lv_nmos[w] = $&metres"]
    lines += [f"alter @n.xbias.x{tail.name.lower()}.nsg13_lv_nmos[w] = $&metres" for tail in replica_tails(bias)]
    amplifier = bias.device("bias", "amplifier_tail").name.lower()
    return lines + ["let finger = metres / fingers", f"alter @n.xbias.x{amplifier}.nsg13_lv_nmos[w] = $&finger"]


def tail_deck(corner, sizes, level, fingers=TAIL_SEARCH_FINGERS, bias_sizes=None):
    limit = TAIL_MARGIN
    bias = bias_cell(sizes, bias_sizes, fingers)
    lines = [
        f"* tail headroom of a two-level stack at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        # The search alters w only, so it keeps the finger count the layout will draw
        bias_lines(sizes, level, fingers=fingers, bias_sizes=bias_sizes),
        "* load, two switches fully on, tail",
        f"VDD vdd 0 {corner.vdd:g}",
        f"VON on 0 {level.low_one:.6g}",
        f"XLOAD out 0 vdd vdd {PMOS} w={sizes.w_p:.3f}u l={sizes.l_p:.3f}u ng={load_fingers(sizes.w_p)}",
        f"XUPPER out on mid 0 {NMOS} w={sizes.w_n:.3f}u l={sizes.l_n:.3f}u",
        f"XLOWER mid on tail 0 {NMOS} w={sizes.w_n:.3f}u l={sizes.l_n:.3f}u",
        f"XTAIL tail vbn 0 0 {NMOS} w={sizes.w_tail:.3f}u l={sizes.l_tail:.3f}u ng={fingers}",
        ".control",
        "setplot const",
        f"let fingers = {fingers}",
        f"let lo = ln({TAIL_RANGE[0]:g})",
        f"let hi = ln({TAIL_RANGE[1]:g})",
        "let width = 0",
        "let ok = 0",
        f"repeat {SEARCH_STEPS}",
        "  setplot const",
        "  let width = exp((lo + hi) / 2)",
        "  let metres = width * 1e-6",
        *["  " + line for line in alter_lines(bias)],
        "  op",
        "  let headroom = v(tail) - @n.xtail.nsg13_lv_nmos[vdss]",
        f"  let const.ok = headroom ge {limit:g}",
        "  setplot const",
        "  if ok > 0.5",
        "    let hi = ln(width)",
        "  else",
        "    let lo = ln(width)",
        "  end",
        "end",
        "setplot const",
        "let tail_width = exp(hi)",
        "let metres = tail_width * 1e-6",
        *alter_lines(bias),
        "op",
        "let tail_drain = v(tail)",
        "let tail_vdss = @n.xtail.nsg13_lv_nmos[vdss]",
        "let switch_vgs = v(on) - v(mid)",
        "let tail_current = @n.xtail.nsg13_lv_nmos[ids]",
        "print tail_width",
        "print tail_drain tail_vdss switch_vgs tail_current",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def size_tail(sizes, v_swing, folder, length=TAIL_LENGTH, fingers=TAIL_SEARCH_FINGERS, bias_sizes=None):
    """Least tail width that keeps TAIL_MARGIN above saturation in a two-level stack."""
    corner = kit.corner(TAIL_CORNER)
    level = levels(corner, v_swing)
    start = replace(sizes, w_tail=TAIL_RANGE[1], l_tail=length)
    output = spice.run(tail_deck(corner, start, level, fingers, bias_sizes), folder, name="tail")
    values = spice.figures(output, ["tail_width", "tail_drain", "tail_vdss", "switch_vgs", "tail_current"])
    if values["tail_drain"] - values["tail_vdss"] < TAIL_MARGIN:
        raise DesignError(
            f"no tail up to {TAIL_RANGE[1]:g} um keeps {TAIL_MARGIN:g} V above saturation at {corner.name}: "
            f"drain {values['tail_drain']:.3f} V, V_DSsat {values['tail_vdss']:.3f} V"
        )

    # round up, so the margin holds on the grid
    width = max(W_MIN, math.ceil(values["tail_width"] / 0.005 - 1e-6) * 0.005)
    return TailStep(
        corner=corner.name, w=round(width, 3), l=length,
        drain=values["tail_drain"], saturation_voltage=values["tail_vdss"],
        switch_vgs=values["switch_vgs"],
        estimate=level.vdd - level.swing - 2.0 * values["switch_vgs"],
        current=values["tail_current"],
    )


def fit_tail(sizes, v_swing, folder, bias_sizes=None):
    """The tail step again at the scaled tail's length, with the fingers its width will be drawn in."""
    fingers = tail_fingers(sizes.w_tail)
    step = size_tail(sizes, v_swing, folder, length=sizes.l_tail, fingers=fingers, bias_sizes=bias_sizes)

    # search once more where the width moved to another finger count
    if tail_fingers(step.w) != fingers:
        fingers = tail_fingers(step.w)
        step = size_tail(sizes, v_swing, folder, length=sizes.l_tail, fingers=fingers, bias_sizes=bias_sizes)
        if tail_fingers(step.w) != fingers:
            raise DesignError(f"the tail at L = {sizes.l_tail:g} um settles on no finger count: "
                              f"{step.w:.3f} um needs {tail_fingers(step.w)} fingers, searched with {fingers}")
    return step
