Design review
=============

The library plan was reviewed before design work began. Each finding below is a case that failed in ngspice on the kit's models, the change made to the plan because of it, and the test or run that now covers it. A finding whose test or run is not built yet is marked pending, and the same gap stands as a row in the project's pending list (signoff/pending), which CI prints on every run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A large centre transistor M3 moves the rising trip point of the input towards VDD. At tt with W_N = 0.9 um, M3 at four times W_N leaves 0.026 V of high-side margin, and at eight times W_N an input at 1.15 V does not switch the cell.
     - high
     - M3 is sized by a design step of its own, between the least width that holds the low-input state and the greatest width that keeps the noise margin at every corner.
     - Unit tests of the M3 step (tests/test_design.py), and the bound at slow_1p08V_m40C against two independent operating points (tests/test_design_sims.py). The M3 window of the design report, simulated at all four corners on the schematic (0.890 um to 1.440 um, M3 = 1.130 um). The noise-margin row margin.nm_pct is pending (no margin bench yet).
   * - 2
     - A single-ended buffer driving four PFSCL inputs swings its supply current by 50% to 62% of its mean, so a 20% ripple limit cannot be met.
     - high
     - The binding row compares the peak-to-peak supply current with the kit cell of the same function under the same load and edges (at most 0.10). The 20% figure stays as a stretch row.
     - Pending: rows supply.ripple_ratio and supply.ripple_pct have no supply bench yet.
   * - 3
     - The block flow puts kit buffers on PFSCL nets during clock-tree synthesis and repair. A kit buffer reads both PFSCL levels as 1, so the clock stops, while DRC and LVS of the routed block still pass.
     - high
     - Every PFSCL net and VBN is dont_touch, no tree or repair buffering is done on them, the PFSCL clock is built from pfscl_buf cells, and a project check reads the routed netlist for level domains.
     - Pending: the routed block and its level-domain check are not built yet.
   * - 4
     - Three steering levels lose their levels at ss, 1.08 V and 125 C (a 0 at VDD - 0.275 V and a 1 at VDD - 0.052 V).
     - high
     - No cell stacks more than two steering levels above its tail. Set and reset steer at an existing level, and the bias replica copies the two-level stack.
     - The tail of pfscl_buf_1 is sized for 0.1 V above saturation in a two-level stack at ss, 1.08 V and -40 C (design report, tail step). Pending: bias.swing_error_pct and the flip-flops' logic at the slow corner.
   * - 5
     - Checks drove inputs with the full swing while outputs were held to looser windows, so a two-level stage passed at full drive and failed at the worst accepted levels.
     - high
     - V_SWING = VDD / 3. Outputs must reach VDD - 0.85 x VDD / 3 (highest 0) and VDD - 0.05 x VDD / 3 (lowest 1), and every input is driven at exactly those levels.
     - The levels of the core sign-off configuration. The design report drives the M3 bounds at these levels. Logic of pfscl_buf_1 at slow_1p08V_m40C passes in the core sign-off run on the extracted netlist with these levels. Pending: logic and arcs at the corners that need the Liberty files, and every other cell.
   * - 6
     - The CI budget came to 79 minutes on 2 cores before the critical-charge search and the constraints were counted.
     - high
     - The model load is paid once per cell, corner and arc family, constraint tables are 3 by 3, critical charge runs in CI at the typical corner with searches of at most 8 steps, and each step is measured on 2 cores.
     - The CI budget report (doc/ci_budget.rst) with the figures of the first landing.
   * - 7
     - At 20 uA a latch in hold flips at 3.1 fC and 4.2 fC against 8.7 fC and 12.5 fC for sg13g2_dlhq_1.
     - medium
     - Storage stages get a larger tail or added storage-node capacitance, chosen by the hardening study. The binding row covers storage nodes against the kit cell.
     - Pending: the latch, the flip-flop and the critical-charge bench are not built yet.
   * - 8
     - OpenSTA keeps one slew threshold pair per library, so a converter cannot mix the CMOS and PFSCL pairs.
     - medium
     - Each converter has a Liberty file of its own with the PFSCL slew pair on both sides.
     - Pending: the converters are later cells.
   * - 9
     - The PMOS loads sit near saturation at a drop of V_SWING. Equation 36 fitted in deep triode gives L_P = 0.30 um, which carries only 13.6 uA at 0.4 V.
     - medium
     - R_P is fitted as the large-signal resistance at a drop of V_SWING, the load must carry 1.3 x I_SS in saturation, and the tail current is reported at every corner.
     - The fit report (doc/devices.rst), its unit test against an ngspice operating point, and the refusal test of the design procedure (tests/test_design.py).

Cases of the second review
--------------------------

A second review read the plan and the specification without simulating. Each case below held for the plan. The configuration row that now stands for it is named, and where the part is not built yet, the row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Case
     - Shortest run that shows it
     - State
   * - 1
     - Every corner is global, so the bias replica and each gate are identical in simulation, and the 0 level has little room for mismatch. The swing row alone reads only the replica.
     - Thirty fixed-seed mismatch samples of pfscl_buf_1 at the typical corner with the design's sizes and its stand-in bias devices apart from the cell's, input at the highest 0 (benches/zero_level_mismatch.py, seeds 1 to 30). The output 0 level has a mean of 0.786 V and a sigma of 47.7 mV against a limit of 0.860 V, so the mean is 1.55 sigma inside the window, and 2 of the 30 samples miss it (0.863 V at worst). The 1 level holds in every sample (1.197 V at worst).
     - Still open. The project row zero_level_mismatch (three sigma of headroom under the highest 0, 30 samples) is pending until the margin bench exists and the loads, tails and switches are sized to a stated sigma.
   * - 2
     - A strike on VBN or in the bias amplifier takes the tail current from every gate of a row segment, and each latch then settles at random. No row judges a strike in pfscl_bias.
     - Not run, because pfscl_bias is not built yet.
     - Not built yet. The project row qcrit_bias requires that no strike on a pfscl_bias node below the kit flip-flop's critical charge flips a latch on its VBN, at the least and greatest fan-out. It is pending.
   * - 3
     - The storage row takes only storage nodes, while a strike on the internal clock or reset complement can steer the tail and overwrite the latch at a smaller charge.
     - Not run, because the latch is not built yet.
     - Not built yet. The project row qcrit_sequential takes the least charge on any internal node that changes the stored value, with D equal and opposite to Q, for the PFSCL and the kit cells. It is pending.
   * - 4
     - The CI budget of the plan is spent on the core cells, so the full configuration would not fit in 60 minutes.
     - The CI budget report measures each step of the core run on 2 cores.
     - Still open. The budget report gives the measured core figures and the projection for the full library. The full configuration does not exist yet.
   * - 5
     - Hold is assigned to the fast corner, but delay and constraint tables are made only at the typical and slow corners.
     - Not run, because no Liberty file is built yet.
     - Not built yet. The core configuration now names a Liberty file at fast_1p32V_m40C as well, so liberty, arcs and logic judge that corner once the characteriser exists. The routed block's hold check at the fast corner is part of the block, which is pending.
