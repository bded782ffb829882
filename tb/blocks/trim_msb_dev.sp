MSB trim transfer, servo and drift
.param kstep=0

* SUPPLIES AND PINS
VVDD VDD 0 {vdd}
VVREF VREF 0 DC {vref} PWL(0 {vref} 20u {vref} 20.1u {vref+kstep*0.05} 60u {vref+kstep*0.05})
VVCMF VCMF 0 {vcm}
VMSB MSB 0 {vcm}
XB IBO IBT IBM VDD 0 bias
VSO LO IBO 0
XLO LO LO VDD VDD sg13_hv_pmos w=5u l=1u
VST LT IBT 0
XLT LT LT VDD VDD sg13_hv_pmos w=5u l=1u

* UNIT READBACK
VRU RU 0 1
XRU RU 0 0 rppd w=3u l=180u b=0
BTK TK 0 V=temper

* CODE DECODE
VCODE CODE 0 8
B0 TMSB0 0 V = {vdd}*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
B1 TMSB1 0 V = {vdd}*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
B2 TMSB2 0 V = {vdd}*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
B3 TMSB3 0 V = {vdd}*(floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))

XT TMSB0 TMSB1 TMSB2 TMSB3 MSB VREF VCMF IBM XS XS VDD 0 trim_msb

.control
set num_threads=1
optran 1 1 1 100n 2m 0

* CORNER TRANSFER
* The current into MSB is (code - 8) I_s. One LSB of the MSB weight is 1 V
* over 1024 units, taken from the readback at this corner.
dc vcode 0 15 1
let lsb = -i(vru)[0]/1024
let out = i(vmsb)/lsb
let step_lsb = (out[15] - out[0])/15
let adj = out[1,15] - out[0,14]
let adj_max_lsb = vecmax(adj)
let adj_min_lsb = vecmin(adj)
let step_na = 1e9*step_lsb*lsb
let lsb_na = 1e9*lsb
let code8_lsb = out[8]
let range_low_lsb = out[0]
let range_high_lsb = out[15]
let servo_err_mv = 1e3*(v(xs)[8] - v(vref)[8])
print step_na lsb_na step_lsb adj_max_lsb adj_min_lsb code8_lsb range_low_lsb range_high_lsb servo_err_mv
set step_corner = "$&step_lsb"

* SERVO STEP
* VREF moves by 50 mV at 20 us, and the servo node X must follow it.
alterparam kstep=1
reset
alter vcode dc=15
tran 20n 60u 0 20n
meas tran vx_before find v(xs) at=19.9u
meas tran vx_after find v(xs) at=59.9u
meas tran vx_peak max v(xs) from=20u to=60u
let delta = vx_after - vx_before
let overshoot_pct = 100*(vx_peak - vx_after)/delta
let late = (abs(v(xs) - vx_after) gt 0.01*abs(delta))*(time gt 20u)
let settle_us = 1e6*(vecmax(late*time) - 20.1u)
print overshoot_pct settle_us
alterparam kstep=0

* 27 C AND 3.3 V, SAME PROCESS
alterparam vdd=3.3
alterparam vcm=1.65
alterparam vref=2.65
reset
option temp=27
dc vcode 0 15 1
let lsb = -i(vru)[0]/1024
let out = i(vmsb)/lsb
let step27_lsb = (out[15] - out[0])/15
let temp27 = v(tk)[0]
let drift_pct = 100*($step_corner/step27_lsb - 1)
print step27_lsb temp27 drift_pct
.endc
.end
