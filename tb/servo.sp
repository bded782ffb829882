divladder trim reference servos, loop gain by Tian's double injection between X and SENSE
.include $ROOT/tb/sources.sp

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}
bvcmref vcm_ref 0 v={vcm}
xtrims tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 0 trims_middle

* LOADS
* The servos see the amplifier mirror on TA and TB and the MSB leg on MSB, so
* the ladder and amplifier run closed at code 0, every leg to DUMP.
xbias ibo ibt ibm vdd 0 bias
xamp vcm iout out out ta tb ibo vdd 0 opamp
xcore vref iout vcmf out msb vdd 0
+ goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p
+ goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p
+ goff_n goff_p gon_n gon_p goff_n goff_p gon_n gon_p ladder_core
xgoffn goff_n 0 src_level v=0
xgoffp goff_p 0 src_level v={vdd}
xgonn gon_n 0 src_level v={vdd}
xgonp gon_p 0 src_level v=0
xload out vcm_src rated_load

* SERVOS UNDER TEST
* Each loop is opened between the master drain X and the error amplifier input
* SENSE. The source of the loop not under test stays at 0 V and closes it.
xtos tos0 tos1 tos2 tos3 tos4 tos5 ta tb vref vcmf ibt tos_x tos_sense vdd 0 trim_offset
xtmsb tmsb0 tmsb1 tmsb2 tmsb3 msb vref vcmf ibm tmsb_x tmsb_sense vdd 0 trim_msb
vinj_tos tos_sense tos_x dc 0 ac 0
iinj_tos 0 tos_sense dc 0 ac 0
vinj_tmsb tmsb_sense tmsb_x dc 0 ac 0
iinj_tmsb 0 tmsb_sense dc 0 ac 0

* lone unit resistor, read back for the temperature and the bias guard
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u
btemp temp_ref 0 v=temper

.control
set num_threads=1
optran 1 1 1 100n 2m 0
op
if abs(v(vcm) - v(vcm_ref)) > 1e-3
  echo "guard: VCM pin off by more than 1 mV, run void"
  quit 1
end
* bias current against its constant-gm law on the unit readback
let ru_guard = -1 / i(vru)
echo "ru_ohm = $&ru_guard"
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
let servo_offset_mv = 1e3 * (v(tos_x) - v(vref))
let servo_msb_mv = 1e3 * (v(tmsb_x) - v(vref))
echo "servo_offset_err_mv = $&servo_offset_mv"
echo "servo_msb_err_mv = $&servo_msb_mv"

* Tv from voltage injection, Ti from current injection, and the return ratio
* T = (Tv Ti - 1) / (Tv + Ti + 2).
foreach loop tos tmsb
  alter vinj_{$loop} ac = 1
  alter iinj_{$loop} ac = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  alter vinj_{$loop} ac = 0
  alter iinj_{$loop} ac = 1
  ac dec 40 1 1g
  let tv = -{$voltage_plot}.v({$loop}_x) / {$voltage_plot}.v({$loop}_sense)
  let ti = i(vinj_{$loop}) / (1 - i(vinj_{$loop}))
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata servo_{$loop}.txt t
  alter iinj_{$loop} ac = 0
end
.endc
.end
