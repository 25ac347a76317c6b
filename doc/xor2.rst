pfscl_xor2_1
============

pfscl_xor2_1 gives X = A ^ B from two stages of the fundamental cell, each on a drive-1 tail of its own. Both stages take the stage sizes of the design procedure (design/sizes.toml), so the swing, the tail current and the centre switch are those of pfscl_buf_1.

Circuit
-------

The first stage is the fundamental cell as a NOR2/OR2 gate. A and B drive two switches in parallel on its node YN, which is the net NOR = !(A + B). Its Y node (OR_1) only closes the positive feedback and leaves the cell.

The second stage holds one switch driven by NOR and, in parallel with it, a series pair whose upper switch is driven by A and whose lower switch is driven by B. Its YN is pulled low when NOR is 1 or when A and B are both 1, so it is the output:

   X = !(NOR + A B) = !(!(A + B) + A B) = A ^ B

Its Y node (XNOR_2) is the complement and stays inside the cell.

.. list-table::
   :header-rows: 1

   * - Device
     - Stage
     - Drain, gate, source
     - W/L (um)
   * - MT_1, MT_2
     - both
     - S, VBN, VSS
     - 4.595/2.0, six fingers
   * - M1_1, M2_1
     - nor
     - NOR, A or B, S_1
     - 1.045/0.13
   * - M3_1
     - nor
     - OR_1, NOR, S_1
     - 1.19/0.13
   * - M1_2
     - xor
     - X, NOR, S_2
     - 1.045/0.13
   * - M4_2 (upper), M5_2 (lower)
     - xor
     - X, A, M_2 and M_2, B, S_2
     - 1.465/0.13 each
   * - M3_2
     - xor
     - XNOR_2, X, S_2
     - 1.19/0.13
   * - MR1, MR2 of each stage
     - both
     - YN or Y, VSS, VDD
     - 0.60/0.78, two fingers

The table gives today's sizes. The schematic (cells/pfscl_xor2_1.spice) is written from the topology in sumvane/cells/xor2.py and sumvane/cells/stages.py, whose stage kinds are nor2 and ao21.

What the reference text gives, and what is derived here
-------------------------------------------------------

"Impact of multi threshold transistor in positive feedback source coupled logic (PFSCL) fundamental cell" (Appendix, Design of proposed fundamental cell XOR2 gate) gives the sizing equations of the XOR2 gate and names its PMOS loads Mr1 to Mr4, so the gate is two fundamental cells with two loads each, and all its pull-down transistors take the one width of equation 37. It does not give the wiring of the pull-down networks. The wiring above is derived here from the fundamental cell's function. A PFSCL stage offers its pull-down function at Y and the complement at YN, and every input is single-ended, so an exclusive OR needs the complement of one stage inside the next. The NOR of the first stage supplies it, and the product A B is the one series pair that the second stage needs. That keeps the cell at two steering levels above each tail, the most that the library allows.

The series pair is the one part that the equations do not size. Two switches of W_N in series steer the tail current from the centre switch only at a higher input, and on the schematic at the typical corner the input rising on the pair (A with B at 1) reached unity gain at 1.122 V, a high-side margin of 19.5% of the swing. Each switch of the pair is therefore 1.4 x W_N wide (STACK_SCALE), which put the same input's unity-gain point at 1.062 V (34% margin) at the typical corner and at 0.970 V (29%) at slow_1p08V_125C, against 1.048 V and 0.947 V for a single switch. A wider pair needs a second finger, which the NMOS band cannot hold as one series pair under loads of two fingers. These figures are from DC sweeps of the schematic with VBN from pfscl_bias; the margin bench of sign-off judges the drawn cell at every corner (margin.nm_pct).

The pfscl_bias replica copies a two-level stack of two W_N switches fully on. The pair of pfscl_xor2_1 is wider, so its tail keeps more headroom than the replica's and carries at least the replica's current.

Layout
------

The cell is 36.00 um wide, the two stages side by side, each drawn like the stage of pfscl_buf_1 with its input switches left of the tail, one finger each. Every input switch has its own GatPoly pad and Metal1 pin on the 0.42 um track T1. A and B have their pins in the first stage and are labelled there. NOR leaves the first stage on its YN strap at the stage's left edge, and X is the YN strap of the second stage. Three nets cross between the stages on Metal2 with a Via1 at each end: B on the track of the pins' Via1 row, A one track above and NOR two tracks above, because A's and B's ends lie inside NOR's and B's ends inside A's. A Metal2 wire keeps 0.12 um from the cell's left edge, so two flipped copies still abut.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - A, B
     - Metal1
     - pins on T1 in the first stage
   * - X
     - Metal1
     - the YN strap at the left edge of the second stage
   * - VBN, VDD, VSS
     - Metal1
     - the rails

The LEF that Magic writes gives each pin all the metal of its net, so A and B can be reached anywhere along their Metal2 tracks. The tracks run over the X strap, and X is reached on its own Metal1 right of the end of the NOR track (x above 20.1 um), where no Metal2 lies over it.

Against the kit's cell
----------------------

The figures below are from the Liberty files of the typical corner, the library's as committed with this page (lib/sumvane_pfscl_typ_1p20V_25C.lib) and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at an input slew near 0.15 ns and a load of 1 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - pfscl_xor2_1
     - sg13g2_xor2_1
   * - width (um)
     - 36.00
     - 3.84
   * - slowest delay, rise and fall (ns)
     - 0.70 and 0.83 (A with B at 0, slew 0.15 ns)
     - 0.11 (rise, slew 0.097 ns)
   * - static power
     - 49.3 uW, the two tails
     - 185 pW
   * - input capacitance, A (fF)
     - 5.9
     - 5.7

The cell is slow and large against static CMOS because each stage switches its 20 uA tail through a 20 kOhm load, and the XOR takes two stages in series. Its worth is the constant supply current, which the supply study compares with the kit's cell.

The slowest edge is X falling while the other input is 1, when the series pair takes the tail current from the centre switch of the second stage. At slow_1p08V_125C its slew is 1.2 ns into 1 fF and 3.05 ns into 20 fF, about twice that of X falling through the NOR switch, because the pair is the weaker branch of that stage (see the margin of the input rising on the pair above). The slew index of the Liberty files runs to 3.2 ns to hold it, and at slow_1p08V_125C the cell states a max_capacitance of 10 fF, where every slew of X stays within 3.2 ns (Characterisation, Tables). pfscl_buf_1 states 20 fF at both corners.
