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


# Ideal bias loop of the design decks. The stage is sized before pfscl_bias
# exists at its sizes, so VBN comes from a replica held one swing below VDD by
# a behavioural loop. Gain is in V of VBN per V of replica error; the replica's
# drop settles 0.7 mV to 3.0 mV above one swing over the four corners.
STANDIN = "sumvane_bias_standin"
LOOP_GAIN = 100
LOOP_RESISTANCE = "100k"
LOOP_CAPACITANCE = "10p"


def standin(sizes, fingers=None):
    """Replica of the two-level stack held one swing below VDD by an ideal loop."""
    return "\n".join([
        f".subckt {STANDIN} VBN VDD VSS",
        *bias.replica(sizes, "R", fingers),
        # Hold VBN between VSS and VDD, so the loop has no zero-current state, and give
        # it a dominant pole far under those of the replica, so it settles in transients
        f"BLOOP CONTROL VSS V=v(VDD,VSS)/2*(1+tanh({LOOP_GAIN}*(v(VDD,VSS)/3-v(VDD,R))))",
        f"RLOOP CONTROL VBN {LOOP_RESISTANCE}",
        f"CLOOP VBN VSS {LOOP_CAPACITANCE}",
        f".ends {STANDIN}",
        "",
    ])


def bias_lines(sizes, level, fingers=None):
    """VBN from the ideal bias on a supply of its own, so the cell's supply carries only its tail."""
    return "\n".join([
        standin(sizes, fingers).rstrip(),
        f"VBIAS vbias 0 {level.vdd:g}",
        f"XBIAS vbn vbias 0 {STANDIN}",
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
