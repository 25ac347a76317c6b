# Levels, bias and the reference cell

from .. import bias, cells, kit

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


def bias_lines(sizes, level, fingers=None):
    """VBN from the stand-in bias on a supply of its own, so the cell's supply carries only its tail."""
    return "\n".join([
        bias.subckt(sizes, fingers).rstrip(),
        f"VBIAS vbias 0 {level.vdd:g}",
        f"XBIAS vbn vbias 0 {bias.NAME}",
    ])


def reference(sizes):
    """The library cell that the stage is sized on."""
    return cells.build(cells.REFERENCE, sizes)


def stage_device(cell, role):
    """The device of a role in the cell's first stage."""
    return cell.device(cell.stages[0].name, role)


def instance(cell, name, nets):
    """An instance line of the cell; a port not in nets goes to the net of its name in lower case."""
    return " ".join([name, *[nets.get(port, port.lower()) for port in cell.ports], cell.name])
