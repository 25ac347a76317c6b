* pfscl_buf_1 static noise margin

* Give Newton more iterations at each sweep point, because the buffer's transfer
* jumps at its trip points, where the default count falls back to gmin stepping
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

* buffer under test, swept over one and a half swings below VDD
VSWEEP sweep 0 {vdd}
XDUT sweep out VBN VDD 0 pfscl_buf_1

.control
* levels that the driving buffer delivers, kept in const for the sweeps
op
let vsupply = v(VDD)
let zero_level = v(a)
let one_drive = vsupply - 0.05 * vsupply / 3
alter VDRIVE dc = $&one_drive
op
let one_level = v(a)
setplot const
let vsupply = op1.vsupply
let swing = vsupply / 3
let vol = op1.zero_level
let voh = op2.one_level
let low = vsupply - 1.5 * swing
let step = swing / 400
let vil = vsupply
let vih = 0
let peak = 0

* rising and falling sweeps; the worse unity-gain points count
dc VSWEEP $&low $&vsupply $&step
let slope = deriv(v(out))
let steep = slope ge 1
let const.vil = min(const.vil, vecmin(v(sweep) + 10 * (1 - steep)))
let const.vih = max(const.vih, vecmax(v(sweep) - 10 * (1 - steep)))
let const.peak = max(const.peak, vecmax(slope))
dc VSWEEP $&vsupply $&low -$&step
let slope = deriv(v(out))
let steep = slope ge 1
let const.vil = min(const.vil, vecmin(v(sweep) + 10 * (1 - steep)))
let const.vih = max(const.vih, vecmax(v(sweep) - 10 * (1 - steep)))

* figures
setplot const
let nm_low = vil - vol
let nm_high = voh - vih
let nm_pct = 100 * min(nm_low, nm_high) / swing
print nm_pct
print vil vih vol voh peak
.endc
.end
