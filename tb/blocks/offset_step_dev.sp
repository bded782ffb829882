offset trim step at OUT, opamp as a follower at code 0
* At code 0 no leg reaches IOUT, so the loop is a follower from VCM and the
* step at OUT equals the input-referred step of the trim.

* SUPPLIES AND PINS
VVDD VDD 0 {vdd}
VVREF VREF 0 {vref}
VVCMF VCMF 0 {vcm}
VVCM VCM 0 {vcm}

* BIAS, OPAMP, LOAD
XB IBO IBT IBM VDD 0 bias
XA VCM OUT OUT OUT TA TB IBO VDD 0 opamp
RL OUT VCM 10k
CL OUT 0 5p
VSM LM IBM 0
XLM LM LM VDD VDD sg13_hv_pmos w=5u l=1u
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

* CORNER
dc vcode 0 63 1
let vo = v(out) - v(vcm)
let step_lsb = (vo[63] - vo[0])/63/0.977e-3
let adj_max_lsb = vecmax(abs(vo[1,63] - vo[0,62]))/0.977e-3
let code32_mv = 1e3*vo[32]
print step_lsb adj_max_lsb code32_mv
set step_corner = "$&step_lsb"

* 27 C AND 3.3 V, SAME PROCESS
alterparam vdd=3.3
alterparam vcm=1.65
alterparam vref=2.65
reset
option temp=27
dc vcode 0 63 1
let vo = v(out) - v(vcm)
let step27_lsb = (vo[63] - vo[0])/63/0.977e-3
let temp27 = v(tk)[0]
let drift_pct = 100*($step_corner/step27_lsb - 1)
print step27_lsb temp27 drift_pct
.endc
.end
