divladder coherent full-scale tone at 10 MS/s through the whole macro into the rated load
.include $ROOT/tb/sources.sp
.include $ROOT/spice/register.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/divladder.sp
.include $ROOT/tb/vectors_tone.sp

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
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xcore.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
let t_stop = v(vector_stop_ref)
* The edges set the time step under a 1 ns ceiling, as in the convert bench. The
* waveform is written at the simulator's own points, which the spectrum integrates.
tran 0.2n $&t_stop 0 1n
let y = v(out) - v(vcm_src)
wrdata tone_wave.txt y
rusage totalcputime
.endc
.end
