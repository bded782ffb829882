divladder linearity: trims found at the trim conditions, then the carry codes measured at the corner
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
* The carry codes are swept in rising order through INDEX, each point from the
* last solution, with the code source at 0.
vcode code_set 0 0
vindex index 0 0
bcode code 0 v=v(code_set) + pwl(v(index),
+ 0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 7, 6, 8, 7, 15, 8, 16, 9, 31, 10, 32, 11, 63,
+ 12, 64, 13, 127, 14, 128, 15, 191, 16, 192, 17, 255, 18, 256, 19, 383, 20, 384,
+ 21, 447, 22, 448, 23, 511, 24, 512, 25, 575, 26, 576, 27, 639, 28, 640, 29, 703,
+ 30, 704, 31, 767, 32, 768, 33, 895, 34, 896, 35, 959, 36, 960, 37, 991, 38, 992,
+ 39, 1007, 40, 1008, 41, 1015, 42, 1016, 43, 1019, 44, 1020, 45, 1021, 46, 1022,
+ 47, 1023)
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

* LONE UNITS
* A unit resistor with 1 V across shows the temperature in force. A switch unit
* with its gates at the rails carries one unit's current at VCM. The rebuild
* itself takes every leg's switch from the probed switch ends of the legs.
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u
isw 0 sw_a 0.5u
xswn sw_b vdd sw_a 0 sg13_hv_nmos w=0.45u l=0.45u
xswp sw_b 0 sw_a vdd sg13_hv_pmos w=0.4u l=0.4u
vsw sw_b 0 {vcm}

* The rppd resistance moves with its voltage to the substrate, so Rf changes
* with the output, which no other unit does. A lone unit from VCM down to
* VCM - x, with x set anew at every carry code, gives Rf against x. The drop
* of the Rf switch is probed at RFS.
vrft rfr_top 0 {vcm}
xrfr rfr_top rfr_low 0 rppd w=3u l=180u b=0
brfb rfr_low 0 v={vcm} - (v(code) + 64) / 1088

.control
set num_threads=1
optran 1 1 1 100n 2m 0

* A failed step of the dynamic gmin stepping is cut off after 15 Newton
* iterations instead of 50, which takes about a third off a cold operating
* point. Every reset restores the default, so it is set again after each.
option itl2=15
set wr_singlescale
set appendwrite

* Vectors belong to the plot of one analysis. Values that steer the search are
* kept in variables, and values that need full precision are read from the
* plot of their own operating point.

* CORNER, BOTH TRIMS AT THEIR MIDDLE CODES
alter vcode dc = 0
alter vtos dc = 32
alter vtmsb dc = 8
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
if abs(v(vcm) - $vcm_corner) > 1e-3
  echo "guard: VCM pin off by more than 1 mV at the corner, run void"
  quit 1
end
let ru_ohm = -1 / i(vru)
let rs_ohm = (v(sw_a) - v(sw_b)) / 0.5e-6
let bias_expected = 10.22e-6 * (15561 / ru_ohm)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xbias.rs) / ru_ohm / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
set ru_corner = "$&ru_ohm"
wrdata lin_units.txt ru_ohm rs_ohm
wrdata lin_pretrim.txt v(code) v(out) v(vcm_src) v(vcm) v(xdut.iout_c) v(xdut.dump_c) v(xdut.vref_c) v(xdut.xcore.rfs)
wrdata lin_tos_points.txt v(tos) v(out) v(vcm_src)

* OFFSET TRIM CODES AT CODE 0
* The offset trim adds its bit currents in the first stage, so code 0 and the
* one-bit codes give every trim level. Code 63 checks the sum.
foreach trim 0 1 2 4 8 16 63
  alter vtos dc = $trim
  op
  wrdata lin_tos_points.txt v(tos) v(out) v(vcm_src)
end

* TRIM CONDITIONS
alterparam vdd=$trim_vdd
alterparam vcm=$trim_vcm
alterparam vref=$trim_vref
reset
option itl2=15
option temp=$trim_temp

* OFFSET TRIM
* Codes 0 and 63 give the slope. The search starts at the predicted code and
* steps toward VCM until the error at code 0 changes sign.
alter vtmsb dc = 8
alter vtos dc = 0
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
let ru_guard = -1 / i(vru)
let bias_expected = 10.22e-6 * (15561 / ru_guard)^2 * ((v(temp_ref) + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
let x = v(out) - v(vcm_src)
set error_low = "$&x"
alter vtos dc = 63
op
let x = v(out) - v(vcm_src)
set error_high = "$&x"
let slope = (($error_high) - ($error_low)) / 63
if slope = 0
  echo "guard: offset trim has no effect, run void"
  quit 1
end
set slope = "$&slope"
let guess = floor(0.5 - ($error_low) / ($slope))
if guess < 0
  let guess = 0
end
if guess > 63
  let guess = 63
end
set tos_code = "$&guess"
alter vtos dc = $tos_code
op
let x = v(out) - v(vcm_src)
set error_code = "$&x"
let x = abs(x)
set error_best = "$&x"
let direction = 1
if ($error_code) / ($slope) > 0
  let direction = -1
end
set direction = "$&direction"
set code = $tos_code
set walking = 1
while $walking = 1
  let next = $code + $direction
  if next < 0 or next > 63
    set walking = 0
  else
    set code = "$&next"
    alter vtos dc = $code
    op
    let x = v(out) - v(vcm_src)
    set error_next = "$&x"
    if abs(x) < $error_best
      let x = abs(x)
      set error_best = "$&x"
      set tos_code = $code
    end
    if ($error_next) * ($error_code) <= 0
      set walking = 0
    end
    set error_code = $error_next
  end
end

* MSB TRIM
* Midscale carry DNL against the endpoint LSB. Trim codes 8 and 0 give the
* slope, and the search steps from the predicted code until the DNL changes
* sign. Code 511 does not depend on the trim, and code 1023 moves with 512.
alter vtos dc = $tos_code
alter vcode dc = 0
op
set plot_0 = $curplot
alter vcode dc = 1023
op
set plot_1023 = $curplot
alter vcode dc = 511
op
set plot_511 = $curplot
alter vcode dc = 512
op
set plot_512 = $curplot
let lsb = ({$plot_1023}.v(out) - {$plot_0}.v(out)) / 1023
set lsb_middle = "$&lsb"
let x = (v(out) - {$plot_511}.v(out)) / lsb - 1
set carry_middle = "$&x"
alter vtmsb dc = 0
op
let x = (v(out) - {$plot_511}.v(out)) / (($lsb_middle) + (v(out) - {$plot_512}.v(out)) / 1023) - 1
set carry_low = "$&x"
let slope = (($carry_middle) - ($carry_low)) / 8
if slope = 0
  echo "guard: MSB trim has no effect, run void"
  quit 1
end
set slope = "$&slope"
let guess = floor(8.5 - ($carry_middle) / ($slope))
if guess < 0
  let guess = 0
end
if guess > 15
  let guess = 15
end
set tmsb_code = "$&guess"
alter vtmsb dc = $tmsb_code
op
let x = (v(out) - {$plot_511}.v(out)) / (($lsb_middle) + (v(out) - {$plot_512}.v(out)) / 1023) - 1
set carry_code = "$&x"
let x = abs(x)
set carry_best = "$&x"
let direction = 1
if ($carry_code) / ($slope) > 0
  let direction = -1
end
set direction = "$&direction"
set code = $tmsb_code
set walking = 1
while $walking = 1
  let next = $code + $direction
  if next < 0 or next > 15
    set walking = 0
  else
    set code = "$&next"
    alter vtmsb dc = $code
    op
    let x = (v(out) - {$plot_511}.v(out)) / (($lsb_middle) + (v(out) - {$plot_512}.v(out)) / 1023) - 1
    set carry_next = "$&x"
    if abs(x) < $carry_best
      let x = abs(x)
      set carry_best = "$&x"
      set tmsb_code = $code
    end
    if ($carry_next) * ($carry_code) <= 0
      set walking = 0
    end
    set carry_code = $carry_next
  end
end
echo "carry_trim_lsb = $carry_best"

* BACK TO THE CORNER
alterparam vdd=$vdd_corner
alterparam vcm=$vcm_corner
alterparam vref=$vref_corner
reset
option itl2=15
option temp=$temp_corner
alter vtos dc = $tos_code
alter vtmsb dc = $tmsb_code
let tos_trim = $tos_code
let tmsb_trim = $tmsb_code
wrdata lin_trims.txt tos_trim tmsb_trim

* CARRY CODES
* Code 0, the one-bit codes, both sides of every carry in both halves and code
* 1023, the set of tools/gen_vectors.py carry_codes(). Where Newton fails from the
* last point, ngspice falls back to a full operating point.
alter vcode dc = 0
dc vindex 0 47 1
let vcm_error = vecmax(abs(v(vcm) - $vcm_corner))
if vcm_error > 1e-3
  echo "guard: VCM pin off by more than 1 mV at a carry code, run void"
  quit 1
end
if abs(v(temp_ref)[0] - $temp_corner) > 0.01
  echo "guard: corner temperature not restored, run void"
  quit 1
end
let x = -1 / i(vru)[0]
if abs(x / $ru_corner - 1) > 1e-4
  echo "guard: unit readback $&x differs from the first corner point, run void"
  quit 1
end
let bias_expected = 10.22e-6 * (15561 / x)^2 * ((v(temp_ref)[0] + 273.15) / 300.15)^0.73
let bias_ratio = v(xdut.xbias.rs)[0] / x / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
wrdata lin_points.txt v(code) v(out) v(vcm_src) v(vcm) v(xdut.iout_c) v(xdut.dump_c) v(xdut.vref_c) v(xdut.xcore.rfs)
let drop = v(rfr_top) - v(rfr_low)
let current = -i(vrft)
wrdata lin_feedback.txt drop current
wrdata lin_legs.txt v(code) v(xdut.xcore.s0) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.s4) v(xdut.xcore.s5) v(xdut.xcore.s6) v(xdut.xcore.s7) v(xdut.xcore.s8) v(xdut.msb) v(xdut.xcore.st)
rusage totalcputime totiter
.endc
.end
