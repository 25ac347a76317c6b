# pfscl_xor2_1, two stages of the fundamental cell
#
# Sizing: both stages take the fundamental stage's sizes from the design
# procedure; the series pair of the second stage is STACK_SCALE times W_N.

from .topology import Cell, Join, Stage
from .stages import AO21, NOR2, build

NAMES = ("pfscl_xor2_1",)

# layout plan: the NOR2 stage mirrored, then the stage whose YN is X = !(NOR(A, B) + A B),
# so that the inputs of both and NOR meet at the middle of the cell
STAGES = (
    Stage("nor", NOR2, inputs=("A", "B"), output="OR_1", suffix="1", complement="NOR", mirrored=True),
    Stage("xor", AO21, inputs=("NOR", "A", "B"), output="XNOR_2", suffix="2", complement="X"),
)
JOINS = (Join("NOR", "nor", "xor"),)


def stage_sizes(sizes):
    return {stage.name: sizes for stage in STAGES}


def cell(sizes, name="pfscl_xor2_1"):
    result = Cell(name=name, inputs=("A", "B"), outputs=("X",), function={"X": "A ^ B"},
                  stages=list(STAGES), joins=list(JOINS))
    per_stage = stage_sizes(sizes)
    for stage in STAGES:
        result.devices += build(stage, per_stage[stage.name])
    return result
