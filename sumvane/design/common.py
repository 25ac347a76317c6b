# Levels, bias and the reference cell

from dataclasses import dataclass, replace

from .. import cells, kit, spice
from ..cells.bias import BiasSizes, replica_tails

NOISE_MARGIN_SHARE = 0.20

# Bisection steps of the tail and centre searches
SEARCH_STEPS = 10


class DesignError(ValueError):
    """A refused design; design holds what was worked out before the refusal."""

    def __init__(self, message, design=None):
        super().__init__(message)
        self.design = design


class Levels(kit.Levels):
    @property
    def margin_limit(self):
        return NOISE_MARGIN_SHARE * self.swing


def levels(corner, v_swing):
    """The swing scales with VDD, as the bias loop holds it at a fixed share."""
    return Levels(corner.vdd, v_swing * corner.vdd / kit.TYPICAL.vdd)


# VBN of the design decks comes from pfscl_bias itself, at the bias sizes under
# design, on a supply of its own so that the cell's supply carries only its tail.
BIAS = "pfscl_bias"
BIAS_NODESET = 0.45


def bias_cell(sizes, bias_sizes=None, fingers=None):
    """pfscl_bias at the stage sizes; fingers overrides the replica tails' finger count."""
    cell = cells.build(BIAS, sizes, bias_sizes or BiasSizes())
    if fingers is not None:
        tails = replica_tails(cell)
        cell.devices = [replace(device, fingers=fingers) if device in tails else device for device in cell.devices]
    return cell


def bias_lines(sizes, level, fingers=None, bias_sizes=None):
    """VBN from pfscl_bias on its own supply VBIAS."""
    return "\n".join([
        # Start the operating point near the loop's working state, so that Newton does
        # not fall back on the loop's zero-current state
        ".options itl2=400",
        bias_cell(sizes, bias_sizes, fingers).spice().rstrip(),
        f"VBIAS vbias 0 {level.vdd:g}",
        f"XBIAS vbn vbias 0 {BIAS}",
        f".nodeset v(vbn)={BIAS_NODESET:g}",
    ])


@dataclass(frozen=True)
class BiasPoint:
    """VBN of pfscl_bias without mismatch, and the current of one unit stack of its replica."""

    corner: str
    vbn: float
    replica: float


def bias_point_deck(corner, sizes, level, bias_sizes=None):
    tail = replica_tails(bias_cell(sizes, bias_sizes))[0].name.lower()
    return "\n".join([
        f"* VBN of {BIAS} at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        bias_lines(sizes, level, bias_sizes=bias_sizes),
        ".control",
        "op",
        "let vbn = v(vbn)",
        f"let replica = @n.xbias.x{tail}.nsg13_lv_nmos[ids]",
        "print vbn replica",
        ".endc",
        ".end",
        "",
    ])


def bias_point(corner, sizes, level, folder, bias_sizes=None):
    """The bias cell's operating point. A DC deck takes VBN from a source at this value, because
    the cell draws no DC current from VBN and every sweep would otherwise start the loop again."""
    output = spice.run(bias_point_deck(corner, sizes, level, bias_sizes), folder, name="bias")
    values = spice.figures(output, ["vbn", "replica"])
    if not 0 < values["vbn"] < level.vdd or not values["replica"] > 0:
        raise DesignError(f"{BIAS} at {corner.name} settles at VBN = {values['vbn']:.4f} V with "
                          f"{values['replica'] * 1e6:.2f} uA in a replica stack, so its loop has not started")
    return BiasPoint(corner.name, values["vbn"], values["replica"])


def vbn_lines(point):
    return f"VVBN vbn 0 {point.vbn:.9g}"


def reference(sizes):
    """The library cell that the stage is sized on."""
    return cells.build(cells.REFERENCE, sizes)


def stage_device(cell, role):
    """The device of a role in the cell's first stage."""
    return cell.device(cell.stages[0].name, role)


def instance(cell, name, nets):
    """An instance line of the cell; a port not in nets goes to the net of its name in lower case."""
    return " ".join([name, *[nets.get(port, port.lower()) for port in cell.ports], cell.name])
