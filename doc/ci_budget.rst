CI budget
=========

CI runs ``bash .ci/run`` in a fresh clone, which installs the package into build/venv and runs ``make check``. That target runs the unit tests, builds every view from source (device fit, design procedure, schematics, Verilog, layout and LEF), draws the two-stage test cell and runs the kit's DRC and LVS on it, prints the pending list and runs ``signoff run signoff/core.toml``. The whole of CI must end within 60 minutes on a machine with 2 cores.

Measured figures
----------------

The run below was made on commit 56f5bda ("Locked specification limits taken in; levels bench for the sampled 0-level row, ..."), in a fresh clone with an empty HOME, on 2026-12-20, pinned to 2 cores with ``taskset -c 0,1``. It printed "ci: started 2026-12-20T10:12:47Z on 2 cores" and "ci: finished 2026-12-20T10:23:28Z", and sign-off ended with SIGNOFF OPEN. Times are the wall-clock ``real`` figures that ``make check`` prints for each step, and the checks' own times from the sign-off log.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
   * - install
     - pip install of the package, numpy and pytest into build/venv
     - 7.2 s
   * - tests
     - 239 unit tests, with ngspice, Magic and KLayout runs
     - 2 min 26 s
   * - views
     - device fit, design procedure with its mismatch step at four corners, two Magic runs, the bias loop gain at four corners and two fan-outs
     - 2 min 32 s
   * - stages
     - the two-buffer test cell drawn with Magic, and ``signoff run signoff/two_buffers.toml --only drc,lvs``
     - 9.2 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN
     - 5 min 21 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 10 min 41 s

In sign-off, the spec check takes 321 s on 2 cores. Most of it is the zero_level_mismatch row, which runs the levels bench 100 times at each of the four corners (400 runs of two operating points each). The margin bench now runs once at each corner for the noise margin, and the bias bench once at each corner.

The previous measurement, at commit 9303bcb, ran the sampled row on the margin bench with 50 samples a corner: the spec check took 714 s, sign-off 11 min 56 s and the whole CI 22 min 22 s. The two runs cannot be compared step by step, because the tests and views steps, which this change leaves alone, also ran about twice as fast in the later run (2 min 26 s against 4 min 6 s, and 2 min 32 s against 5 min 34 s). On the machine of the later run, with both benches on the same extracted netlists, 40 samples (20 at typ_1p20V_25C and 20 at slow_1p08V_m40C, two at a time on 2 cores) took 93 s with the margin bench of commit d4870e8 and 38 s with the levels bench, so a sample of the levels bench costs about 0.4 of one of the margin bench.

Steps not built yet
-------------------

Only pfscl_buf_1 and pfscl_bias are drawn, and sign-off has little to simulate yet, so the figures above cover a small part of the final run. The remaining steps of the core stage keep the budget of the library plan until they are measured the same way.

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
     - 20 min
     - 5 min 21 s without three of the cells, arcs or faults, of which the spec check takes 321 s, most of it the levels bench's 400 samples

The library plan's lines for the core stage now add up to 58 minutes, with a views line of 3 minutes that assumes the mismatch search runs outside CI (make size) and a sign-off line of 20 minutes. The views step still runs the search and took 2 min 32 s in the run above. The stages step (9.2 s) has no line of its own. The steps that are not built yet are budgeted but not measured, so the core stage's fit within 60 minutes on 2 cores is still open (``ci:budget_core`` in the pending list) until each of them is measured the same way.

Full library
------------

The plan runs the core configuration and then a full one, each whole, from the first later cell on. The full configuration repeats every core cell and adds seven more cells, the fillers and a larger block, so the two runs cannot both fit in 60 minutes at the plan's figures (58 minutes for the core alone). This is an open item (``ci:budget_full`` in the pending list). It must be settled before the first later cell is added, either by one configuration that holds every cell, row and fault in place of the two, or by moving the Liberty tables out of CI and re-simulating fixed points there.
