Bias generator
==============

pfscl_bias generates VBN, the gate voltage of every tail on its row segment. It holds a replica of the deepest stack in the library one swing below VDD, so the swing of every gate on the same VBN follows VDD / 3 over process, supply and temperature while the tail current moves. The cell has the ports VBN (output, on the VBN rail), VDD and VSS, and no logic.

Circuit
-------

The replica is the two-level stack of the fundamental stage at the sizes of the design procedure: a PMOS load (MRL) with its gate on VSS, two NMOS switches (MRU, MRW) whose gates are on VDD, and a tail (MRT) on VBN. Its output R is compared with REF, which an rppd divider of three equal bars (RDT, RDM, RDB) sets at two thirds of VDD, one swing below VDD. The amplifier drives VBN until R equals REF, so the replica carries exactly the current that puts V_SWING across its load.

The amplifier is a symmetric operational transconductance amplifier. The NMOS pair (MIA on REF, MIB on R) shares the node TO and the tail MOT, which is one finger of the gates' tail on VBN, so the amplifier's current tracks I_SS. PMOS diodes (MPA, MPB) take the pair's drain currents, and their copies (MPC, MPD) feed an NMOS mirror (MNM, MNO) and the output. The mirror is sized for the current density of the gates' tail, so its diode NM sits within about 10 mV of VBN. The drains of every matched pair then sit at the same voltage, and the systematic offset stays under about 0.5 mV at every corner. A five-transistor amplifier was tried first and left out, because its output (VBN, near 0.45 V) and its mirror's diode (0.35 V to 0.70 V) sit at different voltages, and the resulting offset moved the swing by several percent at the cold corners.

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
   * - MRL
     - replica load
     - as the gates' loads
     - as the gates' loads
   * - MRU, MRW
     - replica switches, held on
     - as the gates' input switch
     - 1
   * - MRT
     - replica tail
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
     - 1.0 / 2.0
     - 1
   * - MNM, MNO
     - NMOS output mirror
     - 0.4 / 2.0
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
     - 4

The sizes of the bias cell's own devices are in sumvane/cells/bias.py (BiasSizes). The replica's devices follow the design procedure's stage sizes (design report), so a change of the gates' sizes moves the replica with them.

The divider bars are 0.5 um wide, the least width of rppd. At 260 Ohm per square each bar is about 19.7 kOhm, so the divider draws about 20 uA at 1.20 V. REF depends only on the ratio of the bars, so the sheet resistance of the corner does not move it. The input pair is long (4 um) so that its gate-source voltage keeps TO low enough for the pair and the amplifier's tail to stay in saturation with the pair's common mode at two thirds of VDD. Its area (4 um2 each) keeps the random offset small, which moves every gate on the same VBN together.

Fan-out
-------

One bias cell serves 8 to 32 drive-1 tails (a drive-2 tail counts twice) on up to 800 um of VBN rail. The gates of the tails are part of the VBN capacitance and so of the dominant pole. With fewer than 8 tails the phase margin falls below 60 degrees at the cold slow corner. The VBN rail carries no DC current, so its resistance (Metal1, 0.30 um wide) adds no offset, and along 800 um its RC time constant is well under a nanosecond.

The sign-off fixture of every PFSCL cell instantiates pfscl_bias with the gate load of 31 more drive-1 tails (sumvane_tails in benches/bias_loads.spice), so every cell is judged at the greatest fan-out.

Loop
----

The loop is broken at the gate of the replica tail for its small-signal analysis. The dominant pole sits at VBN, where the output resistance of the amplifier (MPD in parallel with MNO) meets MCAP and the gates of the fan-out. The second pole comes from the mirror nodes DA, DB and NM, each loaded by two PMOS or NMOS gates. The NMOS mirror path also gives a zero at about twice the frequency of the NM pole, the usual doublet of a mirror path in parallel with a direct path. The gate-drain capacitance of the replica tail gives a right-half-plane zero at gm / C_gd, far above the unity-gain frequency. The report "Bias loop gain" gives the loop gain, unity-gain frequency, phase margin and pole positions at every corner and at the least and greatest fan-out.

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
