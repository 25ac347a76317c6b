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
storage and clear switches are W_N, and the centre switch is the fundamental stage's.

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
as built, capacitor channel on S       8.64 fF                     2.74 fC
no capacitor                           4.37 fF                     1.89 fC
capacitor channel on VSS               16.8 fF                     4.37 fC
=====================================  ==========================  ================

The capacitor as built is therefore expected to raise the critical charge from about 1.9 fC to
about 2.7 fC. With its channel on VSS the same capacitor adds 12.4 fF, 80% of the oxide
capacitance of 1 um2 (15.4 fF for the 2.24 nm oxide of the kit's model), as expected in inversion,
while on the tail node it adds only about 4.3 fF because the tail node moves with the strike. The channel on VSS costs a VSS column beside
each capacitor inside the tail and more delay, which the hardening study weighs.

The estimate is a lower bound that the simulated critical charge has so far exceeded: finding 7 measured 3.1 fC on a 20 uA latch where the estimate without
a capacitor gives 1.9 fC. The critical-charge bench and the hardening study will measure the
capacitor, its channel on VSS, a larger storage tail and interlocked storage, and replace this
first value by the best of them.

Timing and power
----------------

The table below gives figures of the Liberty files (lib/sumvane_pfscl_CORNER.lib) at the quickest input slew (0.05 ns) and the least load (1 fF), characterised on the extracted netlists, beside the area and static power. The kit's figures are from its own Liberty files.

=========================  ===================  ==================  ===================  ==================
figure                     pfscl_dlhq_1, typ    pfscl_dlhq_1, slow  pfscl_dfrq_1, typ    pfscl_dfrq_1, slow
=========================  ===================  ==================  ===================  ==================
clock to Q, rise / fall    0.853 / 1.162 ns     1.305 / 1.818 ns    1.152 / 1.457 ns     1.783 / 2.311 ns
D to Q, rise / fall        0.500 / 0.631 ns     0.738 / 0.981 ns
RESET_B to Q                                                        1.866 ns             2.907 ns
setup, D rise / fall       0.444 / 0.333 ns     0.656 / 0.545 ns    0.202 / 1.181 ns     0.383 / 1.796 ns
hold, D rise / fall        0.172 / 0.111 ns     0.283 / 0.192 ns    0.636 / 0.010 ns     1.060 / 0.091 ns
recovery / removal                                                  0.636 / 0.747 ns     1.150 / 1.211 ns
static power               48.9 uW              24.9 uW             98.0 uW              49.9 uW
area                       154.2 um2                                321.1 um2
=========================  ===================  ==================  ===================  ==================

The kit's sg13g2_dlhq_1 covers 30.8 um2 and sg13g2_dfrbpq_1 49.0 um2, with a static power of 0.37 nW and 0.51 nW at typ_1p20V_25C. The PFSCL cells draw their tail currents whether they switch or not. Their clock-to-Q is four to eight times the delay of pfscl_buf_1 at the same point (0.18 ns at typ_1p20V_25C), through the clock stage and the latch stage, whose storage nodes carry their capacitors and most of the cell's extracted wiring (44.4 fF for pfscl_dlhq_1 and 112.8 fF for pfscl_dfrq_1, pex figure of the drawn checks), much of it Metal2 between the stages. The hold of 0.64 ns for a rising D of the flip-flop at typ_1p20V_25C comes from the clock stage, because the master stays open until the complement of CLK has fallen.

Layout
------

Both cells are drawn by the layout generator on the row template. Rule H4 of the hardening rules
keeps the drain diffusions of the two storage nodes of every latch stage at least 1.0 um apart, so
that one strike cannot reach both.
