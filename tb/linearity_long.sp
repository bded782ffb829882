divladder linearity, long run: trims found at the trim conditions, then all 1024 codes swept at the corner
.include $ROOT/tb/sources.sp
.include $ROOT/spice/dac_core.sp

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}

* corner values, read back by the control block
bvddref vdd_ref 0 v={vdd}
bvcmref vcm_ref 0 v={vcm}
btrimvdd trim_vdd_ref 0 v={trim_vdd}
btrimtemp trim_temp_ref 0 v={trim_temp}
btemp temp_ref 0 v=temper

* CODE SOURCES
* The bench decodes one code source into the ten bit levels, so a DC sweep over
* the code starts every point from the last solution.
vcode code 0 0
vtos tos 0 32
vtmsb tmsb 0 8
.func bitof(c, k) {floor(c / pow(2, k) + 1e-6) - 2 * floor(c / pow(2, k + 1) + 1e-6)}
bb0 b0_src 0 v={vdd} * bitof(v(code), 0)
bb1 b1_src 0 v={vdd} * bitof(v(code), 1)
bb2 b2_src 0 v={vdd} * bitof(v(code), 2)
bb3 b3_src 0 v={vdd} * bitof(v(code), 3)
bb4 b4_src 0 v={vdd} * bitof(v(code), 4)
bb5 b5_src 0 v={vdd} * bitof(v(code), 5)
bb6 b6_src 0 v={vdd} * bitof(v(code), 6)
bb7 b7_src 0 v={vdd} * bitof(v(code), 7)
bb8 b8_src 0 v={vdd} * bitof(v(code), 8)
bb9 b9_src 0 v={vdd} * bitof(v(code), 9)
rb0 b0_src b0 50
rb1 b1_src b1 50
rb2 b2_src b2 50
rb3 b3_src b3 50
rb4 b4_src b4 50
rb5 b5_src b5 50
rb6 b6_src b6 50
rb7 b7_src b7 50
rb8 b8_src b8 50
rb9 b9_src b9 50
bt0 t0_src 0 v={vdd} * bitof(v(tos), 0)
bt1 t1_src 0 v={vdd} * bitof(v(tos), 1)
bt2 t2_src 0 v={vdd} * bitof(v(tos), 2)
bt3 t3_src 0 v={vdd} * bitof(v(tos), 3)
bt4 t4_src 0 v={vdd} * bitof(v(tos), 4)
bt5 t5_src 0 v={vdd} * bitof(v(tos), 5)
rt0 t0_src tos0 50
rt1 t1_src tos1 50
rt2 t2_src tos2 50
rt3 t3_src tos3 50
rt4 t4_src tos4 50
rt5 t5_src tos5 50
bm0 m0_src 0 v={vdd} * bitof(v(tmsb), 0)
bm1 m1_src 0 v={vdd} * bitof(v(tmsb), 1)
bm2 m2_src 0 v={vdd} * bitof(v(tmsb), 2)
bm3 m3_src 0 v={vdd} * bitof(v(tmsb), 3)
rm0 m0_src tmsb0 50
rm1 m1_src tmsb1 50
rm2 m2_src tmsb2 50
rm3 m3_src tmsb3 50

* DEVICE UNDER TEST
xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3
+ vref vcm vcmf out out vdd 0 dac_core
xload out vcm_src rated_load

* lone unit resistor, read back to show the temperature in force
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u

.control
set num_threads=1
optran 1 1 1 100n 2m 0

* Vectors belong to the plot of one analysis, so every value that must outlive
* the next analysis is kept in a variable.

* CORNER VALUES
op
let x = v(vdd_ref)
set vdd_corner = "$&x"
let x = v(vcm_ref)
set vcm_corner = "$&x"
let x = v(vcm_ref) + 1
set vref_corner = "$&x"
let x = v(temp_ref)
set temp_corner = "$&x"
let x = v(trim_vdd_ref)
set trim_vdd = "$&x"
let x = v(trim_vdd_ref) / 2
set trim_vcm = "$&x"
let x = v(trim_vdd_ref) / 2 + 1
set trim_vref = "$&x"
let x = v(trim_temp_ref)
set trim_temp = "$&x"
let x = -1 / i(vru)
echo "ru_corner_ohm = $&x"

* TRIM CONDITIONS
alterparam vdd=$trim_vdd
alterparam vcm=$trim_vcm
alterparam vref=$trim_vref
reset
option temp=$trim_temp
op
let x = -1 / i(vru)
echo "ru_trim_ohm = $&x"
if abs(v(temp_ref) - $trim_temp) > 0.01
  echo "guard: trim temperature not in force, run void"
  quit 1
end
if abs(v(vcm) - $trim_vcm) > 1e-3
  echo "guard: VCM pin off by more than 1 mV at the trim conditions, run void"
  quit 1
end
* bias current against its constant-gm law on the unit readback
let ru_guard = -1 / i(vru)
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end

* OFFSET TRIM
* Every offset trim code at code 0, warm-started; the one nearest VCM is kept.
alter vcode dc = 0
dc vtos 0 63 1
let error = abs(v(out) - v(vcm_src))
let best = error[0]
set tos_code = 0
set k = 1
while $k < 64
  if error[$k] < best
    let best = error[$k]
    set tos_code = $k
  end
  let next = $k + 1
  set k = "$&next"
end
echo "tos_code = $tos_code"

* MSB TRIM
* Midscale carry DNL against the endpoint LSB for every MSB trim code, from
* four warm-started sweeps of the trim; the code nearest zero DNL is kept.
alter vtos dc = $tos_code
alter vcode dc = 0
dc vtmsb 0 15 1
set plot_0 = $curplot
alter vcode dc = 511
dc vtmsb 0 15 1
set plot_511 = $curplot
alter vcode dc = 512
dc vtmsb 0 15 1
set plot_512 = $curplot
alter vcode dc = 1023
dc vtmsb 0 15 1
set plot_1023 = $curplot
let step = {$plot_512}.v(out) - {$plot_511}.v(out)
let lsb = ({$plot_1023}.v(out) - {$plot_0}.v(out)) / 1023
let carry = abs(step / lsb - 1)
let best = carry[0]
set tmsb_code = 0
set k = 1
while $k < 16
  if carry[$k] < best
    let best = carry[$k]
    set tmsb_code = $k
  end
  let next = $k + 1
  set k = "$&next"
end
echo "tmsb_code = $tmsb_code"
echo "carry_trim_lsb = $&best"

* BACK TO THE CORNER
alterparam vdd=$vdd_corner
alterparam vcm=$vcm_corner
alterparam vref=$vref_corner
reset
option temp=$temp_corner
op
if abs(v(temp_ref) - $temp_corner) > 0.01
  echo "guard: corner temperature not restored, run void"
  quit 1
end
if abs(v(vcm) - $vcm_corner) > 1e-3
  echo "guard: VCM pin off by more than 1 mV at the corner, run void"
  quit 1
end
* bias current against its constant-gm law on the unit readback
let ru_guard = -1 / i(vru)
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end

* pre-trim zero scale
alter vcode dc = 0
alter vtos dc = 32
alter vtmsb dc = 8
dc vcode 0 0 1
let y = v(out) - v(vcm_src)
wrdata lin_pretrim.txt y

* offset trim codes at code 0
dc vtos 0 63 1
let y = v(out) - v(vcm_src)
wrdata lin_tos.txt y

* every code, trims held
alter vtos dc = $tos_code
alter vtmsb dc = $tmsb_code
dc vcode 0 1023 1
let y = v(out) - v(vcm_src)
wrdata lin_sweep.txt y
rusage totalcputime totiter
.endc
.end
