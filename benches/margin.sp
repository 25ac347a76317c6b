* pfscl_buf_1 and pfscl_xor2_1 static noise margin

* Give Newton more iterations at each sweep point, because the buffer's transfer
* jumps at its trip points, where the default count falls back to gmin stepping
.options itl2=400
VDD VDD 0 {vdd}
* VBN from the bias cell, loaded with the other 30 tails of its fan-out. With the
* third buffer and the two XOR copies below it carries 37 tails, more than the 32
* that one bias cell serves, but VBN draws no DC current, so no level moves.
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

* second driving buffer, which holds the XOR's other input at a delivered level
VHOLD hold 0 {vdd - 0.85*vdd/3}
XHOLD hold held VBN VDD 0 pfscl_buf_1

* XOR under test, swept on A in one copy and on B in the other
VSWEEPA sweepa 0 {vdd}
XXORA sweepa held xa VBN VDD 0 pfscl_xor2_1
VSWEEPB sweepb 0 {vdd}
XXORB held sweepb xb VBN VDD 0 pfscl_xor2_1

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
let zero_drive = vsupply - 0.85 * swing
let one_drive = op1.one_drive
let xor_vil = vsupply
let xor_vih = 0
let xor_vol = 0
let xor_voh = vsupply
let found = 1
let held_one = 0

* rising and falling sweeps; the worse unity-gain points count
dc VSWEEP $&low $&vsupply $&step
let slope = deriv(v(out))
let steep = slope ge 1
let const.vil = min(const.vil, vecmin(v(sweep) + 10 * (1 - steep)))
let const.vih = max(const.vih, vecmax(v(sweep) - 10 * (1 - steep)))
let const.peak = max(const.peak, vecmax(slope))
let const.found = min(const.found, vecmax(steep))
dc VSWEEP $&vsupply $&low -$&step
let slope = deriv(v(out))
let steep = slope ge 1
let const.vil = min(const.vil, vecmin(v(sweep) + 10 * (1 - steep)))
let const.vih = max(const.vih, vecmax(v(sweep) - 10 * (1 - steep)))
let const.found = min(const.found, vecmax(steep))

* Sweep each XOR input down and up with the other input at 0 and then at 1. The
* slope counts in magnitude, because the XOR inverts while its other input is 1.
* Each input has a source of its own, so that no sweep point has to solve two
* cells at their trip points at once, where Newton and gmin stepping can fail.
foreach level $&zero_drive $&one_drive
  alter VHOLD dc = $level
  let const.held_one = $level gt const.vsupply - 0.5 * const.swing
  foreach input a b
    foreach sense -1 1
      if $sense < 0
        dc VSWEEP$input $&vsupply $&low -$&step
      else
        dc VSWEEP$input $&low $&vsupply $&step
      end
      let steep = abs(deriv(v(x$input))) ge 1
      let const.xor_vil = min(const.xor_vil, vecmin(v(sweep$input) + 10 * (1 - steep)))
      let const.xor_vih = max(const.xor_vih, vecmax(v(sweep$input) - 10 * (1 - steep)))
      let const.found = min(const.found, vecmax(steep))

      * Read the output at the delivered 0 and 1 on the swept input by linear
      * interpolation on the sweep grid, because an operating point of its own
      * starts from zero and, with the bias loop, can need source stepping or fail.
      let at_zero = 1 - abs(v(sweep$input) - const.vol) / const.step
      let at_zero = at_zero * (at_zero gt 0)
      let at_one = 1 - abs(v(sweep$input) - const.voh) / const.step
      let at_one = at_one * (at_one gt 0)
      let from_zero = mean(at_zero * v(x$input)) / mean(at_zero)
      let from_one = mean(at_one * v(x$input)) / mean(at_one)
      let const.xor_vol = max(const.xor_vol, const.held_one * from_one + (1 - const.held_one) * from_zero)
      let const.xor_voh = min(const.xor_voh, const.held_one * from_zero + (1 - const.held_one) * from_one)
    end
  end
end

* A sweep in which a cell never reaches unity gain leaves it without a margin
setplot const
if found < 1
  echo Error: a sweep never reaches unity gain and leaves the noise margin undefined
  quit 1
end

* figures, over the levels of every driver and the unity-gain points of both cells
let worst_vol = max(vol, xor_vol)
let worst_voh = min(voh, xor_voh)
let worst_vil = min(vil, xor_vil)
let worst_vih = max(vih, xor_vih)
let buf_nm_pct = 100 * min(vil - worst_vol, worst_voh - vih) / swing
let xor_nm_pct = 100 * min(xor_vil - worst_vol, worst_voh - xor_vih) / swing
let nm_pct = min(buf_nm_pct, xor_nm_pct)
print nm_pct
print vil vih vol voh peak
print xor_vil xor_vih xor_vol xor_voh
print worst_vil worst_vih worst_vol worst_voh
print buf_nm_pct xor_nm_pct
.endc
.end
