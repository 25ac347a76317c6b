CI budget
=========

CI runs ``bash .ci/run`` in a fresh clone, which installs the package into build/venv and runs ``make check``. That target runs the unit tests, builds every view from source (device fit, design procedure, schematics, layout and LEF, the Liberty files and the Verilog models), draws the two-stage test cell and runs the kit's DRC and LVS on it, prints the pending list and runs ``signoff run signoff/core.toml``. The whole of CI must end within 60 minutes on a machine with 2 cores.

Measured figures
----------------

The run below was made on commit dc4c805 ("Margin bench judges pfscl_xor2_1 too ..."), in a fresh clone with an empty HOME, on 2026-12-20, pinned to 2 cores with ``taskset -c 0,1``. It printed "ci: started 2026-12-20T21:52:12Z on 2 cores" and "ci: finished 2026-12-20T22:33:15Z", and sign-off ended with SIGNOFF OPEN. Times are the wall-clock ``real`` figures that ``make check`` prints for each step, and the checks' own times from the sign-off log. Another sign-off run and one test file ran on the other six cores during its tests and views steps, for about 9 minutes in all.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
   * - install
     - pip install of the package, numpy and pytest into build/venv
     - 13.5 s
   * - tests
     - 438 unit tests, with ngspice, Magic, KLayout and ``signoff extract`` runs
     - 7 min 44 s
   * - views
     - as in the run below, with pfscl_xor2_1 drawn and three extractions for the characteriser, then the characterisation and the Verilog models
     - 14 min 2 s
   * - of it, characterisation
     - pfscl_buf_1 and pfscl_xor2_1 at typ_1p20V_25C and slow_1p08V_125C: 500 transient points in 20 ngspice processes, 11 of them run again twice as long in one more process, and 6 processes of operating points (leakage of each cell and of pfscl_bias), on 2 workers
     - 12 min 48 s
   * - stages
     - the two-buffer test cell drawn with Magic, and ``signoff run signoff/two_buffers.toml --only drc,lvs``
     - 23.4 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN; spec check 1084 s (the margin bench now sweeps pfscl_xor2_1 as well), arcs 246 s, logic 136 s, drc 72 s, abutment 58 s, the seven planted faults 24 s
     - 18 min 30 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 41 min 3 s

Of the characterisation, pfscl_xor2_1 takes most: it has eight run families of 25 points against the buffer's two, on a netlist about twice as large, and two stages in series lengthen its runs. The same step at commit d18d44a, with the slew index ending at 1.5 ns and eight ngspice processes on the two cores (the worker count then followed the machine's cores, not the process's), took 843.6 s, and that whole run 38 min 58 s. The spec check grew from 788 s in that run to 1084 s, the margin bench's eight sweeps of pfscl_xor2_1 at each corner. The Liberty file of fast_1p32V_m40C would add half again to the characterisation and is not built (``lib:fast_corner`` in the pending list).

The same measurement at commit e917a3e ("Latch guide: how much quicker a latch stage is when clocked soon after its last edge"), with every core cell built, printed "ci: started 2026-12-21T21:45:03Z on 2 cores" and "ci: finished 2026-12-21T22:38:21Z", and sign-off ended with SIGNOFF OPEN. Nothing but file edits ran on the other six cores.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
   * - install
     - pip install of the package into build/venv
     - 6.1 s
   * - tests
     - 578 unit tests
     - 4 min 58 s
   * - views
     - every view of the five core cells
     - 35 min 34 s
   * - of it, characterisation
     - every core cell at typ_1p20V_25C and slow_1p08V_125C, on 2 workers
     - 34 min 49 s
   * - stages
     - the two-buffer test cell, as above
     - 8.4 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN; spec check 666 s, arcs 325 s, logic 250 s, the ten planted faults 81 s, drc 48 s, abutment 39 s
     - 12 min 28 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 53 min 18 s

The previous run was made on commit 6804d54 ("Bias note, review table (finding 22) and README with the drawn loop ..."), in a fresh clone with an empty HOME, on 2026-12-20, pinned to 2 cores with ``taskset -c 0,1``. It printed "ci: started 2026-12-20T17:10:29Z on 2 cores" and "ci: finished 2026-12-20T17:39:18Z", and sign-off ended with SIGNOFF OPEN. Times are the wall-clock ``real`` figures that ``make check`` prints for each step, and the checks' own times from the sign-off log. Nothing else ran on the two cores.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - 2 cores
   * - install
     - pip install of the package, numpy and pytest into build/venv
     - 18.2 s
   * - tests
     - 338 unit tests, with ngspice, Magic, KLayout and ``signoff extract`` runs
     - 10 min 46 s
   * - views
     - device fit, the design procedure's cheap steps against design/sizes.toml (equations, tail step, centre window at the starting and at the committed sizes, load headroom, the report's transfer at four corners), two Magic runs, ``signoff extract`` of pfscl_bias, and the bias loop gain on the extracted netlist at four corners and two fan-outs
     - 1 min 50 s
   * - stages
     - the two-buffer test cell drawn with Magic, and ``signoff run signoff/two_buffers.toml --only drc,lvs``
     - 28.8 s
   * - sign-off
     - ``signoff run signoff/core.toml``, verdict SIGNOFF OPEN
     - 15 min 14 s
   * - whole CI
     - from "ci: started" to "ci: finished"
     - 28 min 49 s

Every step took longer than in the run of commit 1b267b9 below, and most of that is the machine, not the change. Two fresh clones were run side by side on two cores each of the same machine right after it, one at commit 405a552 (before this change) and one at 6804d54: the views step took 1 min 39 s and 1 min 47 s, and ``signoff run signoff/core.toml --only spec`` took 812 s and 810 s. The slowest test, tests/test_mismatch.py::test_groups_add_in_quadrature, took 180 s at both commits on two cores. The loop step on the extracted netlist costs about 8 s more than on the schematic. The faults check took 19 s for its five planted faults.

The run before it, on commit 1b267b9 on another day, gave 7.3 s to install, 4 min 10 s for 303 tests, 46.4 s for the views, 11.4 s for the stages, 6 min 55 s for sign-off (spec check 407 s, faults 8 s) and 12 min 15 s in all. The run on commit e9e37c8 gave 10.2 s to install, 4 min 20 s for 291 tests, 39.5 s for the views, 10.6 s for the stages, 6 min 18 s for sign-off (spec check 377 s) and 11 min 44 s in all. Two earlier runs of the same kind gave 5 min 6 s for 287 tests, 37.3 s for the views, 6 min 51 s for sign-off and 12 min 58 s in all (commit 8bf4246), and 4 min 29 s, 42.4 s, 6 min 18 s and 12 min 1 s while ``make size`` ran on the other six cores (commit a691255), so the figures move by about 10% from run to run on one machine, and by a factor of two between machines.

The views step no longer runs the mismatch search. The search, its final samples and the split by device group run in ``make size``, outside CI. It took 411 s of search and final check on 8 cores at commit dbafe19 (6 min 52 s in all), and 855 s (14 min 17 s in all) at commit 6e1b384, where each candidate whose amplifier meets its share is drawn with Magic and extracted before its phase margin is judged, and the unit tests ran beside it. It writes design/sizes.toml and the page Mismatch step, which are committed. At commit 56f5bda, with the search still in it, the views step took 2 min 32 s on 2 cores.

In sign-off, the spec check took 894 s on 2 cores in the run of commit 6804d54. Most of it is the zero_level_mismatch row, which runs the levels bench 100 times at each of the four corners (400 runs of two operating points each). The margin bench runs once at each corner for the noise margin, and the bias bench once at each corner.

The previous measurement, at commit 56f5bda, took 7.2 s to install, 2 min 26 s for 239 tests, 2 min 32 s for the views, 5 min 21 s for sign-off (spec check 321 s) and 10 min 41 s in all, without a job beside it. The tests grew by 48, several of them sampling pfscl_bias under mismatch (the three slowest take 38, 24 and 21 s on 8 cores).

Latch and flip-flop
-------------------

pfscl_dlhq_1 and pfscl_dfrq_1 add two Magic runs (2.4 s and 2.6 s), two extractions for the characteriser, their characterisation, their share of sign-off and the specification's two planted faults. Their characterisation is the largest step of CI. Each constraint and pulse-width entry is a bisection of nine halvings after a reference run and the two ends of its bracket, so 12 transient runs, and a 3 by 3 table takes 108.

.. list-table::
   :header-rows: 1

   * - Run
     - What it measured
     - Time
   * - characterisation on 2 cores (``taskset -c 0,1``, two workers), on the schematics, with the characteriser as commit 2aaa352 brought it in
     - both cells at both corners, 3156 transient runs in 52 processes; process time 915 s (pfscl_dlhq_1) and 2276 s (pfscl_dfrq_1) at typ_1p20V_25C, 789 s and 1910 s at slow_1p08V_125C, four fifths of it the constraint and pulse-width searches
     - 2981 s
   * - ``python -m sumvane characterise`` on 8 workers, extracted netlists, the commit that adds this section
     - every cell at both corners, 3751 transient runs in 76 processes; the two sequential cells took 3156 of the runs and 168 min of process time (pfscl_dlhq_1 44 min, pfscl_dfrq_1 125 min), pfscl_buf_1 and pfscl_xor2_1 34 min
     - 1632 s
   * - ``python -m sumvane all`` on 8 workers, extracted netlists, the commit that spaces the path edges of the sequential runs 6 ns apart
     - every cell at both corners, 3757 transient runs in 76 processes; the two sequential cells took 3257 of the runs and 189 min of process time (pfscl_dlhq_1 44 min, pfscl_dfrq_1 145 min), pfscl_buf_1 and pfscl_xor2_1 35 min
     - 1861 s
   * - ``python -m sumvane all`` on 8 workers, extracted netlists, the commit that judges each race once the cell has resolved
     - every cell at both corners, 3817 transient runs in 76 processes; the two sequential cells took 3317 of the runs and 128 min of process time (pfscl_dlhq_1 26 min, pfscl_dfrq_1 102 min), pfscl_buf_1 and pfscl_xor2_1 19 min for the same 500 points as before
     - 1239 s
   * - ``python -m sumvane all`` on 8 workers, extracted netlists, the commit that starts every run from rest
     - every cell at both corners, 3935 transient runs in 76 processes; the two sequential cells took 3435 of the runs and 56 min of process time (pfscl_dlhq_1 15 min, pfscl_dfrq_1 41 min), pfscl_buf_1 and pfscl_xor2_1 12 min for the same 500 points
     - 600 s
   * - ``signoff run signoff/core.toml --only faults`` on 2 cores (``taskset -c 0,1``), the same build
     - the nine planted faults together, with the clean logic run that the two topology faults are judged against (156 s); latch_feedback 33 s and reset_tied 80 s (patch, redraw and logic of the copy), each command fault 1 to 2 s, timed from the first to the last file that each wrote, with the others running beside it
     - 333 s
   * - ``signoff run signoff/core.toml`` on 8 cores, the same build
     - arcs 290 s, logic 164 s, spec 454 s (with the margin_latch bench), the nine planted faults 319 s
     - about 21 min

The process time of the sequential cells on the extracted netlists is about 1.7 times that on the schematics (168 against 98 min), and 6 ns between the path edges raised it to 189 min, so their characterisation alone is expected to take about 95 minutes on 2 cores, more than the whole CI budget. Judging each race once the cell has resolved raised the sequential cells' process time from 5.4 to 6.7 times that of pfscl_buf_1 and pfscl_xor2_1 in the same run, whose points did not change, and starting every run from rest, with each path run once per process, lowered it to 4.8 times. On 2 cores the characterisation of every core cell then took 34 min 49 s (Measured figures, the run at commit e917a3e), and the whole of CI 53 min 18 s. That leaves 6 min 42 s for the critical-charge step and the routed block, which the library plan budgets at 8 minutes each, so the core stage will not fit in 60 minutes on 2 cores once they come. This stands in the pending list (``ci:budget_core``) until the constraint searches are made cheaper, for example by narrower brackets taken from the neighbouring table entry, or by moving the constraint tables out of CI and re-simulating fixed points there.

Steps not built yet
-------------------

The figures above cover the core cells, but not the critical-charge step or the routed block. The remaining steps of the core stage keep the budget of the library plan until they are measured the same way.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - State
   * - layout and extraction of the five core cells
     - 3 min
     - five Magic runs, one extraction for the loop and five for the characteriser, within the 45 s that the views step takes besides the characterisation (commit e917a3e)
   * - characterisation of the core cells at two corners, about 3,000 points in about 40 processes
     - 12 min
     - 34 min 49 s for every core cell (commit e917a3e), far over its line
   * - critical charge of the core and kit cells at the typical corner, about 1,100 strikes of at most 8 steps
     - 8 min
     - not built
   * - routed block
     - 8 min
     - not built
   * - sign-off of the core with its faults
     - 20 min
     - 12 min 28 s with every core cell and the ten planted faults, the specification's two among them, of which the spec check takes 666 s and the planted faults 81 s (commit e917a3e)

The library plan's lines for the core stage add up to 58 minutes, with a tests line of 4 minutes, which the tests miss at 4 min 58 s, a views line of 3 minutes, which the views step meets at about 45 s without the characterisation, a characterisation line of 12 minutes, which the four logic cells pass at 34 min 49 s, and a sign-off line of 20 minutes, which sign-off meets at 12 min 28 s (commit e917a3e). The stages step (8.4 s) has no line of its own. The steps that are not built yet are budgeted but not measured, so the core stage's fit within 60 minutes on 2 cores is still open (``ci:budget_core`` in the pending list) until each of them is measured the same way.

Full library
------------

The plan runs the core configuration and then a full one, each whole, from the first later cell on. The full configuration repeats every core cell and adds seven more cells, the fillers and a larger block, so the two runs cannot both fit in 60 minutes at the plan's figures (58 minutes for the core alone). This is an open item (``ci:budget_full`` in the pending list). It must be settled before the first later cell is added, either by one configuration that holds every cell, row and fault in place of the two, or by moving the Liberty tables out of CI and re-simulating fixed points there.
