CI budget
=========

CI runs ``bash .ci/run`` in a fresh clone, which installs the package into build/venv and runs ``make check``. That target runs the unit tests, builds every view from source (device fit, design procedure, schematics, Verilog, layout and LEF), prints the pending list and runs ``signoff run signoff/core.toml``. The whole of CI must end within 60 minutes on a machine with 2 cores.

Measured figures
----------------

Both runs were made on commit 51dd667 ("Layout clear of a kit cell's NWell at both side edges; tail fingers from the topology"), each in a fresh clone with an empty HOME, on 2026-12-19. The 2-core run was pinned with ``taskset -c 0,1`` and printed "ci: started 2026-12-19T21:08:31Z on 2 cores". The other run used all 8 cores of the machine and printed "ci: started 2026-12-19T21:11:08Z on 8 cores". Times are the wall-clock ``real`` figures that ``make check`` prints for each step.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
     - 8 cores
   * - install
     - pip install of the package and pytest into build/venv
     - 10.9 s
     - 11.6 s
   * - tests
     - 107 unit tests, with ngspice, Magic and KLayout runs
     - 43.8 s
     - 42.8 s
   * - views
     - device fit and design procedure at four corners (one ngspice process at a time), one Magic run
     - 30.0 s
     - 33.1 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN
     - 25.5 s
     - 10.9 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 1 min 56 s
     - 1 min 44 s

The tests and the views run one process at a time, so they take as long on 8 cores as on 2. Sign-off runs its checks in parallel, and its time on 2 cores is dominated by KLayout's DRC of pfscl_buf_1 and of the abutment array (23 s and 24 s of check time, partly overlapping).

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
     - pfscl_buf_1 only: one Magic run of 1.2 s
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
     - 26 s without cells, arcs or faults

Full library
------------

The plan runs the core configuration and then a full one, each whole, from the first later cell on. The full configuration repeats every core cell and adds seven more cells, the fillers and a larger block, so the two runs cannot both fit in 60 minutes at the plan's figures (59 minutes for the core alone). This is an open item (``ci:budget_full`` in the pending list). It must be settled before the first later cell is added, either by one configuration that holds every cell, row and fault in place of the two, or by moving the Liberty tables out of CI and re-simulating fixed points there.
