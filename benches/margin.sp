* pfscl_buf_1 static noise margin and 0-level headroom
VDD VDD 0 {vdd}
XBIAS VBN VDD 0 sumvane_bias_standin

* output levels of a buffer driven at the highest 0 and the lowest 1, each loaded by a buffer
VZERO in0 0 {vdd - 0.85*vdd/3}
VONE in1 0 {vdd - 0.05*vdd/3}
XD0 in0 a0 VBN VDD 0 pfscl_buf_1
XR0 a0 x0 VBN VDD 0 pfscl_buf_1
XD1 in1 a1 VBN VDD 0 pfscl_buf_1
XR1 a1 x1 VBN VDD 0 pfscl_buf_1

* transfer of a buffer swept over two swings below VDD, loaded by a buffer
VSWEEP in 0 {vdd}
XDUT in out VBN VDD 0 pfscl_buf_1
XLOAD out y VBN VDD 0 pfscl_buf_1

.control
* levels from the operating point, kept in const for the sweeps
op
let vsupply = v(VDD)
let zero_level = v(a0)
let one_level = v(a1)
setplot const
let vsupply = op1.vsupply
let swing = vsupply / 3
let vol = op1.zero_level
let voh = op1.one_level
let low = vsupply - 2 * swing
let step = swing / 400
let vil = vsupply
let vih = 0
let peak = 0

* rising and falling sweeps; the worse unity-gain points count
dc VSWEEP $&low $&vsupply $&step
let slope = deriv(v(out))
let steep = slope ge 1
let const.vil = min(const.vil, vecmin(v(in) + 10 * (1 - steep)))
let const.vih = max(const.vih, vecmax(v(in) - 10 * (1 - steep)))
let const.peak = max(const.peak, vecmax(slope))
dc VSWEEP $&vsupply $&low -$&step
let slope = deriv(v(out))
let steep = slope ge 1
let const.vil = min(const.vil, vecmin(v(in) + 10 * (1 - steep)))
let const.vih = max(const.vih, vecmax(v(in) - 10 * (1 - steep)))

* figures
setplot const
let nm_low = vil - vol
let nm_high = voh - vih
let nm_pct = 100 * min(nm_low, nm_high) / swing
let zero_headroom_mv = 1000 * (vsupply - 0.85 * swing - vol)
let one_headroom_mv = 1000 * (voh - vsupply + 0.05 * swing)
print nm_pct zero_headroom_mv one_headroom_mv
print vil vih vol voh peak
.endc
.end
