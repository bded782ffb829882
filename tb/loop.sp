divladder loop gain by Tian's double injection at the amplifier output, codes 0, 512 and 1023
.include $ROOT/tb/sources.sp
.include $ROOT/spice/dac_core.sp

* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}
bvcmref vcm_ref 0 v={vcm}

* CODE SOURCES
vcode code 0 0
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

* trims at their middle codes, 32 and 8
xtrims tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 0 trims_middle

* DEVICE UNDER TEST
* The loop is broken between the second stage (AO) and everything it drives:
* Cf, Rf, the ladder through IOUT and the rated load all stay on OUT.
xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3
+ vref vcm vcmf ao out vdd 0 dac_core
xload out vcm_src rated_load
vinj out ao dc 0 ac 1
iinj 0 out dc 0 ac 0

* lone unit resistor, read back for the temperature and the bias guard
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u
btemp temp_ref 0 v=temper

.control
set num_threads=1
optran 1 1 1 100n 2m 0

* Tv from voltage injection, Ti from current injection, and the return ratio
* T = (Tv Ti - 1) / (Tv + Ti + 2).
foreach code 0 512 1023
  alter vcode dc = $code
  op
  if abs(v(vcm) - v(vcm_ref)) > 1e-3
    echo "guard: VCM pin off by more than 1 mV at code $code, run void"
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

  * headroom of the cascodes and the tail, where OUT sits lowest
  if $code = 1023
    let vov_margin_xm3c = @n.xdut.xamp.xm3c.nsg13_hv_nmos[vds] - @n.xdut.xamp.xm3c.nsg13_hv_nmos[vdss]
    let vov_margin_xm4c = @n.xdut.xamp.xm4c.nsg13_hv_nmos[vds] - @n.xdut.xamp.xm4c.nsg13_hv_nmos[vdss]
    let vov_margin_xmt = @n.xdut.xamp.xmt.nsg13_hv_pmos[vds] - @n.xdut.xamp.xmt.nsg13_hv_pmos[vdss]
    * A device name that no longer matches leaves the vectors undefined, and
    * the echo below would then print no number, so the run is voided instead.
    let vov_read = vov_margin_xm3c + vov_margin_xm4c + vov_margin_xmt
    if vov_read > -100
      echo "vov_margin_xm3c_v = $&vov_margin_xm3c"
      echo "vov_margin_xm4c_v = $&vov_margin_xm4c"
      echo "vov_margin_xmt_v = $&vov_margin_xmt"
    else
      echo "guard: vds or vdsat of XM3C, XM4C or XMT not read, run void"
      quit 1
    end
  end

  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10 10g
  set voltage_plot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10 10g
  let tv = -{$voltage_plot}.v(ao) / {$voltage_plot}.v(out)
  let ti = i(vinj) / (1 - i(vinj))
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_code{$code}.txt t

  * amplifier gain from INN to AO at 10 Hz, and the loop gain there
  let a0 = {$voltage_plot}.v(ao) / ({$voltage_plot}.v(xdut.iout) - {$voltage_plot}.v(xdut.vcm_i))
  let a0_db = db(a0[0])
  let t_db = db(t[0])
  echo "a0_{$code}_db = $&a0_db"
  echo "t0_{$code}_db = $&t_db"
end
.endc
.end
