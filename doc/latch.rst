Latch and flip-flop
===================

pfscl_dlhq_1 is a D latch that is open while GATE is 1, and pfscl_dfrq_1 is a D flip-flop that
takes D on the rising edge of CLK and is cleared while RESET_B is 0. Both are built from the
library's own stages, on the tails that every PFSCL gate uses, and both keep to two steering levels
above any tail.

Ports
-----

=============  ========  ==========================================================
cell           pin       function
=============  ========  ==========================================================
pfscl_dlhq_1   D         data, taken while GATE is 1
pfscl_dlhq_1   GATE      opens the latch at 1, closes it at 0
pfscl_dlhq_1   Q         the stored value
pfscl_dfrq_1   CLK       the rising edge takes D
pfscl_dfrq_1   D         data
pfscl_dfrq_1   RESET_B   clears Q while 0, whatever CLK does
pfscl_dfrq_1   Q         the stored value
both           VBN       bias of every tail, from pfscl_bias
both           VDD, VSS  supply
=============  ========  ==========================================================

The latch stage
---------------

A latch stage has one tail. Above it a clock pair steers the tail current either to the tracking
pair or to the storage pair. The tracking pair is the fundamental stage: the input switch pulls YN
and the centre switch, with its gate on YN, pulls the output Y, so Y follows the data while the
latch is open. The storage pair is two switches cross-coupled between Y and YN, so that whichever
node is low keeps the other high once the current is steered to them. The clock pair is the first
steering level and the tracking and storage switches are the second. Finding 4 of the design
review showed that a third level loses its levels at slow_1p08V_125C, so no cell here has one.

A hold switch, also at the second level, runs from Y to the tracking pair's common source ST, with
its gate on the clock that closes the latch. While the latch is closed with its input and YN both
at 0, no other switch on ST has its gate at 1, and finding 25 of the design review showed that
leakage through the clock switch that is off then pulls ST down for hundreds of nanoseconds, so
that the next opening takes up to 11% longer than one soon after the last edge. The hold switch
keeps ST about a threshold below its gate while the latch is closed, and a cell clocked 6 ns after
its last edge is then at most 1.5% quicker than one clocked after 2 us (Characterisation, Races).
While the latch is open its gate is at 0 and it is all but off, so it leaves the levels of Y alone. The storage pair's common
source SS needs no such switch, because one of its two gates, Y or YN, is always at 1.

Every clock input is single-ended, as every PFSCL signal is. The cell makes the complement of GATE
or CLK in a fundamental stage of its own, whose two outputs drive the two sides of each clock pair,
so that both sides cross at the same time.

pfscl_dlhq_1 is that clock stage and one latch stage. Its devices are listed by role in the
schematic (cells/pfscl_dlhq_1.spice), which is written from the topology in sumvane/cells.

The flip-flop
-------------

pfscl_dfrq_1 has four stages on four tails: the clock stage, a stage that makes the active-high
clear R from RESET_B, the master, open while CLK is 0, and the slave, open while CLK is 1. The
master holds Y = D and passes its YN to the slave, so the slave's YN is D again and is the output Q.

The clear must force Q low whatever the clock does, and it must steer current at one of the two
existing levels. A switch in parallel on the second level can only pull a node low where it sits
beside switches that pull the same node, as the inputs of a NOR stage do, so R is placed as
follows:

* In the slave, R pulls YN (that is Q) on both sides, beside the input switch while the slave is
  open and beside the storage switch while it is closed.
* In the master, R pulls Y on the storage side only, which leaves the master holding a 0 while CLK
  is 1. A switch beside the master's tracking pair would share the current with the input switch
  and leave both nodes half-way.

While CLK is 0 the master follows D during a clear, which does no harm because the slave is
closed and holds the cleared Q. When RESET_B returns to 1 while CLK is 1, the open slave shows the
master's cleared value, so Q stays 0 until the next rising edge, as the flip-flop's Liberty
function states.

Sizes
-----

The stages take the fundamental stage's sizes from the design procedure. In the latch stages the
clock pair is STACK_SCALE times W_N, as the series pair of the XOR's second stage is, the input,
storage and clear switches are W_N, and the centre switch is the fundamental stage's. The hold
switch is 0.15 um wide, the kit's least width, and 0.5 um long, so that it adds only 0.075 um2 of
gate to the clock that closes the latch.

Storage nodes
-------------

The restoring current of a PFSCL node is capped at its tail current. Finding 7 of the design review
measured a latch on a 20 uA tail flipping at 3.1 fC against 8.7 fC for the kit's sg13g2_dlhq_1, so
a storage stage must get either a larger tail or more capacitance on its storage nodes. The first
value chosen here is a capacitor on each storage node, an sg13_lv_nmos of W = L = 1.0 um with its
gate on the node and its channel on the stage's tail node, so that the tail stays the logic stage's
and the cell keeps the row's tail and load fingers. A larger tail needs wider loads and switches of
two fingers in the 3.78 um row.

You can estimate the critical charge of a storage node by C_node x V_SWING / 2 + I_SS x tau_f,
with tau_f = 50 ps as in the hardening bench. The node capacitance below was measured on the
latch's schematic in hold at typ_1p20V_25C (make latch-node, which draws a 10 uA step for 5 ps
out of the node and divides the charge by the voltage step), with the tail current that the bias
sets at that corner (20.25 uA, design report).

=====================================  ==========================  ================
storage nodes                          least C_node of Q and YN    estimate
=====================================  ==========================  ================
as built, capacitor channel on S       8.91 fF                     2.79 fC
no capacitor                           4.68 fF                     1.95 fC
capacitor channel on VSS               17.1 fF                     4.44 fC
=====================================  ==========================  ================

The capacitor as built is therefore expected to raise the critical charge from about 2.0 fC to
about 2.8 fC. With its channel on VSS the same capacitor adds 12.4 fF, 80% of the oxide
capacitance of 1 um2 (15.4 fF for the 2.24 nm oxide of the kit's model), as expected in inversion,
while on the tail node it adds only about 4.2 fF because the tail node moves with the strike. The channel on VSS costs a VSS column beside
each capacitor inside the tail and more delay, which the hardening study weighs.

The estimate is a lower bound that the simulated critical charge has so far exceeded: finding 7 measured 3.1 fC on a 20 uA latch where the estimate without
a capacitor gives 2.0 fC. The critical-charge bench and the hardening study will measure the
capacitor, its channel on VSS, a larger storage tail and interlocked storage, and replace this
first value by the best of them.

Timing and power
----------------

The table below gives figures of the Liberty files (lib/sumvane_pfscl_CORNER.lib) at the quickest input slew (0.05 ns) and the least load (1 fF), characterised on the extracted netlists, beside the area and static power. The kit's figures are from its own Liberty files.

=========================  ===================  ==================  ===================  ==================
figure                     pfscl_dlhq_1, typ    pfscl_dlhq_1, slow  pfscl_dfrq_1, typ    pfscl_dfrq_1, slow
=========================  ===================  ==================  ===================  ==================
clock to Q, rise / fall    0.956 / 1.124 ns     1.469 / 1.720 ns    1.270 / 1.655 ns     1.967 / 2.659 ns
D to Q, rise / fall        0.494 / 0.633 ns     0.733 / 0.980 ns
RESET_B to Q                                                        1.829 ns             2.801 ns
setup, D rise / fall       0.272 / 0.505 ns     0.383 / 0.817 ns    0.353 / 1.766 ns     0.646 / 2.493 ns
hold, D rise / fall        0.151 / 0.111 ns     0.272 / 0.161 ns    0.676 / 0.081 ns     1.160 / 0.202 ns
recovery / removal                                                  -0.172 / 0.858 ns    -0.202 / 1.393 ns
static power               48.9 uW              24.9 uW             98.0 uW              49.9 uW
area                       159.7 um2                                332.0 um2
=========================  ===================  ==================  ===================  ==================

The kit's sg13g2_dlhq_1 covers 30.8 um2 and sg13g2_dfrbpq_1 49.0 um2, with a static power of 0.37 nW and 0.51 nW at typ_1p20V_25C. The PFSCL cells draw their tail currents whether they switch or not. Their clock-to-Q is five to nine times the delay of pfscl_buf_1 at the same point (0.18 ns at typ_1p20V_25C), through the clock stage and the latch stage, whose storage nodes carry their capacitors and most of the cell's extracted wiring (47.6 fF for pfscl_dlhq_1 and 123.6 fF for pfscl_dfrq_1, pex figure of the drawn checks), much of it Metal2 between the stages. The master's YN (MN), which runs to the slave on Metal2 beside R, carries 29.7 fF in the characteriser's extracted netlist, the most of any signal net of the flip-flop, so a falling D takes longest to pass the master, and its setup is the flip-flop's longest constraint. The hold of 0.68 ns for a rising D of the flip-flop at typ_1p20V_25C comes from the clock stage, because the master stays open until the complement of CLK has fallen. A negative recovery means that RESET_B may rise up to that long after CLK at the quickest slews, and Q still takes D at that edge.

Layout
------

Both cells are drawn by the layout generator on the row template. Rule H4 of the hardening rules
keeps the drain diffusions of the two storage nodes of every latch stage at least 1.0 um apart, so
that one strike cannot reach both.
