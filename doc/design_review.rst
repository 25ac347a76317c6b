Design review
=============

The library plan was reviewed before design work began, and again after it changed. Each finding below is a failing case, the way it was shown, the change made to the plan because of it, and the test or run that now covers it. Most findings failed in ngspice on the kit's models. Findings 3, 6 and 8 were shown by reading the flow, the CI budget and OpenSTA, and were not simulated. A finding whose test or run is not built yet is marked pending, and the same gap stands as a row in the project's pending list (signoff/pending), which CI prints on every run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 8 24 24

   * - #
     - Failing case
     - Shown by
     - Severity
     - Fix
     - Covered by
   * - 1
     - A large centre transistor M3 moves the rising trip point of the input towards VDD. At tt with W_N = 0.9 um, M3 at four times W_N leaves 0.026 V of high-side margin, and at eight times W_N an input at 1.15 V does not switch the cell.
     - Simulated in ngspice on the kit's models.
     - high
     - M3 is sized by a design step of its own, between the least width that holds the low-input state and the greatest width that keeps the noise margin at every corner.
     - Unit tests of the M3 step (tests/test_design.py), and the lower bound at slow_1p08V_125C against DC sweeps read in Python (tests/test_design_sims.py). The M3 window of the design report at all four corners on the schematic. The noise_margin row (margin.nm_pct, at least 20% of the swing) on the extracted netlist at every corner in the core sign-off run, with the margin bench (benches/margin.sp).
   * - 2
     - A single-ended buffer driving four PFSCL inputs swings its supply current by 50% to 62% of its mean, so a 20% ripple limit cannot be met.
     - Simulated in ngspice on the kit's models, in three independent runs.
     - high
     - The binding row compares the peak-to-peak supply current with the kit cell of the same function under the same load and edges (at most 0.10). The 20% figure stays as a stretch row.
     - Pending: rows supply.ripple_ratio and supply.ripple_pct have no supply bench yet.
   * - 3
     - The block flow puts kit buffers on PFSCL nets during clock-tree synthesis and repair. A kit buffer reads both PFSCL levels as 1, so the clock stops, while DRC and LVS of the routed block still pass.
     - Read from the flow's clock-tree synthesis and repair steps, which insert sg13g2_buf_1, and the switching point of that cell; not simulated.
     - high
     - Every PFSCL net and VBN is dont_touch, no tree or repair buffering is done on them, the PFSCL clock is built from pfscl_buf cells, and a project check reads the routed netlist for level domains.
     - Pending: the routed block and its level-domain check are not built yet.
   * - 4
     - Three steering levels lose their levels at ss, 1.08 V and 125 C (a 0 at VDD - 0.275 V and a 1 at VDD - 0.052 V).
     - Simulated in ngspice on the kit's models.
     - high
     - No cell stacks more than two steering levels above its tail. Set and reset steer at an existing level, and the bias replica copies the two-level stack.
     - The tail of pfscl_buf_1 is sized for 0.1 V above saturation in a two-level stack at ss, 1.08 V and -40 C (design report, tail step). The replica of pfscl_bias is that two-level stack, and the bias_swing row (bias.swing_error_pct, at most 10% either way) measured -0.17%, -0.27%, -0.13% and -0.22% at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C and slow_1p08V_m40C on the extracted netlist, on the replica and on a separate two-level stack driven by VBN, in the sign-off run of commit f415e14 (bias design note). Every stage of every cell has at most two steering levels above its tail, which tests/test_latch.py counts on the topologies (and counts three on a planted third level). The latch stages of pfscl_dlhq_1 and pfscl_dfrq_1 steer the clock at the first level and data, storage and the flip-flop's clear at the second (doc/latch.rst), and logic of both cells passed at typ_1p20V_25C and slow_1p08V_125C on the extracted netlists in the sign-off run of the commit that adds them to the Liberty files (issue 5).
   * - 5
     - Checks drove inputs with the full swing while outputs were held to looser windows, so a two-level stage passed at full drive and failed at the worst accepted levels.
     - Simulated in ngspice on the kit's models.
     - high
     - V_SWING = VDD / 3. Outputs must reach VDD - 0.85 x VDD / 3 (highest 0) and VDD - 0.05 x VDD / 3 (lowest 1), and every input is driven at exactly those levels.
     - The levels of the core sign-off configuration. The design report drives the M3 bounds at these levels. Logic of pfscl_buf_1 at slow_1p08V_m40C passes in the core sign-off run on the extracted netlist with these levels. The noise_margin row (margin.nm_pct, at least 20%) drives the buffer under test from a second pfscl_buf_1 on the VBN of pfscl_bias, so the levels close, and measured 35.9%, 32.8%, 38.0% and 34.2% of the swing at the four corners in the sign-off run of commit f415e14. Pending: logic and arcs at the corners that need the Liberty files, and every other cell.
   * - 6
     - The CI budget came to 79 minutes on 2 cores before the critical-charge search and the constraints were counted.
     - Added up from the plan's CI budget table; not simulated.
     - high
     - The model load is paid once per cell, corner and arc family, constraint tables are 3 by 3, critical charge runs in CI at the typical corner with searches of at most 8 steps, and each step is measured on 2 cores.
     - The CI budget report (doc/ci_budget.rst) with the figures of the first landing.
   * - 7
     - At 20 uA a latch in hold flips at 3.1 fC and 4.2 fC against 8.7 fC and 12.5 fC for sg13g2_dlhq_1.
     - Simulated in ngspice on the kit's models.
     - medium
     - Storage stages get a larger tail or added storage-node capacitance, chosen by the hardening study. The binding row covers storage nodes against the kit cell.
     - The first value for the storage stages of pfscl_dlhq_1 and pfscl_dfrq_1 is a capacitor of 1 um2 on each storage node, which raised the least storage-node capacitance of the latch from 4.37 to 8.64 fF and the estimate C_node x V_SWING / 2 + I_SS x tau_f from 1.89 to 2.74 fC at typ_1p20V_25C (make latch-node, schematic; doc/latch.rst). Pending: the critical-charge bench and the hardening study, which measure the storage nodes against the kit's latch and choose between the candidates.
   * - 8
     - OpenSTA keeps one slew threshold pair per library, so a converter cannot mix the CMOS and PFSCL pairs.
     - Read from OpenSTA, which keeps one slew threshold pair per library; not simulated.
     - medium
     - Each converter has a Liberty file of its own with the PFSCL slew pair on both sides.
     - Pending: the converters are later cells.
   * - 9
     - The PMOS loads sit near saturation at a drop of V_SWING. Equation 36 fitted in deep triode gives L_P = 0.30 um, which carries only 13.6 uA at 0.4 V.
     - Simulated in ngspice on the kit's models.
     - medium
     - R_P is fitted as the large-signal resistance at a drop of V_SWING, the load must carry 1.3 x I_SS in saturation, and the tail current is reported at every corner.
     - The fit report (doc/devices.rst) and its unit test against an ngspice operating point. The load headroom table of the design report at every corner, whose unit test (tests/test_design.py) takes a case 0.1% either side of 1.3 x I_SS. With its gate on VSS the load misses 1.3 x I_SS at the typical and both slow corners whatever its size, so the figure stands in the pending list (design:load_headroom), and its cost to the 0 level is judged by the mismatch step and the zero_level_mismatch row.

Findings of the review of the changed plan
------------------------------------------

One reviewer with no part in the change read the requirements and the whole plan after the mismatch step, storage hardening and the routed block were added, and ran the mismatch cases in ngspice on the kit's models. The routed-block changes, a strike on VBN and the stability of the bias loop were not reached in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 8 24 24

   * - #
     - Failing case
     - Shown by
     - Severity
     - Fix
     - Covered by
   * - 10
     - Area alone cannot hold the 0 level at slow_1p08V_m40C. With loads of 0.45/0.585 um and a tail of 2.05/1.41 um the mean 0 is 0.748 V against a highest 0 of 0.774 V (1.20 sigma over 30 seeds, 1.28 over 90), and aiming the swing 5% or 10% high made it worse.
     - Simulated in ngspice on the kit's models, with the earlier stand-in bias (a mirror of the replica load's current).
     - high
     - The mismatch step runs at every corner, and the mean is moved at the cold slow corner, not only the sigma. A corner that still misses is listed with its figure.
     - The mismatch step takes VBN from pfscl_bias and adds the bias cell's share in quadrature (findings 19 to 21). In its runs at commits dbafe19 and 6e1b384 (make size, Mismatch step) it passed at every corner with loads of 0.600/0.780 um, a tail of 4.595/2.000 um and two replica stacks, at 3.56 bounds of sigma under the highest 0 at slow_1p08V_m40C and 4.54 or more at the others (200 samples a corner on the schematics, other seeds than the search). In the run at 6e1b384, which judges the phase margin of each candidate drawn and extracted at 14 tails (finding 22), one stack at the same sizes leaves 58.3 degrees, under 60, and four stacks at loads x3.0625 and a tail x1.75 leave 60.5 degrees but miss the search at 2.91 bounds. In an earlier run whose loop deck loaded VBN with tails on VSS (commit 54224b7), one stack passed the search at 3.02 and missed the final check on other seeds at 2.97. The zero_level_mismatch row judges the extracted netlist at every corner in the core sign-off run, with VBN from pfscl_bias.
   * - 11
     - Thirty fixed seeds cannot resolve 3 sigma. Three sets of 30 seeds at one size gave 3.41, 4.30 and 3.97 sigma of headroom, and the upper end of the 95% interval of sigma from 30 samples is 1.34 times the estimate.
     - Simulated in ngspice on the kit's models.
     - medium
     - The design step judges the upper end of the 95% interval of sigma from at least 200 seeds.
     - The mismatch step (sumvane/design/mismatch.py) and its unit tests (tests/test_mismatch.py): the bound against chi-square tables at 30 and 200 samples, a sample set whose plain sigma passes while its bound fails, a headroom 0.1% either side of three bounds, and 199 samples refused. The batched samples of the step against 100 one-sample ngspice runs on other seeds.
   * - 12
     - The mismatch bench left out the real bias loop. Its stand-in forced the replica with a source and copied it through an ideal mirror, so the amplifier's offset and the divider's mismatch, which move every gate on one VBN together, were not in the sigma.
     - Worked out from the kit's mismatch parameters for an assumed 1/0.5 um input pair (about 7.8 mV of offset, 3 sigma of 23 mV); not simulated with a built amplifier.
     - medium
     - The margin bench takes VBN from the library's fixture, which becomes pfscl_bias.
     - The levels bench (benches/levels.sp), which holds the margin bench's circuit up to its operating points, and the sign-off fixture of every cell take VBN from pfscl_bias, so its amplifier's offset and its divider's mismatch are in every sample of the zero_level_mismatch row. In the sign-off run of commit 4672237 the row passed at every corner with 100 samples, with 7.7 mV at slow_1p08V_m40C, and eight other draws of 100 there gave 3.4 to 17.0 mV (bias design note, Mismatch). The design procedure's mismatch step now samples pfscl_bias too (findings 19 to 21).
   * - 13
     - The critical-charge search could not score the hardening candidates. Eight halvings of a 22 fC bracket do not reach 0.05 fC, interlocked storage never flips on one node, and a single-node strike carries no geometry.
     - The step count worked out (22 fC over 2 to the 8th is 0.086 fC). The review does not record how the other two parts were shown.
     - medium
     - Bracket by doubling to a stated ceiling, bisect to a tolerance, report a bound where nothing flips, and strike close node pairs together.
     - Pending: the critical-charge bench is not built yet.

Findings of the review of the bias replica change
-------------------------------------------------

One reviewer with no part in the change read the requirements, the plan and the repair that builds the replica of unit stacks, and ran pfscl_bias with a replica of four unit stacks in ngspice on the schematics. The replica did not hurt the loop, and with every device mismatched the 0 headroom at slow_1p08V_m40C had a sigma of 19.6 mV over 200 samples, 16.3 mV of it the gate's own devices and 9.5 mV the bias cell's.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 8 24 24

   * - #
     - Failing case
     - Shown by
     - Severity
     - Fix
     - Covered by
   * - 19
     - The quadrature check cannot catch a factor of 2. Switching a device's mismatch off changes the draws, so a run with every device mismatched and the split runs are unpaired, and two sigmas of 200 such samples agree only within 0.85 to 1.18 at 95%. A sum with half the true bias share (17.0 against 19.6 mV) passes.
     - Simulated in ngspice on the kit's models.
     - medium
     - The bias share is also computed as the 0 level's slope in VBN times the spread of VBN sampled on the bias cell alone, a second method that resolves a factor of 2.
     - The mismatch step (make size) refuses a design whose two ways to the bias share differ by more than 30% at slow_1p08V_m40C. In its run at commit dbafe19 the share was 11.56 mV sampled and 11.41 mV as -9.15 V/V times a VBN sigma of 1.248 mV, a ratio of 1.013, and within 1.015 at the other corners (Mismatch step, Bias share). The unit tests take 40 samples there against a slope from two further operating points 10 mV apart, and refuse shares 1.31 and 0.69 times the product while passing 1.29 and 0.71.
   * - 20
     - The real bias in every sample deck breaks the CI budget. A deck of 25 samples with pfscl_bias mismatched takes about 50 s against 2.15 s with the stand-in, because every deck falls back on gmin stepping, and the step's 4,800 samples would take about 80 min on 2 cores.
     - Timed in ngspice.
     - high
     - The ladder search, its final samples and the split run outside CI (make size) and commit the sizes and the step's report as generated files, naming the commit they ran on. CI rebuilds the cells from those sizes, checks that the fit and the equations still give the sizes the search started from, and judges the result in sign-off with 100 samples on the extracted netlists.
     - make size took 411 s of search and final check on 8 cores at commit dbafe19, with one bias cell per ngspice process (about 0.6 s of one core a sample). The views step rebuilds from design/sizes.toml and stops when the starting sizes or the centre width move (unit tests with a moved load length, a moved switch width and another centre window). Its time and the whole CI on 2 cores are in the CI budget report.
   * - 21
     - Sizing only the amplifier's input pair leaves most of its offset. At slow_1p08V_m40C the pair gives 3.6 mV of the 0 headroom's spread, the NMOS output mirror 3.7 mV and the PMOS mirrors 3.0 mV, so the pair carries 36% of the amplifier's variance.
     - Simulated in ngspice on the kit's models.
     - low
     - The limit is on the amplifier's whole input-referred offset, pair and mirrors together, with the phase margin at the least fan-out as the mirrors' bound.
     - The mismatch step samples the pair and both mirrors together and holds their variance to a fifth of the gate's own at slow_1p08V_m40C, scaling the mirrors in area until it does, and refuses mirrors that leave under 60 degrees of phase margin at the least fan-out at any corner (14 tails, on the drawn and extracted candidate since finding 22). In the run at commit dbafe19 the amplifier gave 6.26 mV against 15.8 mV of the gate's own, 0.157 of its variance, at the default mirrors, and the split by bias group gave 11.3 mV for the replica of two stacks, 3.2 mV for the pair, 5.0 mV for the mirrors and 1.4 mV for the divider (Mismatch step, Amplifier and Split by group). The least phase margin was 62.3 degrees at slow_1p08V_m40C with 12 tails on the schematic, with every tail on VBN in saturation, and is 62.4 degrees with 14 tails on the drawn cell (Bias loop gain, finding 22).

Findings of the review of the bias cell as drawn
------------------------------------------------

The loop deck of the views step was run in ngspice with the capacitance that the extracted pfscl_bias gives each net of the loop, lumped to ground (commit 405a552).

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 8 24 24

   * - #
     - Failing case
     - Shown by
     - Severity
     - Fix
     - Covered by
   * - 22
     - The wiring of the drawn bias cell lowers the phase margin at the cold slow corner under 60 degrees. The loop was judged on the schematic only, where it gave 62.3 degrees at slow_1p08V_m40C with 12 tails. The extracted capacitance (R 18.1 fF, DB 9.5 fF, NM 8.3 fF, REF 8.1 fF, DA 2.5 fF, TO 1.6 fF, VBN 41.7 fF) lowers it to 58.4 degrees when lumped to ground, and the loop broken in the extracted netlist gives 59.9 degrees. In the loop broken in the extracted netlist the other corners lose 1.0 to 1.3 degrees at 12 tails and keep 69.0 degrees or more.
     - Simulated in ngspice on the kit's models, on the netlist that ``signoff extract`` writes.
     - medium
     - The loop report and the build's 60 degree stop judge the drawn cell: the views step extracts pfscl_bias and breaks the loop in the extracted netlist. The mismatch step draws and extracts each candidate before it judges its phase margin. The least fan-out is raised from 12 to 14 tails, which costs no area or current, where 8 MCAP fingers would widen the cell by 16.3 um and smaller PMOS mirrors would raise the amplifier's offset (bias design note, Fan-out). The bias bench and the sign-off fixture load VBN with two-level stacks in saturation, as a row does.
     - The loop report of the views step at commit 4a93f6f (Bias loop gain): 62.4 degrees at slow_1p08V_m40C with 14 tails, the least of every corner and both fan-outs. make size at commit 6e1b384 kept the sizes, with 62.4 degrees for two stacks at loads x4 and 58.3 for one (Mismatch step, Amplifier). The unit tests compare the report with the schematic carrying each net's extracted capacitance (61.0 degrees, within 2), show that ten times the capacitance on R lowers both, and stop the loop step on a missing or garbled netlist (tests/test_loop_drawn.py). The bias rows passed at every corner with the row's load in the sign-off run of commit 4a93f6f, with start-up times of 15 to 256 ns (bias design note, Bench).

Findings in the Liberty files
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 23
     - Flip-flop runs at slow_1p08V_125C began 2 ns after their path edges, before Q and the recovery of RESET_B had settled, so tables erred by up to 22%.
     - Path edges 6 ns apart, and a run that still moves is refused.
     - tests/test_flop_settled.py
   * - 24
     - Races were judged 4 ns after their last edge, while the flip-flop's master could still be undecided, so four removals at slow_1p08V_125C were short.
     - Judged once every stage output is a level and still.
     - tests/test_flop_settled.py
   * - 25
     - After 100 ns or more with the clock at 0, clock-to-Q was up to 11% longer than the tables, because leakage pulled the tracking pair's common source down.
     - A hold switch on that node, and every run from rest.
     - tests/test_clock_idle.py
   * - 26
     - Delays do not add along a path: OpenSTA gave up to 18.1% more than ngspice on seven pfscl_buf_1 and pfscl_xor2_1 cells, which can hide hold violations.
     - Hold margin stated in the characterisation guide, Measurement.
     - make path-sta, outside CI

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
     - Thirty fixed-seed mismatch samples of pfscl_buf_1 at the typical corner with the design's sizes of that time (loads 0.150/0.195 um, tail 1.455/1.0 um) and a stand-in bias apart from the cell's, input at the highest 0. The output 0 level had a mean of 0.786 V and a sigma of 47.7 mV against a limit of 0.860 V, so the mean was 1.55 sigma inside the window, and 2 of the 30 samples missed it.
     - Met at every corner. The mismatch step (make size, Mismatch step) sizes the loads, the tail and the replica of pfscl_bias (loads 0.600/0.780 um, tail 4.595/2.000 um, two unit stacks) on 200 samples a corner, with the bias cell's share added in quadrature. The zero_level_mismatch row runs the levels bench (benches/levels.sp) on the extracted netlist with 100 samples at each corner, with VBN from pfscl_bias. In the sign-off run of commit 4672237 (bias design note, Mismatch), the 0 headroom had a mean of 72.3, 63.6, 78.6 and 76.4 mV and a sigma of 15.4, 15.9, 14.5 and 22.9 mV at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C and slow_1p08V_m40C, so the least mean less 3 sigma was 7.7 mV at slow_1p08V_m40C, and the row passed. Eight other draws of 100 samples there gave 3.4 to 17.0 mV. The noise_margin row passed in the same run, at 32.8% of the swing at slow_1p08V_125C and more at the other corners.
   * - 2
     - A strike on VBN or in the bias amplifier takes the tail current from every gate of a row segment, and each latch then settles at random. No row judges a strike in pfscl_bias.
     - Not run. pfscl_bias is built, but the critical-charge bench and the latch it strikes are not.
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
