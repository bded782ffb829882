divladder power from supply and reference, full-scale codes at 10 MS/s
.include $ROOT/tb/sources.sp
.include $ROOT/spice/register.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/divladder.sp
.include $ROOT/tb/vectors_power.sp

.include $ROOT/tb/divladder_pins.sp

* trims at their middle codes, 32 and 8
xtrims tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 0 trims_middle

.control
set num_threads=1
optran 1 1 1 100n 2m 0
save v(out) v(vcm) v(vcm_ref) v(vector_stop_ref) i(vru) v(temp_ref) v(xdut.xcore.xbias.rs) v.xvdd.vsrc#branch v.xvref.vsrc#branch v(xvdd.src) v(xvref.src)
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
set t_stop = "$&t_stop"
let t_start = t_stop - 800e-9
set t_start = "$&t_start"
tran 0.2n $t_stop 0 0.5n
let p_supply = -v(xvdd.src) * v.xvdd.vsrc#branch
let p_reference = -v(xvref.src) * v.xvref.vsrc#branch
* average over the last eight periods, after the register has taken its first codes
meas tran supply_w avg p_supply from=$t_start to=$t_stop
meas tran reference_w avg p_reference from=$t_start to=$t_stop
let mw = (supply_w + reference_w) * 1e3
let supply_mw = supply_w * 1e3
let reference_mw = reference_w * 1e3
echo "mw = $&mw"
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
.endc
.end
