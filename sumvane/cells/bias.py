# pfscl_bias, the replica-bias loop of a row segment
#
# Sizing: the replica is k unit stacks of the fundamental stage at the design
# procedure's sizes, their outputs joined, so it tracks the loads and the stack
# of every gate on its VBN and its mismatch falls by the square root of k. The
# mismatch step chooses k and the mirror sizes (make size). The amplifier's pair,
# divider, start-up branch and VBN capacitor are sized in the bias design note
# (doc/bias.rst), whose figures come from benches/bias.sp.

from dataclasses import dataclass

from .topology import NMOS, PMOS, RPPD, Cell, Device, Resistor, load_fingers, snap, tail_fingers

NAMES = ("pfscl_bias",)

# fan-out that one bias cell serves: drive-1 tails, and the VBN rail they sit on.
# Under the least fan-out the drawn loop's phase margin falls below 60 degrees at
# slow_1p08V_m40C (59.9 degrees at 12 tails).
FANOUT_TAILS = 32
FANOUT_LEAST = 14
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
    # unit stacks of the replica, each a load, two switches and a drive-1 tail
    replicas: int = 4

    def __post_init__(self):
        if not isinstance(self.replicas, int) or isinstance(self.replicas, bool) or self.replicas < 1:
            raise ValueError(f"the bias topology needs one or more replica stacks, not {self.replicas!r}")


SIZES = BiasSizes()

# the replica's unit stacks, by their devices and inner nets
REPLICA_ROLES = ("replica_load", "replica_upper", "replica_lower", "replica_tail")


def replica_tails(cell):
    """The tail transistors of the replica's unit stacks."""
    return [device for device in cell.devices if device.role == "replica_tail"]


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

    # replica of the two-level stack in k unit stacks, their outputs joined on R:
    # a load, two switches held on, the tail on VBN, each like a gate's own
    for index in range(1, bias.replicas + 1):
        middle, tail = f"M{index}", f"T{index}"
        mos(f"MRL{index}", PMOS, "R", "VSS", "VDD", sizes.w_p, sizes.l_p, load_fingers(sizes.w_p), "replica_load")
        mos(f"MRU{index}", NMOS, "R", "VDD", middle, sizes.w_n, sizes.l_n, role="replica_upper")
        mos(f"MRW{index}", NMOS, middle, "VDD", tail, sizes.w_n, sizes.l_n, role="replica_lower")
        mos(f"MRT{index}", NMOS, tail, "VBN", "VSS", sizes.w_tail, sizes.l_tail, tail_fingers(sizes.w_tail),
            "replica_tail")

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

