# pfscl_dfrq_1, D flip-flop on the rising CLK edge, RESET_B low clears Q
#
# Sizing: the clock and reset stages are the fundamental stage; master and
# slave are latch stages at the latch's sizes, the clear switches at W_N.

from .topology import Cell, Join, Stage
from .stages import FUNDAMENTAL, LATCH_CLEAR, LATCH_CLEAR_CLOSED, build

NAMES = ("pfscl_dfrq_1",)

# The master is open while CLK is 0 and holds Y = D; the clear pulls its Y low
# while it is closed. The slave takes the master's YN, so its own YN is Q, and
# the clear pulls that low on both sides. Released while CLK is 1, the slave
# shows the master's cleared value, so Q stays 0 until the next rising edge.
STAGES = (
    Stage("clock", FUNDAMENTAL, inputs=("CLK",), output="CP", suffix="1", complement="CN", mirrored=True),
    Stage("reset", FUNDAMENTAL, inputs=("RESET_B",), output="RB_2", suffix="2", complement="R", mirrored=True),
    Stage("master", LATCH_CLEAR_CLOSED, inputs=("D", "CN", "CP", "R"), output="M_3", suffix="3",
          complement="MN", mirrored=True),
    Stage("slave", LATCH_CLEAR, inputs=("MN", "CP", "CN", "R"), output="QN_4", suffix="4", complement="Q"),
)
JOINS = (Join("CP", "clock", "master"), Join("CN", "clock", "master"), Join("R", "reset", "master"),
         Join("MN", "master", "slave"), Join("CP", "clock", "slave"), Join("CN", "clock", "slave"),
         Join("R", "reset", "slave"))

STORAGE = {"kind": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}

# layout plan, left to right: the reset stage mirrored so that R faces the
# master, the master mirrored so that its open switch faces the clock stage,
# the clock stage, then the slave. The straps of R, CP and CN then lie outside
# each other's Metal2, and the devices keep the order above.
LAYOUT = ("reset", "master", "clock", "slave")


def stage_sizes(sizes):
    return {stage.name: sizes for stage in STAGES}


def cell(sizes, name="pfscl_dfrq_1"):
    stages = {stage.name: stage for stage in STAGES}
    result = Cell(name=name, inputs=("CLK", "D", "RESET_B"), outputs=("Q",), function={"Q": "IQ"},
                  stages=[stages[key] for key in LAYOUT], joins=list(JOINS), storage=dict(STORAGE))
    per_stage = stage_sizes(sizes)
    for stage in STAGES:
        result.devices += build(stage, per_stage[stage.name])
    return result
