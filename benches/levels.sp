* pfscl_buf_1 output levels on the bias cell's VBN

* ngspice's gmin and source stepping take their iteration limit from itl2 at an
* operating point too, so keep the margin bench's value to reach the same solution
.options itl2=400
VDD VDD 0 {vdd}
* VBN from the bias cell, loaded with the other 30 tails of its fan-out
XBIAS VBN VDD 0 pfscl_bias
XTAILS VBN 0 sumvane_tails count=30

* Start the operating point near the loop's working state, so that Newton does not
* fall back on a transient from the bias cell's zero-current state
.nodeset v(VBN)=0.45

* driving buffer, its input at the highest 0 and then at the lowest 1
VDRIVE in 0 {vdd - 0.85*vdd/3}
XDRIVE in a VBN VDD 0 pfscl_buf_1

* Keep the margin bench's second buffer, with its input at VDD as at the start of
* its sweeps, so that both benches load VBN alike and draw the same samples
VSWEEP sweep 0 {vdd}
XDUT sweep out VBN VDD 0 pfscl_buf_1

.control
* delivered 0
op
let vsupply = v(VDD)
let zero_level = v(a)
let one_drive = vsupply - 0.05 * vsupply / 3

* delivered 1
alter VDRIVE dc = $&one_drive
op
let one_level = v(a)

* figures
setplot const
let vsupply = op1.vsupply
let swing = vsupply / 3
let vol = op1.zero_level
let voh = op2.one_level
let zero_headroom_mv = 1000 * (vsupply - 0.85 * swing - vol)
let one_headroom_mv = 1000 * (voh - vsupply + 0.05 * swing)
print zero_headroom_mv one_headroom_mv
.endc
.end
