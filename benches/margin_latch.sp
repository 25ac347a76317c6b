* pfscl_dlhq_1 and pfscl_dfrq_1 static noise margin of D

.options itl2=400
VDD VDD 0 {vdd}
* VBN from the bias cell, loaded with the other 29 tails of its fan-out
XBIAS VBN VDD 0 pfscl_bias
XTAILS VBN 0 sumvane_tails count=29
.nodeset v(VBN)=0.45

* driving buffer, its input at the highest 0 and then at the lowest 1
VDRIVE in 0 {vdd - 0.85*vdd/3}
XDRIVE in a VBN VDD 0 pfscl_buf_1

* Latch under test, open, and the flip-flop under test, held in reset until its
* own sweeps. Their clock and reset inputs take the levels that the driving
* buffer delivers from sources of their own, which the sweeps below set,
* because taken through a buffer they made the sweeps several times slower.
VSWEEPD sweepd 0 {vdd}
VGATE gate 0 {vdd}
XLATCH sweepd gate q VBN VDD 0 pfscl_dlhq_1
VSWEEPF sweepf 0 {vdd}
VCLK clk 0 {vdd - 0.85*vdd/3}
VRESET reset 0 {vdd - 0.85*vdd/3}
XFLOP clk sweepf reset qf VBN VDD 0 pfscl_dfrq_1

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
let latch_vol = 0
let latch_voh = vsupply
let found = 1

* Sweep D of the latch and of the flip-flop down and up, GATE and RESET_B at
* the delivered 1 and CLK at the delivered 0 (the slave keeps the cleared Q),
* and read Q and the master's Y, which follows D inside the flip-flop
alter VGATE dc = $&const.voh
alter VCLK dc = $&const.vol
alter VRESET dc = $&const.voh
foreach sense -1 1
  if $sense < 0
    dc VSWEEPD $&const.vsupply $&const.low -$&const.step
  else
    dc VSWEEPD $&const.low $&const.vsupply $&const.step
  end
  let steep = deriv(v(q)) ge 1
  let const.vil = min(const.vil, vecmin(v(sweepd) + 10 * (1 - steep)))
  let const.vih = max(const.vih, vecmax(v(sweepd) - 10 * (1 - steep)))
  let const.found = min(const.found, vecmax(steep))

  * the output at the delivered 0 and 1, interpolated on the sweep grid
  let at_zero = 1 - abs(v(sweepd) - const.vol) / const.step
  let at_zero = at_zero * (at_zero gt 0)
  let at_one = 1 - abs(v(sweepd) - const.voh) / const.step
  let at_one = at_one * (at_one gt 0)
  let const.latch_vol = max(const.latch_vol, mean(at_zero * v(q)) / mean(at_zero))
  let const.latch_voh = min(const.latch_voh, mean(at_one * v(q)) / mean(at_one))
end
foreach sense -1 1
  if $sense < 0
    dc VSWEEPF $&const.vsupply $&const.low -$&const.step
  else
    dc VSWEEPF $&const.low $&const.vsupply $&const.step
  end
  let steep = deriv(v(xflop.m_3)) ge 1
  let const.vil = min(const.vil, vecmin(v(sweepf) + 10 * (1 - steep)))
  let const.vih = max(const.vih, vecmax(v(sweepf) - 10 * (1 - steep)))
  let const.found = min(const.found, vecmax(steep))
  let at_zero = 1 - abs(v(sweepf) - const.vol) / const.step
  let at_zero = at_zero * (at_zero gt 0)
  let at_one = 1 - abs(v(sweepf) - const.voh) / const.step
  let at_one = at_one * (at_one gt 0)
  let const.latch_vol = max(const.latch_vol, mean(at_zero * v(xflop.m_3)) / mean(at_zero))
  let const.latch_voh = min(const.latch_voh, mean(at_one * v(xflop.m_3)) / mean(at_one))
end

* A sweep in which a cell never reaches unity gain leaves it without a margin
setplot const
if found < 1
  echo Error: a sweep never reaches unity gain and leaves the noise margin undefined
  quit 1
end

* The 0 and 1 that the D inputs see are the driving buffer's, and the levels that
* the latch and the flip-flop deliver count against the other cells' inputs too
let worst_vol = max(vol, latch_vol)
let worst_voh = min(voh, latch_voh)
let nm_pct = 100 * min(vil - worst_vol, worst_voh - vih) / swing
print nm_pct
print vil vih vol voh latch_vol latch_voh worst_vol worst_voh
.endc
.end
