# Stage kinds

from .topology import NMOS, PMOS, Device, Strip, load_fingers, snap, tail_fingers

# The fundamental stage: input switch, tail and centre switch in one NMOS strip
# sharing the tail node S, and the two loads in one PMOS strip sharing VDD
FUNDAMENTAL = "fundamental"

# The fundamental stage with two inputs in parallel: Y = A + B, YN = !(A + B)
NOR2 = "nor2"

# One input in parallel with a series pair: Y = I0 + I1 I2, YN = !(I0 + I1 I2).
# The pair is the stage's second steering level, I1 above I2.
AO21 = "ao21"

# Each switch of a series pair is this much wider than W_N. At W_N the pair
# leaves pfscl_xor2_1 a high-side margin of only 19.5% of the swing at the
# typical corner (schematic), and 1.4 x W_N is the widest single finger that the
# NMOS band holds under loads of two fingers.
STACK_SCALE = 1.4

STRIPS = {
    FUNDAMENTAL: {
        "nmos": Strip(("input", "tail", "centre"), ("S", "S")),
        "pmos": Strip(("input_load", "output_load"), ("VDD",)),
    },
    NOR2: {
        "nmos": Strip(("input", "input_b", "tail", "centre"), ("YN", "S", "S")),
        "pmos": Strip(("input_load", "output_load"), ("VDD",)),
    },
    AO21: {
        "nmos": Strip(("input", "upper", "lower", "tail", "centre"), ("YN", "M", "S", "S")),
        "pmos": Strip(("input_load", "output_load"), ("VDD",)),
    },
}


INPUT_COUNTS = {FUNDAMENTAL: 1, NOR2: 2, AO21: 3}


def stack_width(sizes):
    """Width of each switch of a series pair, on the 5 nm grid."""
    return snap(STACK_SCALE * sizes.w_n)


def stage_devices(stage, sizes, pull_down):
    """Tail, the pull-down switches on YN, the centre switch and the loads of one stage."""
    count = INPUT_COUNTS[stage.kind]
    if len(stage.inputs) != count:
        raise ValueError(f"stage {stage.name}: a {stage.kind} stage has {count} input"
                         f"{'s' if count > 1 else ''}, not {len(stage.inputs)}")
    tail, yn = stage.net("S"), stage.net("YN")

    def device(name, model, drain, gate, source, bulk, width, length, fingers=1, role=""):
        return Device(stage.device(name), model, drain, gate, source, bulk, width, length, fingers,
                      stage.name, role)

    # tail on VBN
    devices = [device("MT", NMOS, tail, "VBN", "VSS", "VSS", sizes.w_tail, sizes.l_tail,
                      tail_fingers(sizes.w_tail), "tail")]

    # input branches pull YN, centre branch pulls the output
    for name, drain, gate, source, width, role in pull_down(stage, tail, yn):
        devices.append(device(name, NMOS, drain, gate, source, "VSS", width, sizes.l_n, role=role))
    devices.append(device("M3", NMOS, stage.output, yn, tail, "VSS", sizes.w_centre, sizes.l_centre,
                          role="centre"))

    # PMOS loads with their gates on VSS
    loads = load_fingers(sizes.w_p)
    devices.append(device("MR1", PMOS, yn, "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads, "input_load"))
    devices.append(device("MR2", PMOS, stage.output, "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads,
                          "output_load"))
    return devices


def fundamental(stage, sizes):
    """Devices of a fundamental stage with one input at the stage sizes."""
    return stage_devices(stage, sizes, lambda stage, tail, yn: [
        ("M1", yn, stage.inputs[0], tail, sizes.w_n, "input")])


def nor2(stage, sizes):
    """The fundamental stage with its two inputs in parallel on YN."""
    return stage_devices(stage, sizes, lambda stage, tail, yn: [
        ("M1", yn, stage.inputs[0], tail, sizes.w_n, "input"),
        ("M2", yn, stage.inputs[1], tail, sizes.w_n, "input_b")])


def ao21(stage, sizes):
    """One input on YN, beside a series pair whose upper switch takes the second input."""
    middle = stage.net("M")
    return stage_devices(stage, sizes, lambda stage, tail, yn: [
        ("M1", yn, stage.inputs[0], tail, sizes.w_n, "input"),
        ("M4", yn, stage.inputs[1], middle, stack_width(sizes), "upper"),
        ("M5", middle, stage.inputs[2], tail, stack_width(sizes), "lower")])


BUILDERS = {FUNDAMENTAL: fundamental, NOR2: nor2, AO21: ao21}


def build(stage, sizes):
    if stage.kind not in BUILDERS:
        raise ValueError(f"stage {stage.name}: no stage kind {stage.kind!r}; "
                         f"known kinds: {', '.join(sorted(BUILDERS))}")
    return BUILDERS[stage.kind](stage, sizes)
