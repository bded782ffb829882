divladder model parameters: amplifier gain, unit and switch resistance at the corner
.include $ROOT/tb/sources.sp
.include $ROOT/spice/dac_core.sp

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}
bvcmref vcm_ref 0 v={vcm}

* CODE 0 OR 1023, TRIMS AT THEIR MIDDLE CODES
vcode code 0 0
bb0 b0 0 v={vdd} * v(code)
bb1 b1 0 v={vdd} * v(code)
bb2 b2 0 v={vdd} * v(code)
bb3 b3 0 v={vdd} * v(code)
bb4 b4 0 v={vdd} * v(code)
bb5 b5 0 v={vdd} * v(code)
bb6 b6 0 v={vdd} * v(code)
bb7 b7 0 v={vdd} * v(code)
bb8 b8 0 v={vdd} * v(code)
bb9 b9 0 v={vdd} * v(code)
xtrims tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 0 trims_middle

xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3
+ vref vcm vcmf out out vdd 0 dac_core
xload out vcm_src rated_load

* LONE UNITS
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u
isw 0 sw_a 0.5u
xswn sw_b vdd sw_a 0 sg13_hv_nmos w=0.45u l=0.45u
xswp sw_b 0 sw_a vdd sg13_hv_pmos w=0.4u l=0.4u
vsw sw_b 0 {vcm}

.control
set num_threads=1
optran 1 1 1 100n 2m 0
op
if abs(v(vcm) - v(vcm_ref)) > 1e-3
  echo "guard: VCM pin off by more than 1 mV at code 0, run void"
  quit 1
end
let ru_ohm = -1 / i(vru)
let rs_ohm = (v(sw_a) - v(sw_b)) / 0.5e-6
echo "ru_ohm = $&ru_ohm"
echo "rs_ohm = $&rs_ohm"
let out_low = v(out) - v(vcm_src)
let input_low = v(xdut.iout) - v(xdut.vcm_i)
set out_low = "$&out_low"
set input_low = "$&input_low"
alter vcode dc = 1
op
if abs(v(vcm) - v(vcm_ref)) > 1e-3
  echo "guard: VCM pin off by more than 1 mV at code 1023, run void"
  quit 1
end
let swing = v(out) - v(vcm_src) - $out_low
let a0 = -swing / (v(xdut.iout) - v(xdut.vcm_i) - $input_low)
echo "swing_v = $&swing"
echo "a0 = $&a0"
.endc
.end
