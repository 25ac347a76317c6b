* pfscl_dlhq_1 storage-node capacitance in hold, typ_1p20V_25C

* Run by make latch-node, which sets PDK_ROOT, CELL, NODE and the level DATA that the latch stores
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 25
.param vdd=1.2
.param lo={vdd - 0.85*vdd/3} hi={vdd - 0.05*vdd/3}
.options klu method=gear
.include "build/characterise/extracted/pfscl_bias.spice"
.include "benches/bias_loads.spice"
.include "CELL"

* VBN from the bias cell with the rest of its 32 tails
XFBIAS VBN VDDF 0 pfscl_bias
XFSTACKS VBN VDDF 0 sumvane_stacks count=30
VFDD VDDF 0 {vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0

* the latch takes D while GATE is 1 and holds it from 2 ns
XL D G Q VBN VDD VSS pfscl_dlhq_1
VD D 0 {DATA}
VG G 0 PWL(0 {hi} 2n {hi} 2.1n {lo})

* A 10 uA step for 5 ps at 6 ns moves the node by a few mV. Over so short a
* step the 20 kOhm load restores under 3% of the charge, so C = Q / dV.
IPROBE NODE 0 PWL(0 0 6n 0 6.0001n 10u 6.0051n 10u 6.0052n 0)
.control
tran 1p 6.006n 5.99n 1p
meas tran before find v(NODE) at=6n
meas tran after find v(NODE) at=6.0051n
let farads = 10e-6 * 5e-12 / (before - after)
echo "node NODE data DATA level $&before capacitance $&farads F"
quit
.endc
.end
