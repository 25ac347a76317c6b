# Two buffers in series, drawn as one cell to exercise the joins between stages

name = "sumvane_test_buf2"
inputs = ["A"]
outputs = ["X"]
function = { X = "A" }

[[stage]]
name = "first"
kind = "fundamental"
inputs = ["A"]
output = "MID"
suffix = "1"

[[stage]]
name = "second"
kind = "fundamental"
inputs = ["MID"]
output = "X"
suffix = "2"

[[join]]
net = "MID"
from = "first"
to = "second"
