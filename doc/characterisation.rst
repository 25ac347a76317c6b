Characterisation
================

The characteriser (sumvane/characterise) simulates every cell with logic in ngspice and writes one Liberty file per corner, build/views/lib/sumvane_pfscl_CORNER.lib. It simulates the netlist that ``signoff extract`` writes from the drawn layout, in the circuit that sign-off itself simulates, so that the tables agree with the arcs check of ``signoff run``.

Circuit
-------

Each cell and pfscl_bias are extracted under build/characterise/extracted, matched against the schematics of the same build. A deck holds the kit's MOS and rppd models of the corner, the two extracted netlists, benches/bias_loads.spice and the fixture of signoff/core.toml, which the characteriser reads from that file:

.. list-table::
   :header-rows: 1

   * - Element
     - Purpose
   * - XFBIAS VBN VDDF 0 pfscl_bias
     - VBN for the cell, from the drawn bias cell
   * - XFSTACKS VBN VDDF 0 sumvane_stacks count=N
     - the rest of the 32 drive-1 tails of a row segment on VBN: N is 32 less the cell's own tails, counted from the topology (the devices whose role is the tail), so 31 for pfscl_buf_1, 30 for pfscl_xor2_1 and pfscl_dlhq_1 and 28 for pfscl_dfrq_1, as in each cell's fixture in sign-off
   * - VFDD VDDF 0 {vdd}
     - the fixture's own supply, which no figure counts
   * - VDD, VSS
     - the cell's supplies, at vdd and 0 V
   * - one source per input
     - the edge under test, or a side input held at a drive level
   * - CLOAD on each output
     - the table load, and nothing else

VBN is left to the fixture. The options are those of sign-off's transient runs (``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and ``seed=1``), with a tighter step limit. A step is at most a quarter of the input ramp and a fortieth of a time constant of 36 kOhm times the load plus 5 fF. Those limits gave delays and slews within 0.2% of runs with five to ten times finer steps. A run lasts 16 such time constants past the ramp, which is at least 12 time constants of pfscl_buf_1's output (its slew from a 50 ps edge over ln 4) at slow_1p08V_125C, so every output has settled when the run ends. A cell of two stages in series (pfscl_xor2_1) first switches its inner stage, whose node carries about 10 fF whatever the load, so its runs last 8 constants of 36 kOhm times 15 fF longer. A point whose output still moves by 0.2% of its step over the last quarter of its run is run once more, twice as long, and refused if it still moves. In pfscl_xor2_1 that happens where both inputs end low: the inner node of the series pair then discharges through the lower switch for about 12 ns at slow_1p08V_125C and pulls X down by 1.5 mV on the way.

The corners are typ_1p20V_25C and slow_1p08V_125C unless you name others. The Liberty file of fast_1p32V_m40C, which the hold check of the routed block needs, is written with ``--corner fast_1p32V_m40C`` and is not yet part of the build.

Measurement
-----------

An input edge is a straight ramp between the two drive levels, the highest 0 (VDD - 0.85 VDD/3) and the lowest 1 (VDD - 0.05 VDD/3). The Liberty thresholds are shares of a pin's own swing. For an input that is its drive levels, and for an output it is the output's start and end voltage in the same run, because a PFSCL output never reaches 20% or 50% of VDD.

An output and the input that it drives are therefore timed at different voltages, and a PFSCL edge ends more slowly than a ramp, so delays do not add exactly along a path. On a path of seven cells, pfscl_buf_1 and pfscl_xor2_1 in turn with B at 0, 1 and 1 and 5 fF at its end, OpenSTA on the Liberty files gives 10.1% to 10.3% more delay than ngspice on the extracted cells for a rising input and 17.6% to 18.1% more for a falling one, at typ_1p20V_25C and slow_1p08V_125C with input slews of 0.05 and 0.4 ns (make path-sta at commit 2a37afe, outside CI; half the time step moved no ngspice delay by more than 0.4 ps). STA can therefore overstate a path, which can hide a hold violation, so keep a hold margin of at least 18.1% of a data path's delay in STA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - input slew index s
     - 20% to 80% time of the input ramp, so the whole ramp lasts s / 0.6
   * - delay
     - from the input's 50% point to the output's last crossing of 50% between its start and end voltage
   * - output slew
     - time between the output's last 20% and 80% crossings of the same span
   * - pin capacitance
     - charge that the input's source delivers beyond its final current, over the input's swing, at the first slew and load of the table. rise_capacitance and fall_capacitance are the greatest over the side states, and capacitance is the greater of the two
   * - VBN capacitance
     - small-signal capacitance at 1 MHz of a copy of the cell whose VBN is held at the fixture's VBN, in the first input state
   * - leakage
     - static power of each input state at the operating point, from VDD and the input sources, without the fixture's VFDD. cell_leakage_power is the mean of the states
   * - energy
     - energy that VDD delivers from the start of the input edge beyond its final current, less C_load VDD^2 / 2 of the table load. VSS sits at 0 V and delivers none

The supply current of a PFSCL gate hardly moves when it switches, so the energy entries are small and mostly negative, and a falling output's entry is close to -C_load VDD^2 / 2.

pfscl_bias is written with its area, its VBN pin as an output with no function, and its own leakage from an operating point of pfscl_bias alone with nothing on VBN. A logic cell lists VBN as an input pin with the capacitance of its tails, so that OpenROAD never takes pfscl_buf_1 for a buffer.

Arcs
----

The arcs come from the cell's function. Every input that can change an output has an arc to it. Where the sense of the arc is the same in every state of the other inputs (the side states), one plain timing group is written, and each entry is that of the slowest side state. Where the sense changes with the side state, as in pfscl_xor2_1, each side state gets its own timing group with ``when`` and its own sense. internal_power follows the timing groups.

Tables
------

Every table holds 5 input slews by 5 loads.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
     - Reason
   * - input slew (ns)
     - 0.05, 0.15, 0.4, 1.2, 3.2
     - the quickest PFSCL output is about 130 ps (pfscl_buf_1 falling into 1 fF at fast_1p32V_m40C), and the slowest 3.05 ns (pfscl_xor2_1 falling into 20 fF at slow_1p08V_125C with its other input at 1), with about even steps in log between
   * - load (pF)
     - 0.001, 0.0025, 0.005, 0.01, 0.02
     - up to about nine drive-1 inputs of 2.2 fF

Every pin states max_transition 3.2 ns, the top of the slew index. Each output states as max_capacitance the greatest table load at and under which every one of its output slews at that corner stays within 3.2 ns, and a cell whose output is slower than that even at 1 fF is refused. The characteriser refuses a point outside the ranges of the index before it runs anything.

The Verilog models take their specify delays from the Liberty file of the typical corner, at the middle slew and load (0.4 ns and 0.005 pF), with ``if`` conditions for ``when`` arcs.

Runs
----

Each ngspice process serves one cell, one corner, one input edge and one side state, and runs the 25 points of the table one after another with ``alter``, so that the models are loaded once. Each process has its own folder under build/characterise/CORNER/CELL, runs one thread, and the processes run side by side on as many workers as the machine has cores. A further process per cell and corner gives the leakage and the VBN capacitance, and one per corner the leakage of pfscl_bias.

For pfscl_buf_1 a corner takes 50 transient runs in two processes, and the operating points in two more. Pinned to two cores (``taskset -c 0,1``) with two workers, typ_1p20V_25C took 44.0 s and slow_1p08V_125C 41.8 s of characterisation, and 49.5 s and 47.1 s including the two extractions. A cell with two inputs whose arcs change sense, such as pfscl_xor2_1, takes four times the runs of the buffer.

The same netlists give the same Liberty file byte for byte, whatever the number of workers.

Sequential cells
----------------

A cell with a ``storage`` entry in its topology is characterised as a latch or a flip-flop. Its Liberty cell holds the storage group, the delay arcs to Q, and the constraint and pulse-width groups on its inputs. Q has the function ``IQ``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Storage group
     - Delay arcs
     - Constraints and pulse widths
   * - pfscl_dlhq_1
     - ``latch ("IQ", "IQN") { enable : "GATE"; data_in : "D"; }``
     - D to Q (combinational, positive_unate), GATE to Q (rising_edge)
     - setup_falling and hold_falling of D against GATE, min_pulse_width of GATE high
   * - pfscl_dfrq_1
     - ``ff ("IQ", "IQN") { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }``
     - CLK to Q (rising_edge), RESET_B to Q (clear, positive_unate, Q falls only)
     - setup_rising and hold_rising of D, recovery_rising and removal_rising of RESET_B, all against CLK, min_pulse_width of CLK high and low and of RESET_B low

The clock pins (GATE, CLK) state ``clock : true``. The delay tables are the 5 by 5 tables of the combinational cells. Where a delay has more than one side state, the entry is that of the slowest. The clear of pfscl_dfrq_1 is run with CLK at 0 and at 1, with D at 0 in both, because D at 1 shortened the clear delay by 0.2% at most at typ_1p20V_25C.

Races
~~~~~

A run starts from input levels that leave the cell in one state at the operating point (the latch open, or the flip-flop cleared with CLK at 0), then takes a path of edges at the quickest slew, 6 ns apart, to the state before the race. Each ngspice process runs a path once. The path counts only once it has settled: over its last nanosecond no stage output or tail node of the cell may move by more than 5% of the swing, and a path that does is refused with the net and the movement.

Every measured run, each race and each point of a delay table, then starts from the cell at rest in the state that its path left. Its operating point is solved with every stage output pinned through 0.01 S to the voltage at which the path left it, so that every other node takes its DC value. The common sources of the clock pairs (the ST and SS nodes of each latch stage) are among them. After a path they settle far more slowly than the rest of the cell, because a clock switch that is off leaves its node to the hold switch and to leakage. The pins fade out between 0.5 and 1.5 ns, and the measured edges begin at 3.5 ns, once no stage output, tail node or common source has moved by more than 5% of the swing over the last nanosecond. The race is two edges whose order matters. The gap is the time from the first edge's 50% point to the second's, which is the time reference of sign-off's arcs check.

The hold switch of every latch stage (Latch and flip-flop, The latch stage) keeps a cell that is clocked soon after its last edge close to one at rest. tests/test_clock_idle.py clocks pfscl_dfrq_1 (CLK to Q rising) and pfscl_dlhq_1 (GATE to Q falling) 6 ns and 2 us after the last edge of D, at 0.05 ns and 1 fF at both corners. After 6 ns the delays are at most 1.5% shorter than after 2 us and the transitions at most 1.1% shorter, and the tables agree with the runs after 2 us within 0.6%. Against the tables, the runs after 6 ns are up to 2.1% quicker in delay and 1.4% in transition, which a hold margin must cover. The test fails where the two runs differ by more than 5%.

.. list-table::
   :header-rows: 1

   * - Figure
     - First edge, then second edge at the gap
     - Q
   * - setup of D (latch)
     - D, then GATE falling
     - switches to D; delay counted from D
   * - hold of D (latch)
     - GATE falling, then D
     - stands at the old D
   * - setup of D (flip-flop)
     - D, then CLK rising
     - switches to D; delay counted from CLK
   * - hold of D (flip-flop)
     - CLK rising, then D
     - switches to the old D; delay counted from CLK
   * - recovery of RESET_B
     - RESET_B rising, then CLK rising (D at 1)
     - switches to 1; delay counted from CLK
   * - removal of RESET_B
     - CLK rising, then RESET_B rising (D at 1)
     - stands at 0
   * - pulse width
     - the pin's edge, then its return
     - switches; delay counted from the edge that moves Q

Definition
~~~~~~~~~~

Every constraint and pulse width is the least gap at which the race passes. A race passes when all of these hold:

* Q ends within 30% of the swing of its expected level.
* Where Q switches, its delay (to its last crossing of the middle of its swing) is at most 10% longer than at the far gap.
* Where Q stands, it moves towards the other level by at most 10% of the swing more than at the far gap.

A race is judged only once the cell has resolved: over the last nanosecond of the run no stage output or tail node moves by more than 5% of the swing, and every stage output ends within 30% of the swing of a 1 or a 0. The run ends 6 ns after the end of its later edge. A run that has not resolved by then runs again with 12 ns and then with 24 ns after that edge, and a gap at which the cell still has not resolved fails. Q alone does not show whether the cell has resolved: near its removal at slow_1p08V_125C, the master of pfscl_dfrq_1 stays between its levels for nanoseconds after RESET_B rises while Q stands near its 0, and the flip-flop then leaves reset. tests/test_flop_settled.py runs the nine stated removals of pfscl_dfrq_1 at slow_1p08V_125C for 30 ns after RESET_B and checks that Q stands still at its 0.

The far gap lies 3 ns past the top of the bracket. This is a push-out definition: the value is taken where clock-to-Q (or D to Q in the latch) grows by 10% or the value is lost, whichever comes first. Sign-off's arcs check stores the value at the stated gap plus its margin and expects the cell to be disturbed 30% of the value, or 10% of the library's largest delay, short of it. A gap that pushes the delay out by 10% already fails here, so both hold with room to spare.

The search is a bisection of exactly 9 halvings. It first runs the far gap for the reference, then both ends of the bracket. A race that fails at the top of its bracket, or passes at its bottom, stops the characterisation with a message that names the cell, corner, race and slews, because its answer lies outside. So does a far gap at which the cell has not resolved 24 ns after its later edge. The value written is the passing end of the last interval, so it lies at most one step above the limit.

.. list-table::
   :header-rows: 1

   * - Search
     - Bracket (ns)
     - Step after 9 halvings
   * - setup, hold, recovery, removal
     - from -(r1 + r2)/2 - 2.5 to (r1 + r2)/2 + 2.5, with r1 and r2 the two ramps (slew / 0.6)
     - 10 ps at 0.05 ns slews, 31 ps at 3.2 ns
   * - pulse width
     - from 0 to r + 5
     - 10 ps at 0.05 ns, 20 ps at 3.2 ns

A pulse narrower than its ramp is a triangle whose 50% points are still the gap apart.

The constraint tables are 3 by 3 over the related pin's slew (index_1) and the constrained pin's slew (index_2), at 0.05, 0.4 and 3.2 ns, the first, middle and last slew of the delay tables. The pulse-width tables have one index, the pin's slew, at the same three values. Every constraint run drives 1 fF, the least table load, as sign-off's check does. Where a pulse width can store either level (CLK of pfscl_dfrq_1, GATE of pfscl_dlhq_1) or runs in two clock states (RESET_B at CLK 0 and 1), the entry is the longest of them.

Processes
~~~~~~~~~

Each ngspice process serves one cell, one corner and one family (an arc's output edge over the 25 table points, one constraint table, one pulse-width table, or the pin capacitances). It runs in pipe mode (``ngspice -p``) and the characteriser sends it one run at a time: ``alter`` of every input's PWL source, ``tran``, ``wrdata``. The models load once per process, and the bisection picks the next gap from each result. Each process runs one thread (``OMP_NUM_THREADS=1`` and ``set num_threads=1``) with ``seed=1``.

Two settings differ from the combinational runs. The deck sets ``.options gminsteps=0``, because gmin stepping fails on pfscl_bias and costs about 1.5 s of every run, and source stepping reaches the same operating point (VBN within 5 uV). The step limit is the smaller of a quarter of the quickest ramp and 20 ps, which moved clock-to-Q of pfscl_dfrq_1 by 0.1% at most against the limits of the combinational cells, at half the cost.

In the views step of the commit that starts every run from rest, on 8 workers and the extracted netlists, both sequential cells at both corners took 3435 transient runs and 56 min of process time: 476 s (621 runs) for pfscl_dlhq_1 and 1157 s (999 runs) for pfscl_dfrq_1 at typ_1p20V_25C, and 442 s (650 runs) and 1295 s (1165 runs) at slow_1p08V_125C. The constraint and pulse-width searches take 85% of it. A measured run does not hold its path, which each process runs once, and its measured edges begin 3.5 ns after its start, or later where the bracket of a race needs it.

The pin capacitance of each input comes from a rise and a fall at the quickest slew and least load, from rest in a state set at the operating point (the latch open, the flip-flop out of reset with CLK at 0, or, for RESET_B, cleared).

Verilog
~~~~~~~

The model of a sequential cell holds ``reg IQ`` and an ``always`` block (a latch on GATE and D, or a flip-flop on the rising CLK with RESET_B clearing it). Its specify block takes its delays from the typical Liberty file at 0.4 ns and 0.005 pF as for the other cells, and every timing check from the middle entry of its table (slews of 0.4 ns):

.. list-table::
   :header-rows: 1

   * - Liberty
     - Verilog
   * - rising_edge
     - ``(posedge GATE => (Q +: D)) = (rise, fall);``
   * - clear
     - ``(negedge RESET_B => (Q +: 1'b0)) = (fall, fall);``
   * - setup and hold
     - ``$setuphold(negedge GATE, posedge D, setup, hold);``, one per edge of D
   * - recovery and removal
     - ``$recrem(posedge RESET_B, posedge CLK, recovery, removal);``
   * - min_pulse_width
     - ``$width(posedge CLK, width);``

Schematics while the layout is drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m sumvane characterise`` takes only the extracted netlist, and a sequential cell whose netlist is missing stops the step with a message that names the file and the layout step. To try a sequential cell before its layout exists, run:

    python -m sumvane.characterise.development pfscl_dlhq_1 pfscl_dfrq_1 --workers 2

This characterises the schematics under build/views/cells, with pfscl_bias as extracted where it is, and writes Liberty files under build/characterise/development/lib whose header says that they come from schematics. It never writes into lib.

Use
---

Draw and extract first (``make views``), then run:

    python -m sumvane characterise

This characterises every cell of the registry with pfscl_bias at typ_1p20V_25C and slow_1p08V_125C. You can name cells, corners and the number of workers:

    python -m sumvane characterise pfscl_buf_1 --corner fast_1p32V_m40C --workers 2

A Liberty file holds the cells that you name and pfscl_bias. A missing layout, a netlist that cannot be read, an unknown corner, a missing model library, a failed ngspice run, or an output that does not switch or settle stops the step with a message that names it. ``python -m sumvane verilog`` reads build/views/lib/sumvane_pfscl_typ_1p20V_25C.lib and stops when it is missing.
