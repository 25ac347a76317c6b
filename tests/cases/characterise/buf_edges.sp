* pfscl_buf_1 schematic: delay and output slew of one rising and one falling input edge by meas

* The test fills in the model lines and the project folder
@MODELS@
.param vdd=1.2
.include "@ROOT@/cells/pfscl_buf_1.spice"
.include "@ROOT@/cells/pfscl_bias.spice"
.include "@ROOT@/benches/bias_loads.spice"

* VBN from the bias cell and 31 more tails on a supply of their own
XFBIAS VBN VDDF 0 pfscl_bias
XFSTACKS VBN VDDF 0 sumvane_stacks count=31
VFDD VDDF 0 1.2

VDD VDD 0 1.2
VSS VSS 0 0
XBUF A X VBN VDD VSS pfscl_buf_1
CX X 0 1f

* 1.5 ns slew (20% to 80%) is a 2.5 ns ramp between 0.86 V and 1.18 V, mid-point 1.02 V
VA A 0 PWL(0 0.86 0.1n 0.86 2.6n 1.18)
.options method=gear reltol=1e-3

.control
* rising input
tran 2p 10n 0 5p
meas tran up_start find v(x) at=0
meas tran up_end find v(x) at=10n
meas tran supply_current find i(VDD) at=0
let up_mid = (up_start + up_end) / 2
let up_low = up_start + 0.2 * (up_end - up_start)
let up_high = up_start + 0.8 * (up_end - up_start)
meas tran in_up when v(a)=1.02 rise=1
meas tran out_up when v(x)=$&up_mid rise=last
meas tran up_20 when v(x)=$&up_low rise=last
meas tran up_80 when v(x)=$&up_high rise=last
let rise_delay_ps = (out_up - in_up) * 1e12
let rise_slew_ps = (up_80 - up_20) * 1e12
print rise_delay_ps rise_slew_ps supply_current

* falling input
alter @VA[pwl] = [ 0 1.18 0.1n 1.18 2.6n 0.86 ]
tran 2p 10n 0 5p
meas tran down_start find v(x) at=0
meas tran down_end find v(x) at=10n
let down_mid = (down_start + down_end) / 2
let down_low = down_start + 0.2 * (down_end - down_start)
let down_high = down_start + 0.8 * (down_end - down_start)
meas tran in_down when v(a)=1.02 fall=1
meas tran out_down when v(x)=$&down_mid fall=last
meas tran down_20 when v(x)=$&down_low fall=last
meas tran down_80 when v(x)=$&down_high fall=last
let fall_delay_ps = (out_down - in_down) * 1e12
let fall_slew_ps = (down_80 - down_20) * 1e12
print fall_delay_ps fall_slew_ps
.endc
.end
