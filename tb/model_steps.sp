divladder model parameters: every carry both ways, a full-scale step and the trim levels through the pins
.include $ROOT/tb/sources.sp
.include $ROOT/spice/register.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/divladder.sp
.include $ROOT/tb/vectors_model.sp

.include $ROOT/tb/divladder_pins.sp

* The edges set the time step. A 1 ns ceiling moves the fitted slew rate and
* glitch areas by less than 1 % from a 0.5 ns one, in about 15 % less time.
.tran 0.2n {vector_stop} 0 1n

.control
set num_threads=1
optran 1 1 1 100n 2m 0
save v(out) v(vcm_src) v(vcm) v(vcm_ref) v(vector_stop_ref) i(vru) v(temp_ref) v(xdut.xcore.xbias.rs)
* The guards read the first point of the transient, which is its operating point,
* so that no second operating point is solved.
run
if abs(v(vcm)[0] - v(vcm_ref)[0]) > 1e-3
  echo "guard: VCM pin off by more than 1 mV, run void"
  quit 1
end
* bias current against its constant-gm law on the unit readback
let ru_guard = -1 / i(vru)[0]
echo "ru_ohm = $&ru_guard"
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref)[0] + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xcore.xbias.rs)[0] / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
let y = v(out) - v(vcm_src)
linearize y
wrdata model_wave.txt y
rusage totalcputime
.endc
.end
