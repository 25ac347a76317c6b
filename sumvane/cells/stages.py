# Stage kinds

from .topology import NMOS, PMOS, Device, Strip, load_fingers, tail_fingers

# The fundamental stage: input switch, tail and centre switch in one NMOS strip
# sharing the tail node S, and the two loads in one PMOS strip sharing VDD
FUNDAMENTAL = "fundamental"
STRIPS = {
    FUNDAMENTAL: {
        "nmos": Strip(("input", "tail", "centre"), ("S", "S")),
        "pmos": Strip(("input_load", "output_load"), ("VDD",)),
    },
}


def fundamental(stage, sizes):
    """Devices of a fundamental stage with one input at the stage sizes."""
    if len(stage.inputs) != 1:
        raise ValueError(f"stage {stage.name}: a {FUNDAMENTAL} stage has one input, not {len(stage.inputs)}")
    tail, yn = stage.net("S"), stage.net("YN")

    def device(name, model, drain, gate, source, bulk, width, length, fingers=1, role=""):
        return Device(stage.device(name), model, drain, gate, source, bulk, width, length, fingers,
                      stage.name, role)

    # tail on VBN
    devices = [device("MT", NMOS, tail, "VBN", "VSS", "VSS", sizes.w_tail, sizes.l_tail,
                      tail_fingers(sizes.w_tail), "tail")]

    # input branch pulls YN, centre branch pulls the output
    devices.append(device("M1", NMOS, yn, stage.inputs[0], tail, "VSS", sizes.w_n, sizes.l_n, role="input"))
    devices.append(device("M3", NMOS, stage.output, yn, tail, "VSS", sizes.w_centre, sizes.l_centre,
                          role="centre"))

    # PMOS loads with their gates on VSS
    loads = load_fingers(sizes.w_p)
    devices.append(device("MR1", PMOS, yn, "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads, "input_load"))
    devices.append(device("MR2", PMOS, stage.output, "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads,
                          "output_load"))
    return devices


BUILDERS = {FUNDAMENTAL: fundamental}


def build(stage, sizes):
    if stage.kind not in BUILDERS:
        raise ValueError(f"stage {stage.name}: no stage kind {stage.kind!r}; "
                         f"known kinds: {', '.join(sorted(BUILDERS))}")
    return BUILDERS[stage.kind](stage, sizes)
