opamp full-scale step through a switched ladder stand-in, settling and slew rate

* SUPPLIES AND REFERENCES
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Csupply vdd 0 100n
Vrefsrc vrefsrc 0 {vref}
Rref vrefsrc vref 10
Cref vref 0 100n
Vcmsrc vcmsrc 0 {vcm}
Rcm vcmsrc vcm 1k
Ccm vcm 0 100n
Vcmf vcmfsrc 0 {vcm}
Rcmf vcmfsrc vcmf 0.2
Ccmf vcmf 0 1u

* LADDER STAND-IN
.include $ROOT/tb/blocks/ladder_stub.sp

* GATE DRIVE
* Code 1023 from 100 ns to 400 ns. The gate that turns on moves 1 ns ahead of
* the one that turns off, as the drivers order them.
Vgin gin_src 0 pwl(0 0 100n 0 100.5n {vdd} 400n {vdd} 400.5n 0)
Vgip gip_src 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd})
Vgdn gdn_src 0 pwl(0 {vdd} 101n {vdd} 101.5n 0 399n 0 399.5n {vdd})
Vgdp gdp_src 0 pwl(0 0 101n 0 101.5n {vdd} 399n {vdd} 399.5n 0)
Rgin gin_src gin 50
Rgip gip_src gip 50
Rgdn gdn_src gdn 50
Rgdp gdp_src gdp 50

* AMPLIFIER, FEEDBACK AND LOAD
Ib ib 0 10u
X1 inp inn out out ta tb ib vdd 0 opamp
Rinp vcm inp 5
Rinn iout inn 1
XRf iout out 0 rppd w=3u l=180u b=0
XL vref iout vcmf gin gip gdn gdp gin gip gdn gdp vdd 0 ladder_stub
Ciout iout 0 40f ; bus wiring
Rload out vcmsrc 10k
Cload out vcmsrc 5p

* UNITY FOLLOWER FOR SLEW RATE
* A 1 V step at INP saturates the input pair, so the 20 % to 80 % slope of the
* output is the slew rate.
Vfol fol_src 0 pwl(0 {vcm} 100n {vcm} 100.5n {vcm - 1} 400n {vcm - 1} 400.5n {vcm})
Rfol fol_src inpf 50
Ibf ibf 0 10u
Xf inpf outf outf outf taf tbf ibf vdd 0 opamp
Rloadf outf vcmsrc 10k
Cloadf outf vcmsrc 5p

.control
set num_threads=1
optran 1 1 1 1u 1m 0
save out outf vcmsrc vsupply#branch
tran 20p 700n 0
let vo = v(out) - v(vcmsrc)
let vf = v(outf) - v(vcmsrc)

* SETTLED LEVELS
meas tran vlow find vo at=395n
meas tran vhigh find vo at=695n
let swing = vhigh - vlow
let band = 0.5m

* FALLING OUTPUT, CODE 0 TO 1023
let errf = abs(vo - vlow)
meas tran tf_last when errf=band cross=last from=100n to=395n
let tsettle_fall_ns = (tf_last - 100n)*1e9

* RISING OUTPUT, CODE 1023 TO 0
let errr = abs(vo - vhigh)
meas tran tr_last when errr=band cross=last from=400n to=695n
let tsettle_rise_ns = (tr_last - 400n)*1e9

* STEEPEST SLOPE OF THE DAC STEP
let dvo = deriv(vo)
meas tran dfall min dvo from=100n to=150n
meas tran drise max dvo from=400n to=450n
let step_fall_vus = -dfall/1e6
let step_rise_vus = drise/1e6

* FOLLOWER SLEW
meas tran vf_hi find vf at=99n
meas tran vf_lo find vf at=395n
let fswing = vf_hi - vf_lo
meas tran ff20 when vf={vf_hi - 0.2*fswing} fall=1 from=100n to=395n
meas tran ff80 when vf={vf_hi - 0.8*fswing} fall=1 from=100n to=395n
meas tran fr20 when vf={vf_lo + 0.2*fswing} rise=1 from=400n to=695n
meas tran fr80 when vf={vf_lo + 0.8*fswing} rise=1 from=400n to=695n
let slew_fall_vus = 0.6*fswing/(ff80 - ff20)/1e6
let slew_rise_vus = 0.6*fswing/(fr80 - fr20)/1e6

meas tran idd_avg avg vsupply#branch from=600n to=695n
let idd_ma = -idd_avg*1000/2
let t_ns = max(tsettle_fall_ns, tsettle_rise_ns)
let slew_vus = min(slew_fall_vus, slew_rise_vus)
let swing_v = swing
print swing_v tsettle_fall_ns tsettle_rise_ns t_ns
print step_fall_vus step_rise_vus slew_fall_vus slew_rise_vus slew_vus idd_ma
.endc
.end
