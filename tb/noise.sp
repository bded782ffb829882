divladder output noise at code 512 from .noise, 10 kHz to 5 MHz
.include $ROOT/tb/sources.sp
.include $ROOT/spice/dac_core.sp

* ngspice has no periodic noise analysis: the register and the clock are left out
* and the figure is the small-signal noise of the static circuit at code 512.

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}
bvcmref vcm_ref 0 v={vcm}

* reference source of .noise only; the output density does not depend on it
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k

* code 512 and trims at their middle codes
xb0 b0 0 src_level v=0
xb1 b1 0 src_level v=0
xb2 b2 0 src_level v=0
xb3 b3 0 src_level v=0
xb4 b4 0 src_level v=0
xb5 b5 0 src_level v=0
xb6 b6 0 src_level v=0
xb7 b7 0 src_level v=0
xb8 b8 0 src_level v=0
xb9 b9 0 src_level v={vdd}
xtrims tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 0 trims_middle

* DEVICE UNDER TEST
xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3
+ vref vcm vcmf out out vdd 0 dac_core
xload out vcm_src rated_load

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
let bias_ratio = v(xdut.xbias.rs) / ru_guard / bias_expected
if abs(bias_ratio - 1) > 0.2
  echo "guard: bias current $&bias_ratio of its design value, run void"
  quit 1
end
* KLU finds this operating point where Sparse 1.3 does not, but ngspice runs
* .noise with Sparse only. The noise analysis starts from the KLU solution.
option sparse
noise v(out, vcm_src) vnoise_ref dec 20 1k 10meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
