# pfscl_buf_1, the fundamental cell with one input
#
# Sizing: the design procedure (sumvane.design) sizes the fundamental stage on
# this cell, and the cell takes those sizes unchanged.

from .topology import Cell, Stage
from .stages import FUNDAMENTAL, build

NAMES = ("pfscl_buf_1",)

# layout plan: one stage, drawn as the fundamental stage's two strips
STAGES = (Stage("stage", FUNDAMENTAL, inputs=("A",), output="X"),)
JOINS = ()


def stage_sizes(sizes):
    return {stage.name: sizes for stage in STAGES}


def cell(sizes, name="pfscl_buf_1"):
    result = Cell(name=name, inputs=("A",), outputs=("X",), function={"X": "A"},
                  stages=list(STAGES), joins=list(JOINS))
    per_stage = stage_sizes(sizes)
    for stage in STAGES:
        result.devices += build(stage, per_stage[stage.name])
    return result
