divladder conversion at 10 MS/s into the rated load, every carry
.include $ROOT/tb/sources.sp
.include $ROOT/spice/register.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/divladder.sp
.include $ROOT/tb/vectors_convert.sp

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}
bvcmref vcm_ref 0 v={vcm}

* trims at their middle codes, 32 and 8
xtos0 tos0 0 src_level v=0
xtos1 tos1 0 src_level v=0
xtos2 tos2 0 src_level v=0
xtos3 tos3 0 src_level v=0
xtos4 tos4 0 src_level v=0
xtos5 tos5 0 src_level v={vdd}
xtm0 tmsb0 0 src_level v=0
xtm1 tmsb1 0 src_level v=0
xtm2 tmsb2 0 src_level v=0
xtm3 tmsb3 0 src_level v={vdd}

* DEVICE UNDER TEST
xdut clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3
+ vref vcm vcmf out vdd 0 divladder
xload out vcm_src rated_load

* lone unit resistor, read back for the temperature and the bias guard
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u
btemp temp_ref 0 v=temper

.control
set num_threads=1
optran 1 1 1 100n 2m 0
save v(out) v(vcm_src) v(vcm) v(vcm_ref) v(vector_stop_ref) i(vru) v(temp_ref) v(xdut.xcore.xbias.rs)
op
if abs(v(vcm) - v(vcm_ref)) > 1e-3
  echo "guard: VCM pin off by more than 1 mV, run void"
  quit 1
end
* bias current against its constant-gm law on the unit readback
let ru_guard = -1 / i(vru)
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xcore.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
let t_stop = v(vector_stop_ref)
tran 0.2n $&t_stop 0 0.5n
let y = v(out) - v(vcm_src)
linearize y
wrdata convert_wave.txt y
.endc
.end
