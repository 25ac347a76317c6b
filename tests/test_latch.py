# Latch and flip-flop topologies

from sumvane import cells
from sumvane.cells import stages
from sumvane.cells.topology import NMOS, PMOS, StageSizes

SIZES = StageSizes(w_n=1.045, l_n=0.13, w_centre=1.19, l_centre=0.13, w_p=0.6, l_p=0.78, w_tail=4.595, l_tail=2.0)


def steering_levels(cell, stage):
    """The most switches in series from the stage's tail to a loaded node."""
    devices = [device for device in cell.devices if device.stage == stage.name]
    tail = next(device for device in devices if device.role == "tail")
    loaded = {device.drain for device in devices if device.model == PMOS}
    switches = [device for device in devices if device.model == NMOS and device is not tail
                and device.drain != device.source]

    def deepest(node, seen):
        if node in loaded:
            return 0
        found = [1 + deepest(device.drain, seen | {node}) for device in switches
                 if device.source == node and device.drain not in seen]
        return max(found, default=-100)

    return deepest(tail.drain, frozenset())


def test_no_stage_has_a_third_level():
    print("steering levels above the tail of every stage of every cell")
    for name in cells.CELLS:
        if name == "pfscl_bias":
            continue
        cell = cells.build(name, SIZES)
        for stage in cell.stages:
            levels = steering_levels(cell, stage)
            print(f"  {name} {stage.name}: {levels}")
            assert 1 <= levels <= 2


def test_levels_of_a_three_level_stack_are_counted():
    print("a stack of three switches above the tail counts three levels")
    cell = cells.build("pfscl_xor2_1", SIZES)
    stage = cell.stage("xor")
    upper = cell.device("xor", "upper")
    lower = cell.device("xor", "lower")
    extra = upper.__class__(**{**upper.__dict__, "name": "MX", "drain": lower.drain, "source": "EXTRA", "role": "extra"})
    cell.devices = [device if device is not lower else lower.__class__(**{**lower.__dict__, "drain": "EXTRA"})
                    for device in cell.devices] + [extra]
    assert steering_levels(cell, stage) == 3


def test_clear_steers_at_the_second_level():
    print("clear switches of pfscl_dfrq_1 sit on the nodes above the clock pair")
    cell = cells.build("pfscl_dfrq_1", SIZES)
    for stage, roles in (("master", ("clear_closed",)), ("slave", ("clear_open", "clear_closed"))):
        clock = {cell.device(stage, role).drain for role in ("open", "close")}
        for role in roles:
            device = cell.device(stage, role)
            assert device.gate == "R" and device.source in clock
    assert cell.stage("slave").complement == "Q"


def latch_stages():
    """(cell, stage) of every latch stage of the latch and the flip-flop."""
    for name in ("pfscl_dlhq_1", "pfscl_dfrq_1"):
        cell = cells.build(name, SIZES)
        for stage in cell.stages:
            if stage.kind in stages.LATCHES:
                yield cell, stage


def test_every_storage_node_carries_its_capacitor():
    print("each latch stage has a capacitor on Y and on YN")
    for cell, stage in latch_stages():
        gates = {cell.device(stage.name, role).gate for role in ("cap_yn", "cap_y")}
        assert gates == {stage.net("YN"), stage.output}
        assert cell.device(stage.name, "keep_yn").gate == stage.output
        assert cell.device(stage.name, "keep_y").gate == stage.net("YN")


def test_every_tracking_pair_has_a_hold_switch_on_its_common_source():
    print("each latch stage holds ST from Y while the clock that closes it is 1")
    found = 0
    for cell, stage in latch_stages():
        hold = cell.device(stage.name, "hold")
        assert (hold.drain, hold.source) == (stage.output, cell.device(stage.name, "open").drain)
        assert hold.gate == cell.device(stage.name, "close").gate == stage.inputs[2]
        assert (hold.w, hold.l) == stages.HOLD_UM
        found += 1
    assert found == 3
