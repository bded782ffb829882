opamp output noise at code 512 through the ladder stand-in, 10 kHz to 5 MHz

* SUPPLIES AND REFERENCES
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Csupply vdd 0 100n
Vrefsrc vrefsrc 0 {vref}
Rref vrefsrc vref 10
Cref vref 0 100n
Vcmsrc vcmsrc 0 dc {vcm} ac 0
Rcm vcmsrc vcm 1k
Ccm vcm 0 100n
Vcmf vcmfsrc 0 {vcm}
Rcmf vcmfsrc vcmf 0.2
Ccmf vcmf 0 1u

* LADDER STAND-IN
.include $ROOT/tb/blocks/ladder_stub.sp

* CODE 512
Ib ib 0 10u
X1 inp inn out out ta tb ib vdd 0 opamp
Rinp vcm inp 5
Rinn iout inn 1
XRf iout out 0 rppd w=3u l=180u b=0
XL vref iout vcmf vdd 0 0 vdd 0 vdd vdd 0 vdd 0 ladder_stub
Cw iout 0 40f ; bus wiring
Rload out vcmsrc 10k
Cload out vcmsrc 5p

.control
set num_threads=1
optran 1 1 1 1u 1m 0
op
let vcm_err_mv = (v(vcm) - v(vcmsrc))*1000
print vcm_err_mv
if abs(vcm_err_mv) > 1
  echo "VCM pin more than 1 mV off its source, run void"
  quit 1
end

* The output is taken against the VCM source, which the load returns to.
noise v(out, vcmsrc) vcmsrc dec 20 10k 5meg 1
setplot noise2
let vrms_uv = onoise_total*1e6
print vrms_uv
.endc
.end
