* pfscl_bias start-up from a supply ramp, swing and recovery from a step of half the fan-out

* supply ramp, with VBN held at VSS until it starts
VDD VDD 0 PWL(0 0 10n 0 1.01u {vdd})
VHOLD hold 0 PWL(0 1 10n 1 11n 0)
BHOLD VBN 0 I=v(VBN)*v(hold)*1m

* bias cell on its own supply current probe
VIBIAS VDD VDDB 0
XBIAS VBN VDDB 0 pfscl_bias

* fan-out of 32 drive-1 stacks in saturation, as a row's gates load VBN: one with its own
* supply probe, 15 always on VBN, and 16 whose tail gates move from VSS onto VBN at 2.2 us
VISTACK VDD VDDS 0
XSTACK OUT VBN VDDS 0 sumvane_stack
XON VBN VDD 0 sumvane_stacks count=15
XSTEP GSTEP VDD 0 sumvane_stacks count=16
VSTEP step 0 PWL(0 0 2.2u 0 2.201u 1)
BOFF GSTEP 0 I=v(GSTEP)*(1-v(step))*10m
BON GSTEP VBN I=v(GSTEP,VBN)*v(step)*10m

.control
* Run 1.19 us between the end of the ramp and the step, so a loop that never
* settles reads a start-up time past the 1000 ns limit
tran 0.5n 3.2u
set wr_singlescale
set wr_vecnames
let vdd = v(VDD)
let replica = v(xbias.r)
let stack = v(OUT)
let vbn = v(VBN)
let control = v(step)
let bias_current = i(VIBIAS)
let stack_current = i(VISTACK)
wrdata bias_waves.txt vdd replica stack vbn control bias_current stack_current
.endc
.end
