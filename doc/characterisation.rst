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
   * - XFSTACKS VBN VDDF 0 sumvane_stacks count=31
     - the other 31 drive-1 tails of a full row segment on VBN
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

Use
---

Draw and extract first (``make views``), then run:

    python -m sumvane characterise

This characterises every cell of the registry with pfscl_bias at typ_1p20V_25C and slow_1p08V_125C. You can name cells, corners and the number of workers:

    python -m sumvane characterise pfscl_buf_1 --corner fast_1p32V_m40C --workers 2

A Liberty file holds the cells that you name and pfscl_bias. A missing layout, a netlist that cannot be read, an unknown corner, a missing model library, a failed ngspice run, or an output that does not switch or settle stops the step with a message that names it. ``python -m sumvane verilog`` reads build/views/lib/sumvane_pfscl_typ_1p20V_25C.lib and stops when it is missing.
