divladder trim procedure on transistors through d_cosim with Icarus, at the trim conditions
.include $ROOT/tb/sources.sp
.include $ROOT/spice/register.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/divladder.sp

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}

* corner values, read back by the control block
bvcmref vcm_ref 0 v={vcm}
bvddref vdd_ref 0 v={vdd}
btrimvdd trim_vdd_ref 0 v={trim_vdd}
btrimtemp trim_temp_ref 0 v={trim_temp}
btemp temp_ref 0 v=temper

* DEVICE UNDER TEST
xdut clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2
+ tmsb3 vref vcm vcmf out vdd 0 divladder
xload out vcm_src rated_load

* lone unit resistor, read back for the bias guard
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u

* TESTER CLOCK AND RESET, 100 MHz
vtclk tclk_a 0 pulse(0 1 5n 0.2n 0.2n 4.8n 10n)
vtreset treset_a 0 pwl(0 0 45n 0 45.2n 1)
atester_in [tclk_a treset_a] [tclk treset] tester_level
.model tester_level adc_bridge in_low=0.5 in_high=0.5

* PROCEDURE AND SAR LOGIC
* trim_cosim.vvp is compiled by the control block before the first analysis.
adut [tclk treset above] [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d tos5_d
+ tos4_d tos3_d tos2_d tos1_d tos0_d tmsb3_d tmsb2_d tmsb1_d tmsb0_d clk_d dac18_d
+ dac17_d dac16_d dac15_d dac14_d dac13_d dac12_d dac11_d dac10_d dac9_d dac8_d dac7_d
+ dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d done_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]

* MACRO PINS
* Logic levels at the supply with 0.5 ns edges, through 50 ohm.
apins [d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d tos0_d tos1_d tos2_d tos3_d
+ tos4_d tos5_d tmsb0_d tmsb1_d tmsb2_d tmsb3_d clk_d] [d0_s d1_s d2_s d3_s d4_s d5_s
+ d6_s d7_s d8_s d9_s tos0_s tos1_s tos2_s tos3_s tos4_s tos5_s tmsb0_s tmsb1_s tmsb2_s
+ tmsb3_s clk_s] pin_level
.model pin_level dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
rd0 d0_s d0 50
rd1 d1_s d1 50
rd2 d2_s d2 50
rd3 d3_s d3 50
rd4 d4_s d4 50
rd5 d5_s d5 50
rd6 d6_s d6 50
rd7 d7_s d7 50
rd8 d8_s d8 50
rd9 d9_s d9 50
rtos0 tos0_s tos0 50
rtos1 tos1_s tos1 50
rtos2 tos2_s tos2 50
rtos3 tos3_s tos3 50
rtos4 tos4_s tos4 50
rtos5 tos5_s tos5 50
rtmsb0 tmsb0_s tmsb0 50
rtmsb1 tmsb1_s tmsb1 50
rtmsb2 tmsb2_s tmsb2 50
rtmsb3 tmsb3_s tmsb3 50
rclk clk_s clk 50

* BENCH DAC AND COMPARATOR
* The DAC code is offset binary with 10 uV steps. Half a step is taken off, so
* the SAR result is OUT - VCM rounded to the nearest step.
adac [dac0_d dac1_d dac2_d dac3_d dac4_d dac5_d dac6_d dac7_d dac8_d dac9_d dac10_d
+ dac11_d dac12_d dac13_d dac14_d dac15_d dac16_d dac17_d dac18_d] [dac0 dac1 dac2 dac3
+ dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14 dac15 dac16 dac17 dac18]
+ unit_level
adone [done_d] [done] unit_level
.model unit_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
bdac dac 0 v=10e-6 * (1*v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3) + 16*v(dac4) +
+ 32*v(dac5) + 64*v(dac6) + 128*v(dac7) + 256*v(dac8) + 512*v(dac9) + 1024*v(dac10) +
+ 2048*v(dac11) + 4096*v(dac12) + 8192*v(dac13) + 16384*v(dac14) + 32768*v(dac15) +
+ 65536*v(dac16) + 131072*v(dac17) + 262144*v(dac18) - 262144.5)
bcompare compare 0 v=v(out) - v(vcm_src) - v(dac)
acompare [compare] [above] comparator
.model comparator adc_bridge in_low=0 in_high=0

.control
set num_threads=1
echo "mismatch seed $rndseed"
optran 1 1 1 100n 2m 0
shell iverilog -g2012 -o trim_cosim.vvp -s trim_cosim $ROOT/model/trim_procedure.sv $ROOT/model/sar_tester_adc.sv $ROOT/model/trim_cosim.sv

save v(out) v(vcm_src) v(vcm) v(vcm_ref) v(vdd_ref) v(trim_vdd_ref) v(trim_temp_ref) v(temp_ref) i(vru) v(xdut.xcore.xbias.rs) v(done) v(tos0) v(tos1) v(tos2) v(tos3) v(tos4) v(tos5) v(tmsb0) v(tmsb1) v(tmsb2) v(tmsb3)

* TRIM RUN
* The run stops once DONE is high. A procedure that never gets there ends at
* the stop time with DONE low, which voids the run.
stop when v(done) > 0.5
tran 1n 45u
let last = length(time) - 1

* GUARDS AT THE OPERATING POINT
* Icarus runs only once in a process, so there is no separate op. The guards
* read the first point of the transient, which is its operating point.
if abs(v(vcm)[0] - v(vcm_ref)[0]) > 1e-3
  echo "guard: VCM pin off by more than 1 mV, run void"
  quit 1
end
if abs(v(temp_ref)[0] - v(trim_temp_ref)[0]) > 0.01
  echo "guard: the corner is not at the trim temperature, run void"
  quit 1
end
if abs(v(vdd_ref)[0] - v(trim_vdd_ref)[0]) > 1e-6
  echo "guard: the corner is not at the trim supply, run void"
  quit 1
end
* bias current against its constant-gm law on the unit readback
let ru_guard = -1 / i(vru)[0]
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref)[0] + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xcore.xbias.rs)[0] / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end

let done_level = v(done)[last]
if done_level < 0.5
  echo "guard: DONE not raised within the run, run void"
  quit 1
end
let trim_us = time[last] * 1e6
echo "trim_us = $&trim_us"
let half = v(vdd_ref)[last] / 2
let tos_code = 0
let tos_code = tos_code + 1 * (v(tos0)[last] gt half)
let tos_code = tos_code + 2 * (v(tos1)[last] gt half)
let tos_code = tos_code + 4 * (v(tos2)[last] gt half)
let tos_code = tos_code + 8 * (v(tos3)[last] gt half)
let tos_code = tos_code + 16 * (v(tos4)[last] gt half)
let tos_code = tos_code + 32 * (v(tos5)[last] gt half)
let tmsb_code = 0
let tmsb_code = tmsb_code + 1 * (v(tmsb0)[last] gt half)
let tmsb_code = tmsb_code + 2 * (v(tmsb1)[last] gt half)
let tmsb_code = tmsb_code + 4 * (v(tmsb2)[last] gt half)
let tmsb_code = tmsb_code + 8 * (v(tmsb3)[last] gt half)
echo "tos_code = $&tos_code"
echo "tmsb_code = $&tmsb_code"
rusage totalcputime
.endc
.end
