divladder full-scale settling, 0 to 1023 to 0 into the rated load
.include $ROOT/tb/sources.sp
.include $ROOT/spice/register.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/divladder.sp
.include $ROOT/tb/vectors_settle.sp

.include $ROOT/tb/divladder_pins.sp

* trims at their middle codes, 32 and 8
xtrims tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 0 trims_middle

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
echo "ru_ohm = $&ru_guard"
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xcore.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
let t_stop = v(vector_stop_ref)
* The late overshoot of the falling step at ss_cold peaks within 10 uV of the
* band, so the step ceiling stays at 0.1 ns. At 0.5 ns it read 81.6 ns there
* against 68.6 ns.
tran 0.05n $&t_stop 0 0.1n
let y = v(out) - v(vcm_src)
linearize y
wrdata settle_wave.txt y
.endc
.end
