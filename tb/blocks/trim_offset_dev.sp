offset trim transfer, servo and drift
.param kstep=0

* SUPPLIES AND PINS
* TA and TB sit near the opamp mirror nodes (0.87 V and 0.92 V at tt).
VVDD VDD 0 {vdd}
VVREF VREF 0 DC {vref} PWL(0 {vref} 20u {vref} 20.1u {vref+kstep*0.05} 60u {vref+kstep*0.05})
VVCMF VCMF 0 {vcm}
VTA TA 0 0.9
VTB TB 0 0.9
XB IBO IBT IBM VDD 0 bias
VSO LO IBO 0
XLO LO LO VDD VDD sg13_hv_pmos w=5u l=1u
VSM LM IBM 0
XLM LM LM VDD VDD sg13_hv_pmos w=5u l=1u

* UNIT READBACK
VRU RU 0 1
XRU RU 0 0 rppd w=3u l=180u b=0
BTK TK 0 V=temper

* CODE DECODE
VCODE CODE 0 32
B0 TOS0 0 V = {vdd}*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
B1 TOS1 0 V = {vdd}*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
B2 TOS2 0 V = {vdd}*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
B3 TOS3 0 V = {vdd}*(floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
B4 TOS4 0 V = {vdd}*(floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
B5 TOS5 0 V = {vdd}*(floor((v(code)+0.01)/32) - 2*floor((v(code)+0.01)/64))

XT TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TA TB VREF VCMF IBT XS XS VDD 0 trim_offset

.control
set num_threads=1
optran 1 1 1 100n 2m 0

* CORNER TRANSFER
* The differential current into TA and TB is (2 code - 63) I_u.
dc vcode 0 63 1
let ru = -1/i(vru)[0]
let diff = i(vta) - i(vtb)
let iu = (diff[63] - diff[0])/126
let adj = diff[1,63] - diff[0,62]
let iu_na = 1e9*iu
let per_code_na = 2e9*iu
let iu_expected_na = 1e9*(v(vref)[0] - v(vcmf)[0])/(8*ru*47)
let nonuni_pct = 100*vecmax(abs(adj/(2*iu) - 1))
let diff_code0_ua = 1e6*diff[0]
let diff_code32_ua = 1e6*diff[32]
let diff_code63_ua = 1e6*diff[63]
let servo_err_mv = 1e3*(v(xs)[32] - v(vref)[32])
let vcmf_ua = 1e6*i(vvcmf)[32]
print iu_na per_code_na iu_expected_na nonuni_pct diff_code0_ua diff_code32_ua diff_code63_ua servo_err_mv vcmf_ua
set iu_corner = "$&iu"

* SERVO STEP
* VREF moves by 50 mV at 20 us, and the servo node X must follow it.
alterparam kstep=1
reset
alter vcode dc=63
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
dc vcode 0 63 1
let diff = i(vta) - i(vtb)
let iu27 = (diff[63] - diff[0])/126
let iu27_na = 1e9*iu27
let temp27 = v(tk)[0]
let drift_pct = 100*($iu_corner/iu27 - 1)
print iu27_na temp27 drift_pct
.endc
.end
