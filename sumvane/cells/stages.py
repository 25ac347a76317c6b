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


# A latch on one tail: a clock pair (first level) steers the current to the
# tracking pair (input switch and centre switch, as in the fundamental stage) or
# to the cross-coupled storage pair (second level). Inputs: data, the clock
# that opens the latch, the clock that closes it. The storage nodes YN and Y
# carry a MOS capacitor each, gate on the node and channel on the tail node.
LATCH = "latch"

# The latch with an active-high clear R as a switch in parallel on the storage
# side, pulling Y low while the latch is closed (master of pfscl_dfrq_1)
LATCH_CLEAR_CLOSED = "latch_clear_closed"

# The latch with an active-high clear R in parallel on both sides, pulling YN
# low whether the latch is open or closed (slave of pfscl_dfrq_1)
LATCH_CLEAR = "latch_clear"

LATCHES = (LATCH, LATCH_CLEAR_CLOSED, LATCH_CLEAR)

INPUT_COUNTS = {FUNDAMENTAL: 1, NOR2: 2, AO21: 3, LATCH: 3, LATCH_CLEAR_CLOSED: 4, LATCH_CLEAR: 4}

# Storage-node capacitor of every latch, W and L in um. It raises the charge
# that a strike must remove from a storage node; see the latch design note.
STORAGE_CAP_UM = (1.0, 1.0)

# Hold switch of every latch, W and L in um, from Y to the tracking pair's common
# source ST with its gate on the clock that closes the latch. Without it nothing
# holds ST while the latch is closed with its input and YN at 0, and leakage pulls
# ST down for hundreds of nanoseconds, which slows the next opening by up to 11%.
# While the latch is open the switch is off, so it leaves the levels alone.
HOLD_UM = (0.15, 0.5)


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


def latch(stage, sizes):
    """Tail, clock pair, tracking pair, storage pair, clear switches and storage capacitors of a latch."""
    count = INPUT_COUNTS[stage.kind]
    if len(stage.inputs) != count:
        raise ValueError(f"stage {stage.name}: a {stage.kind} stage has {count} inputs, not {len(stage.inputs)}")
    data, opens, closes = stage.inputs[:3]
    clear = stage.inputs[3] if count == 4 else None
    tail, open_side, closed_side = stage.net("S"), stage.net("ST"), stage.net("SS")
    yn, y = stage.net("YN"), stage.output

    def device(name, model, drain, gate, source, bulk, width, length, fingers=1, role=""):
        return Device(stage.device(name), model, drain, gate, source, bulk, width, length, fingers,
                      stage.name, role)

    # tail on VBN and the clock pair above it
    devices = [device("MT", NMOS, tail, "VBN", "VSS", "VSS", sizes.w_tail, sizes.l_tail,
                      tail_fingers(sizes.w_tail), "tail"),
               device("MK1", NMOS, open_side, opens, tail, "VSS", stack_width(sizes), sizes.l_n, role="open"),
               device("MK2", NMOS, closed_side, closes, tail, "VSS", stack_width(sizes), sizes.l_n, role="close")]

    # tracking pair, as the fundamental stage
    devices.append(device("M1", NMOS, yn, data, open_side, "VSS", sizes.w_n, sizes.l_n, role="input"))
    devices.append(device("M3", NMOS, y, yn, open_side, "VSS", sizes.w_centre, sizes.l_centre, role="centre"))

    # storage pair, cross-coupled between Y and YN
    devices.append(device("M5", NMOS, yn, y, closed_side, "VSS", sizes.w_n, sizes.l_n, role="keep_yn"))
    devices.append(device("M6", NMOS, y, yn, closed_side, "VSS", sizes.w_n, sizes.l_n, role="keep_y"))

    # clear switches at the second level, never a third
    if stage.kind == LATCH_CLEAR:
        devices.append(device("M7", NMOS, yn, clear, open_side, "VSS", sizes.w_n, sizes.l_n, role="clear_open"))
        devices.append(device("M8", NMOS, yn, clear, closed_side, "VSS", sizes.w_n, sizes.l_n,
                              role="clear_closed"))
    elif stage.kind == LATCH_CLEAR_CLOSED:
        devices.append(device("M8", NMOS, y, clear, closed_side, "VSS", sizes.w_n, sizes.l_n,
                              role="clear_closed"))

    # hold switch on the tracking pair's common source
    width, length = HOLD_UM
    devices.append(device("MH", NMOS, y, closes, open_side, "VSS", width, length, role="hold"))

    # storage-node capacitors on the tail node
    width, length = STORAGE_CAP_UM
    devices.append(device("MC1", NMOS, tail, yn, tail, "VSS", width, length, role="cap_yn"))
    devices.append(device("MC2", NMOS, tail, y, tail, "VSS", width, length, role="cap_y"))

    # PMOS loads with their gates on VSS
    loads = load_fingers(sizes.w_p)
    devices.append(device("MR1", PMOS, yn, "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads, "input_load"))
    devices.append(device("MR2", PMOS, y, "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads, "output_load"))
    return devices


BUILDERS = {FUNDAMENTAL: fundamental, NOR2: nor2, AO21: ao21, LATCH: latch, LATCH_CLEAR_CLOSED: latch,
            LATCH_CLEAR: latch}


def build(stage, sizes):
    if stage.kind not in BUILDERS:
        raise ValueError(f"stage {stage.name}: no stage kind {stage.kind!r}; "
                         f"known kinds: {', '.join(sorted(BUILDERS))}")
    return BUILDERS[stage.kind](stage, sizes)
