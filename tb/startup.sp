bias start-up over supply ramps and dips
.param k0=1 kl=1 vl=0 t1=1n t2=2n t3=3n t4=13n cpin=100n csrc=1p khold=0

* SUPPLY
* The source steps through its PWL corners: held at k0*vdd, moved to kl*vdd+vl
* between t1 and t2, held to t3, then ramped to vdd by t4.
VSRC SRC 0 PWL(0 {k0*vdd} {t1} {k0*vdd} {t2} {kl*vdd+vl} {t3} {kl*vdd+vl} {t4} {vdd})
CSRC SRC 0 {csrc}
RSUP SRC VDD 0.5
CPIN VDD 0 {cpin}

* BIAS AND LOADS
XB IBO IBT IBM VDD 0 bias
VSO LO IBO 0
VST LT IBT 0
VSM LM IBM 0
XLO LO LO VDD VDD sg13_hv_pmos w=5u l=1u
XLT LT LT VDD VDD sg13_hv_pmos w=5u l=1u
XLM LM LM VDD VDD sg13_hv_pmos w=5u l=1u

* CORE HOLD
* The held case pulls NG to VSS through 1 kohm at full supply and lets go
* between 5 us and 6 us. Ramps and dips start the core on their own through
* coupling and subthreshold current, so only this case fails when the start-up
* branch is dead.
VHOLD HOLD 0 PWL(0 {khold} 5u {khold} 6u 0)
BHOLD XB.NG 0 I=1e-3*v(hold)*v(xb.ng)

* UNIT READBACK
VRU RU 0 1
XRU RU 0 0 rppd w=3u l=180u b=0
BTK TK 0 V=temper+273.15

.control
set num_threads=1
optran 1 1 1 100n 2m 0
save i(vso) i(vst) i(vsm) i(vru) v(vdd) v(tk) v(xb.pg) v(xb.su) v(xb.rs)

* ON STATE
* The reference is the operating point at vdd. It must agree with the readback
* formula within 20 %, because a core that never starts would give ratios of 1.
op
let ru = -1/i(vru)
echo "ru_ohm = $&ru"
let ion = i(vso)
let ion_ua = 1e6*ion
let expected = 10.22e-6*(15561/ru)^2*(v(tk)/300.15)^0.73
let on_vs_expected = v(xb.rs)/ru/expected
let su_on_pct = 100*(v(xb.pg) - v(xb.su))/ru/ion
print ion_ua on_vs_expected su_on_pct
if abs(on_vs_expected - 1) > 0.2
  echo "void: on-state bias current more than 20 % from its expected value"
  quit 1
end
if abs(su_on_pct) > 1
  echo "void: start-up branch conducts in the on state"
  quit 1
end
set ru = "$&ru"
set vdd_on = "$&v(vdd)"
set ion_o = "$&i(vso)"
set ion_t = "$&i(vst)"
set ion_m = "$&i(vsm)"
set worst = 1

* CASES
* Ramps of 10 ns, 1 us, 100 us and 1 ms from 0 V, dips to 1.5 V and 2.0 V, and
* the held core.
* Only the 10 ns ramp keeps its 100 nF on the source side, so the pin sees the edge.
foreach c 0 1 2 3 4 5 6
  if $c = 0
    set name = r10n
    alterparam k0=0
    alterparam kl=0
    alterparam cpin=1p
    alterparam csrc=100n
    set tstop = 40u
    set tmax = 2n
  end
  if $c = 1
    set name = r1u
    alterparam t4=1.003u
    alterparam cpin=100n
    alterparam csrc=1p
    set tstop = 30u
    set tmax = 10n
  end
  if $c = 2
    set name = r100u
    alterparam t4=100.003u
    set tstop = 140u
    set tmax = 200n
  end
  if $c = 3
    set name = r1m
    alterparam t4=1.000003m
    set tstop = 1.05m
    set tmax = 1u
  end
  if $c = 4
    set name = dip15
    alterparam k0=1
    alterparam vl=1.5
    alterparam t1=5u
    alterparam t2=6u
    alterparam t3=16u
    alterparam t4=17u
    set tstop = 50u
    set tmax = 20n
  end
  if $c = 5
    set name = dip20
    alterparam vl=2.0
  end
  if $c = 6
    set name = held
    alterparam vl=0
    alterparam kl=1
    alterparam khold=1
  end
  reset
  tran $tmax $tstop 0 $tmax
  let n = length(time) - 1
  let r_o = i(vso)[n]/$ion_o
  let r_t = i(vst)[n]/$ion_t
  let r_m = i(vsm)[n]/$ion_m
  let isu = (v(xb.pg)[n] - v(xb.su)[n])/$ru
  let su_pct = 100*abs(isu)/$ion_o
  let su_peak_ua = 1e6*vecmax((v(xb.pg) - v(xb.su))/$ru)
  let vdd_min = vecmin(v(vdd))
  let vdd_end = v(vdd)[n]
  let case_ratio = r_o
  if abs(r_t - 1) > abs(case_ratio - 1)
    let case_ratio = r_t
  end
  if abs(r_m - 1) > abs(case_ratio - 1)
    let case_ratio = r_m
  end
  echo "ratio_$name = $&case_ratio"
  echo "su_pct_$name = $&su_pct"
  echo "su_peak_ua_$name = $&su_peak_ua"
  echo "vdd_min_$name = $&vdd_min"
  let worst = $worst
  if abs(case_ratio - 1) > abs(worst - 1)
    let worst = case_ratio
  end
  set worst = "$&worst"
  if abs(vdd_end - $vdd_on) > 1e-3
    echo "void: case $name ends with the pin at $&vdd_end V"
    quit 1
  end
  if su_pct > 1
    echo "void: case $name ends with the start-up branch at $&su_pct % of the bias current"
    quit 1
  end
end

echo "ratio = $worst"
.endc
.end
