CI budget
=========

CI runs ``bash .ci/run`` in a fresh clone, which installs the package into build/venv and runs ``make check``. That target runs the unit tests, builds every view from source (device fit, design procedure, schematics, Verilog, layout and LEF), draws the two-stage test cell and runs the kit's DRC and LVS on it, prints the pending list and runs ``signoff run signoff/core.toml``. The whole of CI must end within 60 minutes on a machine with 2 cores.

Measured figures
----------------

Both runs were made on commit 79abc1c ("README: where each part lives, cells and stages, the two-stage test cell; review table names the mismatch step's new module"), each in a fresh clone with an empty HOME, on 2026-12-20, and both at the same time. The 2-core run was pinned with ``taskset -c 0,1`` and printed "ci: started 2026-12-20T01:25:35Z on 2 cores". The other was pinned to the machine's other six cores and printed "ci: started 2026-12-20T01:25:46Z on 6 cores". Times are the wall-clock ``real`` figures that ``make check`` prints for each step. Because the two runs shared the machine for their first nine minutes, the 2-core views step ran 37 s slower than it did alone at commit 5146512 (5 min 25 s).

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
     - 6 cores
   * - install
     - pip install of the package, numpy and pytest into build/venv
     - 19.9 s
     - 18.9 s
   * - tests
     - 183 unit tests, with ngspice, Magic and KLayout runs
     - 2 min 45 s
     - 2 min 20 s
   * - views
     - device fit, design procedure with its mismatch step at four corners, one Magic run
     - 6 min 2 s
     - 3 min 3 s
   * - stages
     - the two-buffer test cell drawn with Magic, and ``signoff run signoff/two_buffers.toml --only drc,lvs``
     - 18.8 s
     - 19.5 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN
     - 5 min 49 s
     - 2 min 32 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 15 min 27 s
     - 8 min 47 s

The views step took 30 s on 2 cores at commit 51dd667, before the mismatch step. What it adds since is the mismatch step and a second bounding of the centre transistor. The mismatch step judges 8 sets of 200 samples in its search, 4 more at the final sizes and 24 sets of 100 in the split by device group, 25 samples to an ngspice process, and runs as many processes at a time as the machine has cores. In sign-off, the spec check takes 347 s on 2 cores, nearly all of it in the margin bench, which runs once at each corner and 50 times with mismatch at each corner (204 runs of about 3 s). KLayout's DRC of pfscl_buf_1 and of the abutment array takes 33 s and 36 s of check time on 2 cores, partly overlapping.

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
     - pfscl_buf_1 only: one Magic run of under 2 s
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
     - 5 min 48 s without cells, arcs or faults, of which the margin bench takes most

The views step, most of it the design procedure's mismatch step, and the stages step have no line of their own in the library plan's budget. At the views step's 5 min 25 s on 2 cores alone (commit 5146512) and the stages step's 19 s, the plan's lines for the core stage add up to about 65 minutes, over the 60 that CI allows. This is an open item (``ci:budget_core`` in the pending list), which must be settled before characterisation and the critical-charge search land, for example by running the mismatch search once and judging only the final sizes in CI.

Full library
------------

The plan runs the core configuration and then a full one, each whole, from the first later cell on. The full configuration repeats every core cell and adds seven more cells, the fillers and a larger block, so the two runs cannot both fit in 60 minutes at the plan's figures (59 minutes for the core alone). This is an open item (``ci:budget_full`` in the pending list). It must be settled before the first later cell is added, either by one configuration that holds every cell, row and fault in place of the two, or by moving the Liberty tables out of CI and re-simulating fixed points there.
