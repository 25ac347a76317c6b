Bias generator
==============

pfscl_bias generates VBN, the gate voltage of every tail on its row segment. It holds a replica of the deepest stack in the library one swing below VDD, so the swing of every gate on the same VBN follows VDD / 3 over process, supply and temperature while the tail current moves. The cell has the ports VBN (output, on the VBN rail), VDD and VSS, and no logic.

Circuit
-------

The replica is k unit stacks of the fundamental stage in parallel, at the sizes of the design procedure. Stack i holds a PMOS load (MRLi) with its gate on VSS, two NMOS switches (MRUi, MRWi) whose gates are on VDD, and a tail (MRTi) on VBN, with inner nets Mi and Ti of its own, and the k outputs are joined on R. Each stack is drawn like a gate's own devices, so the replica's mismatch falls by the square root of k at k times its current. The mismatch step chooses k (Mismatch step), and design/sizes.toml holds it. R is compared with REF, which an rppd divider of three equal bars (RDT, RDM, RDB) sets at two thirds of VDD, one swing below VDD. The amplifier drives VBN until R equals REF, so the replica carries exactly the current that puts V_SWING across its loads.

The amplifier is a symmetric operational transconductance amplifier. The NMOS pair (MIA on REF, MIB on R) shares the node TO and the tail MOT, which is one finger of the gates' tail on VBN, so the amplifier's current tracks I_SS. PMOS diodes (MPA, MPB) take the pair's drain currents, and their copies (MPC, MPD) feed an NMOS mirror (MNM, MNO) and the output. The mirror runs near the current density of the gates' tail, so its diode NM sits a few tens of millivolts below VBN. The drains of every matched pair then sit close together, and the systematic offset moves the swing by less than 0.3% at every corner (bias bench, below). A five-transistor amplifier was left out, because its output (VBN, near 0.45 V) and its mirror's diode sit at different voltages, which gives a systematic offset that changes from corner to corner.

The loop has a second equilibrium with no current. With VBN at VSS the replica and the amplifier's tail are off, and nothing pulls VBN up. The start-up branch leaves that state. A long PMOS (MSP) pulls SU up, and while VBN is below the threshold of MSS, SU stays near VDD and MSK charges VBN from VDD. Once VBN carries current, MSS holds SU within about 30 mV of VSS, so MSK has a negative gate-source voltage and is off in normal operation.

MCAP, an NMOS whose gate is VBN and whose other terminals are on VSS, sets the dominant pole together with the gates of the fan-out, and filters supply and strike noise on VBN.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L (um)
     - Fingers
   * - MRL1 to MRLk
     - replica loads
     - as the gates' loads
     - as the gates' loads
   * - MRU1 to MRUk, MRW1 to MRWk
     - replica switches, held on
     - as the gates' input switch
     - 1
   * - MRT1 to MRTk
     - replica tails
     - as the gates' tail
     - as the gates' tail
   * - RDT, RDM, RDB
     - divider, rppd
     - 0.5 / 38.0 each
     - 1
   * - MIA, MIB
     - input pair
     - 1.0 / 4.0
     - 1
   * - MPA, MPB, MPC, MPD
     - PMOS diodes and copies
     - 1.0 / 2.0 at the least, set by the mismatch step
     - 1
   * - MNM, MNO
     - NMOS output mirror
     - 0.8 / 4.0 at the least, set by the mismatch step
     - 1
   * - MOT
     - amplifier tail
     - one tail finger / tail length
     - 1
   * - MSP
     - start-up pull-up
     - 0.15 / 5.0
     - 1
   * - MSS, MSK
     - start-up sense and kick
     - 0.5 / 0.5
     - 1
   * - MCAP
     - VBN capacitor
     - 8.0 / 5.0
     - 5

The defaults of the bias cell's own devices are in sumvane/cells/bias.py (BiasSizes), and the sizes that the library is built with are in design/sizes.toml. The mismatch step sets k and scales both mirrors in area at their W/L until the amplifier's whole input-referred offset, pair and mirrors together, adds no more than a fifth of the gate's own variance at slow_1p08V_m40C. The replica's devices follow the design procedure's stage sizes (design report), so a change of the gates' sizes moves the replica with them.

The divider bars are 0.5 um wide, the least width of rppd. At 260 Ohm per square each bar is about 19.7 kOhm, so the divider draws about 20 uA at 1.20 V. REF depends only on the ratio of the bars, so the sheet resistance of the corner does not move it. The input pair is long (4 um) so that its gate-source voltage keeps TO low enough for the pair and the amplifier's tail to stay in saturation with the pair's common mode at two thirds of VDD. Its area (4 um2 each) keeps the random offset small.

The random offset of the amplifier and the mismatch of the divider move every gate on the same VBN together, so they add to the spread of the 0 level. The NMOS output mirror (MNM, MNO) adds the most, because its transconductance is close to the pair's, and it is drawn at 0.8 / 4.0 um for that reason. The same ratio at 0.4 / 2.0 um gave twice the offset. A larger mirror costs phase margin, because the mirror node NM carries the second pole.

Fan-out
-------

One bias cell serves 14 to 32 drive-1 tails (a drive-2 tail counts twice) on up to 800 um of VBN rail. The gates of the tails are part of the VBN capacitance and so of the dominant pole, so the phase margin falls with the fan-out. The VBN rail carries no DC current, so its resistance (Metal1, 0.30 um wide) adds no offset, and along 800 um its RC time constant is well under a nanosecond.

The least fan-out was 12 tails while the loop was judged on the schematic, where it gave 62.3 degrees at slow_1p08V_m40C. The drawn cell gives 59.9 degrees there, because the extracted wiring loads the replica's output R (18.1 fF, half of it coupling to the start-up node SU), the mirror nodes DA, DB and NM (2.5, 9.5 and 8.3 fF) and REF and TO, which slows the second pole more than the 41.7 fF on VBN slows the first. The least fan-out was raised to 14 tails, which gives 62.4 degrees and costs neither area nor current. The other changes that were measured cost more, each at slow_1p08V_m40C with 12 tails on the schematic with the extracted capacitance of each net lumped to VSS (58.4 degrees as drawn): MCAP in 8 fingers in place of 5 gives 62.7 degrees but widens the cell from 149.76 to 166.08 um, and PMOS mirrors of 0.75/1.5 um give 63.3 degrees but raise the amplifier's offset, which the mismatch step holds to a fifth of the gate's own variance. A longer input pair lowers the unity-gain frequency and the second pole together and gained under a degree (59.1 degrees at 6 um). These runs were made on the extracted netlist of the views step at commit 405a552, whose sizes are those of today.

The sign-off fixture of every PFSCL cell instantiates pfscl_bias with 31 more drive-1 tails, each in a two-level stack in saturation (sumvane_stacks in benches/bias_loads.spice), so every cell is judged at the greatest fan-out and with the gate capacitance that a row puts on VBN.

Loop
----

The loop is judged on the drawn cell. The views step extracts pfscl_bias with ``signoff extract``, matched against the schematic of the same build, and breaks the loop in the extracted netlist at the gates of the replica's k tails, so the capacitance of the wiring between every pair of nets is in the loop. Extraction keeps no device names, so the replica's tails are found by their place in the stack (an NMOS finger with its gate on VBN between VSS and a net that a switch held on by VDD also takes), and their fingers must add up to the schematic's k tails. A copy of each replica stack loads VBN in their place. Every tail on VBN in that deck, the fan-out's and the copies', is the tail of a two-level stack in saturation, as the gates' tails are. A tail with its drain and source on VSS has about 40% more gate capacitance (95.1 against 67.1 fF at slow_1p08V_m40C), which lowers the dominant pole and overstates the phase margin. The mismatch step draws and extracts each candidate bias cell in the same way before it judges the candidate's phase margin at the least fan-out.

As a second method, the schematic's loop deck with each named net's total extracted capacitance added to VSS gives 0.6 to 1.5 degrees less than the extracted loop at every corner and at 12 to 16 and 32 tails, and 61.0 against 62.4 degrees at slow_1p08V_m40C with 14 tails (extracted netlist of the views step at commit 405a552, whose layout and sizes are those of today). The coupling capacitors of the extracted netlist are lumped to ground there, including those between two nets that move together, which reads slightly low. The unit tests compare the two at slow_1p08V_m40C and the least fan-out within 2 degrees, and show that the capacitance on R raised tenfold lowers the margin in both by more than 2 degrees (62.4 to 49.8 degrees extracted).

The dominant pole sits at VBN, where the output resistance of the amplifier (MPD in parallel with MNO) meets MCAP and the gates of the fan-out. The second pole comes from the mirror nodes DA, DB and NM, each loaded by two PMOS or NMOS gates. The NMOS mirror path also gives a zero at about twice the frequency of the NM pole, the usual doublet of a mirror path in parallel with a direct path. The gate-drain capacitance of the replica's tails gives a right-half-plane zero at gm / C_gd, far above the unity-gain frequency. The report "Bias loop gain" gives the loop gain, unity-gain frequency, phase margin and pole positions at every corner and at the least and greatest fan-out.

Bench
-----

The bias bench (benches/bias.sp, with its figures computed by benches/bias_figures.py) runs at every corner of the library on the extracted netlist of pfscl_bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - bias.swing_error_pct
     - the worse of the replica's and a separate two-level stack's swing against VDD / 3, in percent
     - bias_swing, -10% to 10%
   * - bias.startup_ns
     - from the end of a 1 us supply ramp, with VBN held at VSS until the ramp starts, until the replica's swing stays within 5% of its settled value
     - bias_startup, at most 1000 ns
   * - bias.overshoot_pct
     - when 16 of the 32 tails are switched onto VBN from VSS, the rise of VBN past its final value after the dip, against the depth of the dip
     - bias_overshoot, at most 20%
   * - bias.tail_ua
     - the current of one drive-1 tail (the separate stack)
     - reported
   * - bias.supply_ua
     - the bias cell's own supply current
     - reported

The figures below come from the sign-off run of commit 4a93f6f (`signoff run signoff/core.toml`), on the extracted netlist of pfscl_bias with two replica stacks, with the fan-out in two-level stacks in saturation (sumvane_stacks).

.. list-table::
   :header-rows: 1

   * - Corner
     - swing_error_pct
     - startup_ns
     - overshoot_pct
     - tail_ua
     - supply_ua
     - VBN (V)
   * - typ_1p20V_25C
     - -0.17
     - 15
     - 0.00
     - 20.2
     - 68.8
     - 0.462
   * - slow_1p08V_125C
     - -0.27
     - 256
     - 0.00
     - 11.4
     - 45.3
     - 0.428
   * - fast_1p32V_m40C
     - -0.12
     - 0
     - 0.00
     - 32.1
     - 99.6
     - 0.465
   * - slow_1p08V_m40C
     - -0.23
     - 39
     - 0.00
     - 16.8
     - 58.6
     - 0.504

With the fan-out as bare tails whose drains sit on VSS (sumvane_tails, 95.1 fF of gate capacitance a tail against 67.1 fF in saturation), the sign-off run of commit 4672237 gave start-up times of 67, 377, 0 and 93 ns at the same corners, an overshoot of 0.04% at slow_1p08V_125C, swing errors 0.01% larger in magnitude, and the same currents and VBN to the printed digits. A row puts less capacitance on VBN than that load did, so the loop starts faster.

The replica's error and the separate stack's error differ by less than 0.002% at every corner, because both copy the same devices with no mismatch between them in a corner run. The bias cell's own current is the tail current of each replica stack, the divider's current (about 20 uA at 1.20 V), the amplifier's (about a third of a tail current) and the start-up pull-up's. With two stacks it is 68.8 uA at the typical corner, which is 10.8% of the 640 uA that 32 tails draw, against 48.6 uA with one stack (sign-off run of commit f415e14).

Note that the step of half the fan-out pulls VBN far down (the 16 new gates start at VSS), so the recovery is limited by the amplifier's current and is overdamped. The overshoot figure therefore says little about the phase margin, which the report "Bias loop gain" gives. At the fast corner the loop follows the 1 us ramp closely enough that the swing is settled when the ramp ends, so the start-up figure is 0 there. The start-up from the zero-current state is shown by the test that removes the kick device MSK and finds the loop stuck with no swing.

Mismatch
--------

The levels bench takes VBN from pfscl_bias, so every mismatch sample of the zero_level_mismatch row carries the amplifier's offset and the divider's mismatch as well as the replica's and the buffer's own. The row takes 100 samples at each corner and judges the mean less 3 sigma of the 0 headroom. The stage and the bias cell are sized for it by the mismatch step (make size, Mismatch step), which adds the bias cell's share to the gate's own in quadrature. In the sign-off run of commit 4672237, with two replica stacks, the 0 headroom was as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean less 3 sigma (mV)
     - Least (mV)
     - Greatest (mV)
     - Skew
   * - typ_1p20V_25C
     - 72.3
     - 15.4
     - 26.1
     - 35.2
     - 115.7
     - +0.28
   * - slow_1p08V_125C
     - 63.6
     - 15.9
     - 15.8
     - 26.6
     - 113.2
     - +0.41
   * - fast_1p32V_m40C
     - 78.6
     - 14.5
     - 35.3
     - 42.6
     - 115.7
     - +0.22
   * - slow_1p08V_m40C
     - 76.4
     - 22.9
     - 7.7
     - 29.1
     - 150.3
     - +0.46

Eight other draws of 100 samples at slow_1p08V_m40C (`signoff sim signoff/core.toml levels` with seeds 777001, 1001, 2002, 3003, 4004, 5005, 6006 and 8008, on the same netlists) gave 7.9, 13.4, 14.0, 15.1, 7.1, 17.0, 12.6 and 3.4 mV, with a sigma of 18.9 to 23.3 mV. With one replica stack and sizes set against an ideal loop (commit 56f5bda), the same row gave 3.2 mV and the first four of those seeds -7.0, -3.5, 1.2 and 1.8 mV. Over the nine draws the figure has a mean of 10.9 mV and a standard deviation of 4.5 mV, so the limit lies 2.4 standard deviations below the mean, and a miss on another draw is possible but rare (about 1% if the figure were normal).

The headroom has a long tail where the 0 sits low (skew +0.2 to +0.8), so sigma from 100 or 200 samples scatters more than it would for a normal distribution. Two sets of 200 samples at loads x3.0625 and a tail x1.75 with four stacks, in the batched decks of the mismatch step of commit 06bce5d, gave 20.4 and 25.4 mV at slow_1p08V_m40C because the second set caught three rare samples of 148 to 158 mV of headroom; twelve seed bases of that deck gave 19.5 to 25.4 mV (skew +0.26 to +0.92, excess kurtosis +0.89 over the 2,400 samples), and a ramped check of the first two sets found every sample on the only solution. The mismatch step therefore judges the upper end of the confidence interval and checks a passing step once more on other seeds.

Layout
------

With two replica stacks the cell is 149.76 um wide (312 sites), against 132.00 um with one, and each further stack adds about 17.8 um, most of it the six 2 um fingers of its tail. It is drawn by sumvane/layout/bias.py. From left to right it holds the three divider bars stacked above each other, the PMOS mirrors with the replica loads in one strip and the start-up pull-up under the ntap, the NMOS strips, the replica's unit stacks in pairs that share their output R, and MCAP in five fingers of 1.6 um. Nets between strips run on Metal2 tracks, and VBN, VDD and VSS come from the rails. It passes drc, lvs, pex, lef, original and abutment in the sign-off run above. The divider bars take about a third of the width. The VBN rail passes over the lowest bar (MID to VSS), which couples VBN into MID.
