CI budget
=========

CI runs ``bash .ci/run`` in a fresh clone, which installs the package into build/venv and runs ``make check``. That target runs the unit tests, builds every view from source (device fit, design procedure, schematics, Verilog, layout and LEF), prints the pending list and runs ``signoff run signoff/core.toml``. The whole of CI must end within 60 minutes on a machine with 2 cores.

Measured figures
----------------

Both runs were made on commit 5146512 ("Margin bench against an operating point and sweeps read in Python, in both orders of its lesser side; stand-in loop offset stated; delay refusal tested"), each in a fresh clone with an empty HOME, on 2026-12-20. The 2-core run was pinned with ``taskset -c 0,1`` and printed "ci: started 2026-12-20T00:12:02Z on 2 cores". The other run used all 8 cores of the machine and printed "ci: started 2026-12-20T00:27:22Z on 8 cores". Times are the wall-clock ``real`` figures that ``make check`` prints for each step.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
     - 8 cores
   * - install
     - pip install of the package, numpy and pytest into build/venv
     - 16.2 s
     - 16.5 s
   * - tests
     - 151 unit tests, with ngspice, Magic and KLayout runs
     - 2 min 19 s
     - 1 min 56 s
   * - views
     - device fit, design procedure with its mismatch step at four corners, one Magic run
     - 5 min 25 s
     - 2 min 22 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN
     - 5 min 48 s
     - 1 min 18 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 13 min 56 s
     - 6 min 0 s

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

The views step, most of it the design procedure's mismatch step, has no line of its own in the library plan's budget. At its measured 5 min 25 s on 2 cores, the plan's lines for the core stage add up to about 64 minutes, over the 60 that CI allows. This is an open item (``ci:budget_core`` in the pending list), which must be settled before characterisation and the critical-charge search land, for example by running the mismatch search once and judging only the final sizes in CI.

Full library
------------

The plan runs the core configuration and then a full one, each whole, from the first later cell on. The full configuration repeats every core cell and adds seven more cells, the fillers and a larger block, so the two runs cannot both fit in 60 minutes at the plan's figures (59 minutes for the core alone). This is an open item (``ci:budget_full`` in the pending list). It must be settled before the first later cell is added, either by one configuration that holds every cell, row and fault in place of the two, or by moving the Liberty tables out of CI and re-simulating fixed points there.
