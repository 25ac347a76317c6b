CI budget
=========

CI runs ``bash .ci/run`` in a fresh clone, which installs the package into build/venv and runs ``make check``. That target runs the unit tests, builds every view from source (device fit, design procedure, schematics, Verilog, layout and LEF), draws the two-stage test cell and runs the kit's DRC and LVS on it, prints the pending list and runs ``signoff run signoff/core.toml``. The whole of CI must end within 60 minutes on a machine with 2 cores.

Measured figures
----------------

The run below was made on commit 9303bcb ("Bias design note with the sign-off figures; ..."), in a fresh clone with an empty HOME, on 2026-12-20, pinned to 2 cores with ``taskset -c 0,1``. It printed "ci: started 2026-12-20T06:16:31Z on 2 cores" and "ci: finished 2026-12-20T06:38:53Z". Times are the wall-clock ``real`` figures that ``make check`` prints for each step, and the checks' own times from the sign-off log.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
   * - install
     - pip install of the package, numpy and pytest into build/venv
     - 15.6 s
   * - tests
     - 237 unit tests, with ngspice, Magic and KLayout runs
     - 4 min 6 s
   * - views
     - device fit, design procedure with its mismatch step at four corners, two Magic runs, the bias loop gain at four corners and two fan-outs
     - 5 min 34 s
   * - stages
     - the two-buffer test cell drawn with Magic, and ``signoff run signoff/two_buffers.toml --only drc,lvs``
     - 18.9 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN
     - 11 min 56 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 22 min 22 s

In sign-off, the spec check takes 714 s on 2 cores. The margin bench takes about 11 minutes of it: it runs once at each corner and 50 times with mismatch at each corner (204 runs of about 6.5 s on one core each). The bias bench takes about 1 minute for its four corners. Since pfscl_bias replaced the stand-in in the margin bench, each margin run takes about twice as long, because the bias cell adds 20 devices and three resistors and its loop must be solved at every operating point. At commit 79abc1c, with the stand-in, the spec check took 347 s and the whole CI 15 min 27 s on 2 cores. The views step took 30 s on 2 cores at commit 51dd667, before the mismatch step, which judges 8 sets of 200 samples in its search, 4 more at the final sizes and 24 sets of 100 in the split by device group.

Steps not built yet
-------------------

Only pfscl_buf_1 is drawn, and sign-off has little to simulate yet, so the figures above cover a small part of the final run. The remaining steps of the core stage keep the budget of the library plan until they are measured the same way.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - State
   * - layout and extraction of the five core cells
     - 3 min
     - pfscl_buf_1 and pfscl_bias: two Magic runs of under 10 s together
   * - characterisation of the core cells at two corners, about 3,000 points in about 40 processes
     - 12 min
     - not built
   * - critical charge of the core and kit cells at the typical corner, about 1,100 strikes of at most 8 steps
     - 8 min
     - not built
   * - routed block
     - 8 min
     - not built
   * - sign-off of the core with its faults
     - 25 min
     - 11 min 56 s without three of the cells, arcs or faults, of which the margin bench takes about 11 min

The views step, most of it the design procedure's mismatch step, and the stages step have no line of their own in the library plan's budget. At the views step's 5 min 34 s and the stages step's 19 s on 2 cores (commit 9303bcb), the plan's lines for the core stage add up to about 65 minutes, over the 60 that CI allows. The sign-off line is also at risk: the margin bench alone takes about 11 of its 25 minutes before the latch, the flip-flop, the arcs and the faults are added. This is an open item (``ci:budget_core`` in the pending list), which must be settled before characterisation and the critical-charge search land, for example by running the mismatch search once and judging only the final sizes in CI.

Full library
------------

The plan runs the core configuration and then a full one, each whole, from the first later cell on. The full configuration repeats every core cell and adds seven more cells, the fillers and a larger block, so the two runs cannot both fit in 60 minutes at the plan's figures (59 minutes for the core alone). This is an open item (``ci:budget_full`` in the pending list). It must be settled before the first later cell is added, either by one configuration that holds every cell, row and fault in place of the two, or by moving the Liberty tables out of CI and re-simulating fixed points there.
