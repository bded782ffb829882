opamp loop gain by Tian's double injection at the amplifier output, unity feedback and codes 0, 512 and 1023

* SUPPLIES AND REFERENCES
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Csupply vdd 0 100n
Vrefsrc vrefsrc 0 {vref}
Rref vrefsrc vref 10
Cref vref 0 100n
Vcmsrc vcmsrc 0 {vcm}
Rcm vcmsrc vcm 1k
Ccm vcm 0 100n
Vcmf vcmfsrc 0 {vcm}
Rcmf vcmfsrc vcmf 0.2
Ccmf vcmf 0 1u

* LADDER STAND-IN
.include $ROOT/tb/blocks/ladder_stub.sp

* UNITY FEEDBACK
* Cf is shorted here, so this loop gives the open-loop gain and the GBW at
* beta = 1 into the rated load.
Vmeteru vdd vddu 0
Ibu ibu 0 10u
Xu inpu outu aou outu tau tbu ibu vddu 0 opamp
Rinpu vcm inpu 5
Rloadu outu vcmsrc 10k
Cloadu outu vcmsrc 5p
Vinju outu aou dc 0 ac 0
Iinju 0 aou dc 0 ac 0

* CODE 0
Ib0 ib0 0 10u
X0 inp0 inn0 ao0 out0 ta0 tb0 ib0 vdd 0 opamp
Rinp0 vcm inp0 5
Rinn0 iout0 inn0 1
XRf0 iout0 out0 0 rppd w=3u l=180u b=0
XL0 vref iout0 vcmf 0 vdd vdd 0 0 vdd vdd 0 vdd 0 ladder_stub
Cw0 iout0 0 40f ; bus wiring
Rload0 out0 vcmsrc 10k
Cload0 out0 vcmsrc 5p
Vinj0 out0 ao0 dc 0 ac 0
Iinj0 0 ao0 dc 0 ac 0

* CODE 512
Ib512 ib512 0 10u
X512 inp512 inn512 ao512 out512 ta512 tb512 ib512 vdd 0 opamp
Rinp512 vcm inp512 5
Rinn512 iout512 inn512 1
XRf512 iout512 out512 0 rppd w=3u l=180u b=0
XL512 vref iout512 vcmf vdd 0 0 vdd 0 vdd vdd 0 vdd 0 ladder_stub
Cw512 iout512 0 40f ; bus wiring
Rload512 out512 vcmsrc 10k
Cload512 out512 vcmsrc 5p
Vinj512 out512 ao512 dc 0 ac 0
Iinj512 0 ao512 dc 0 ac 0

* CODE 1023
Ib1023 ib1023 0 10u
X1023 inp1023 inn1023 ao1023 out1023 ta1023 tb1023 ib1023 vdd 0 opamp
Rinp1023 vcm inp1023 5
Rinn1023 iout1023 inn1023 1
XRf1023 iout1023 out1023 0 rppd w=3u l=180u b=0
XL1023 vref iout1023 vcmf vdd 0 0 vdd vdd 0 0 vdd vdd 0 ladder_stub
Cw1023 iout1023 0 40f ; bus wiring
Rload1023 out1023 vcmsrc 10k
Cload1023 out1023 vcmsrc 5p
Vinj1023 out1023 ao1023 dc 0 ac 0
Iinj1023 0 ao1023 dc 0 ac 0

.control
set num_threads=1
optran 1 1 1 1u 1m 0

* OPERATING POINT
op
let vcm_err_mv = (v(vcm) - v(vcmsrc))*1000
let offset_mv = (v(outu) - v(vcm))*1000
let out0_mv = (v(out0) - v(vcm))*1000
let out512_v = v(out512) - v(vcm)
let out1023_v = v(out1023) - v(vcm)
let idd_ma = i(vmeteru)*1000
let verr0 = v(inn0) - v(inp0)
let verr1023 = v(inn1023) - v(inp1023)
let a0_dc_db = db(abs((v(out0) - v(out1023))/(verr0 - verr1023)))
print vcm_err_mv offset_mv out0_mv out512_v out1023_v idd_ma a0_dc_db
if abs(vcm_err_mv) > 1
  echo "VCM pin more than 1 mV off its source, run void"
  quit 1
end

* VOLTAGE INJECTION
alter Vinju ac = 1
alter Vinj0 ac = 1
alter Vinj512 ac = 1
alter Vinj1023 ac = 1
ac dec 50 1 10g
set vplot = $curplot

* CURRENT INJECTION
alter Vinju ac = 0
alter Vinj0 ac = 0
alter Vinj512 ac = 0
alter Vinj1023 ac = 0
alter Iinju ac = 1
alter Iinj0 ac = 1
alter Iinj512 ac = 1
alter Iinj1023 ac = 1
ac dec 50 1 10g

* RETURN RATIO
* Tv = -v(ao)/v(out) with the voltage source, Ti = i_amp/i_net with the
* current source, where i_net = -i(Vinj) flows from AO into OUT. The margin is
* folded into (-180, 180] because cph can unwind upward past a right half
* plane zero and would then report a broken loop as 339 degrees.
foreach case u 0 512 1023
  let tv$case = -{$vplot}.v(ao$case)/{$vplot}.v(out$case)
  let inet$case = -i(vinj$case)
  let ti$case = (1 - inet$case)/inet$case
  let t$case = (tv$case*ti$case - 1)/(tv$case + ti$case + 2)
  let mag$case = db(t$case)
  let ph$case = 180*cph(t$case)/pi
  meas ac fc$case when mag$case=0 fall=1
  meas ac phc$case find ph$case at=fc$case
  let pm$case = 180 + phc$case
  if pm$case > 180
    let pm$case = pm$case - 360
  end
  let fc{$case}_mhz = fc$case/1e6
end
meas ac a0_db find magu at=10

let gbw_mhz = fcu_mhz
let pmu_deg = pmu
let pm0_deg = pm0
let pm512_deg = pm512
let pm1023_deg = pm1023
let pm_deg = min(pm0_deg, min(pm512_deg, pm1023_deg))
let fc_mhz = fc0_mhz
if pm512_deg eq pm_deg
  let fc_mhz = fc512_mhz
end
if pm1023_deg eq pm_deg
  let fc_mhz = fc1023_mhz
end
print a0_db gbw_mhz pmu_deg
print pm0_deg pm512_deg pm1023_deg fc0_mhz fc512_mhz fc1023_mhz
print pm_deg fc_mhz
.endc
.end
