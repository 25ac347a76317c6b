# pfscl_bias, the replica-bias loop of a row segment
#
# Sizing: the replica copies the fundamental stage at the design procedure's
# sizes, so it tracks the loads and the stack of every gate on its VBN. The
# amplifier, divider, start-up branch and VBN capacitor are sized in the bias
# design note (doc/bias.rst), whose figures come from benches/bias.sp.

from dataclasses import dataclass

from .topology import NMOS, PMOS, RPPD, Cell, Device, Resistor, load_fingers, snap, tail_fingers

NAMES = ("pfscl_bias",)

# fan-out that one bias cell serves: drive-1 tails, and the VBN rail they sit on.
# Under the least fan-out the phase margin falls below 60 degrees at slow_1p08V_m40C.
FANOUT_TAILS = 32
FANOUT_LEAST = 12
FANOUT_RAIL_UM = 800

STAGES = ()
JOINS = ()


@dataclass(frozen=True)
class BiasSizes:
    """Sizes of the amplifier, divider, start-up branch and capacitor, in um."""

    w_pair: float = 1.0
    l_pair: float = 4.0
    w_mirror_p: float = 1.0
    l_mirror_p: float = 2.0
    w_mirror_n: float = 0.8
    l_mirror_n: float = 4.0
    w_divider: float = 0.5
    l_divider: float = 38.0
    w_pullup: float = 0.15
    l_pullup: float = 5.0
    w_startup: float = 0.5
    l_startup: float = 0.5
    w_cap: float = 8.0
    l_cap: float = 5.0
    cap_fingers: int = 5


SIZES = BiasSizes()


def ota_tail_width(stage):
    """One finger of the gates' tail, so the amplifier's current tracks I_SS."""
    return snap(stage.w_tail / tail_fingers(stage.w_tail))


def cell(sizes, name="pfscl_bias", bias=SIZES):
    """The loop at the stage sizes of the library (sizes) and the bias cell's own sizes (bias)."""
    result = Cell(name=name, inputs=(), outputs=("VBN",), function={}, layout="bias")

    def mos(device, model, drain, gate, source, width, length, fingers=1, role=""):
        bulk = "VSS" if model == NMOS else "VDD"
        result.devices.append(Device(device, model, drain, gate, source, bulk, width, length, fingers,
                                     "bias", role))

    # replica of the two-level stack: a load, two switches held on, the tail on VBN
    mos("MRL", PMOS, "R", "VSS", "VDD", sizes.w_p, sizes.l_p, load_fingers(sizes.w_p), "replica_load")
    mos("MRU", NMOS, "R", "VDD", "M", sizes.w_n, sizes.l_n, role="replica_upper")
    mos("MRW", NMOS, "M", "VDD", "T", sizes.w_n, sizes.l_n, role="replica_lower")
    mos("MRT", NMOS, "T", "VBN", "VSS", sizes.w_tail, sizes.l_tail, tail_fingers(sizes.w_tail), "replica_tail")

    # divider: REF sits two thirds of VDD above VSS, one swing below VDD
    for device, plus, minus, role in (("RDT", "VDD", "REF", "divider_top"),
                                      ("RDM", "REF", "MID", "divider_middle"),
                                      ("RDB", "MID", "VSS", "divider_bottom")):
        result.devices.append(Resistor(device, RPPD, plus, minus, "VSS", bias.w_divider, bias.l_divider,
                                       "bias", role))

    # amplifier: NMOS pair, PMOS mirrors on both sides, NMOS mirror to the output
    mos("MIA", NMOS, "DA", "REF", "TO", bias.w_pair, bias.l_pair, role="pair_reference")
    mos("MIB", NMOS, "DB", "R", "TO", bias.w_pair, bias.l_pair, role="pair_replica")
    mos("MPA", PMOS, "DA", "DA", "VDD", bias.w_mirror_p, bias.l_mirror_p, role="diode_a")
    mos("MPB", PMOS, "DB", "DB", "VDD", bias.w_mirror_p, bias.l_mirror_p, role="diode_b")
    mos("MPC", PMOS, "NM", "DA", "VDD", bias.w_mirror_p, bias.l_mirror_p, role="copy_a")
    mos("MPD", PMOS, "VBN", "DB", "VDD", bias.w_mirror_p, bias.l_mirror_p, role="copy_b")
    mos("MNM", NMOS, "NM", "NM", "VSS", bias.w_mirror_n, bias.l_mirror_n, role="mirror_diode")
    mos("MNO", NMOS, "VBN", "NM", "VSS", bias.w_mirror_n, bias.l_mirror_n, role="mirror_output")
    mos("MOT", NMOS, "TO", "VBN", "VSS", ota_tail_width(sizes), sizes.l_tail, role="amplifier_tail")

    # start-up: SU stays high and pulls VBN up until VBN carries current
    mos("MSP", PMOS, "SU", "VSS", "VDD", bias.w_pullup, bias.l_pullup, role="startup_pullup")
    mos("MSS", NMOS, "SU", "VBN", "VSS", bias.w_startup, bias.l_startup, role="startup_sense")
    mos("MSK", NMOS, "VDD", "SU", "VBN", bias.w_startup, bias.l_startup, role="startup_kick")

    # dominant pole and filter on VBN
    mos("MCAP", NMOS, "VSS", "VBN", "VSS", bias.w_cap, bias.l_cap, bias.cap_fingers, "vbn_capacitor")
    return result

