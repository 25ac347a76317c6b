# pfscl_dlhq_1, D latch open while GATE is 1
#
# Sizing: the gate stage is the fundamental stage; the latch stage takes the
# fundamental stage's tail, loads and input and centre switches, the clock pair
# at STACK_SCALE times W_N, and a capacitor on each storage node.

from .topology import Cell, Join, Stage
from .stages import FUNDAMENTAL, LATCH, build

NAMES = ("pfscl_dlhq_1",)

# layout plan: the gate stage makes GATE and its complement for the clock pair
STAGES = (
    Stage("gate", FUNDAMENTAL, inputs=("GATE",), output="GP", suffix="1", complement="GN", mirrored=True),
    Stage("latch", LATCH, inputs=("D", "GP", "GN"), output="Q", suffix="2"),
)
JOINS = (Join("GP", "gate", "latch"), Join("GN", "gate", "latch"))

STORAGE = {"kind": "latch", "enable": "GATE", "data_in": "D"}


def stage_sizes(sizes):
    return {stage.name: sizes for stage in STAGES}


def cell(sizes, name="pfscl_dlhq_1"):
    result = Cell(name=name, inputs=("D", "GATE"), outputs=("Q",), function={"Q": "IQ"},
                  stages=list(STAGES), joins=list(JOINS), storage=dict(STORAGE))
    per_stage = stage_sizes(sizes)
    for stage in STAGES:
        result.devices += build(stage, per_stage[stage.name])
    return result
