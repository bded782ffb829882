driver make before break on the MSB and LSB legs
.option klu

* SUPPLIES AND HELD NODES
VDD VDD 0 {vdd}
VREF VREF 0 {vref}
VIOUT IOUT 0 {vcm}
VDUMP DUMP 0 {vcm}
VRFB RFB 0 {vcm}
VHI HI 0 {vdd}

* DATA EDGE THROUGH TWO GATES AND THE CODE LINE
VIN DIN 0 pulse(0 {vdd} 20n 0.5n 0.5n 40n 200n)
XN1 DINB DIN 0 0 sg13_hv_nmos w=1u l=0.45u
XP1 DINB DIN VDD VDD sg13_hv_pmos w=2.5u l=0.4u
XN2 DQ DINB 0 0 sg13_hv_nmos w=1u l=0.45u
XP2 DQ DINB VDD VDD sg13_hv_pmos w=2.5u l=0.4u
RB9 DQ D9 20
CB9 D9 0 15f
RB0 DQ D0 20
CB0 D0 0 15f

XDRV9 D9 GIN9 GIP9 GDN9 GDP9 VDD 0 driver
XDRV0 D0 GIN0 GIP0 GDN0 GDP0 VDD 0 driver
CGIN9 GIN9 0 10f
CGIP9 GIP9 0 10f
CGDN9 GDN9 0 10f
CGDP9 GDP9 0 10f
CGIN0 GIN0 0 10f
CGIP0 GIP0 0 10f
CGDN0 GDN0 0 10f
CGDP0 GDP0 0 10f

* BITS 1 TO 8 STEERED TO DUMP
XDUT VREF IOUT DUMP RFB MSB VDD 0
+ GIN0 GIP0 GDN0 GDP0 0 HI HI 0 0 HI HI 0 0 HI HI 0 0 HI HI 0
+ 0 HI HI 0 0 HI HI 0 0 HI HI 0 0 HI HI 0 GIN9 GIP9 GDN9 GDP9 ladder_core

* UNIT SWITCH REPLICAS
* Each gate pair drives two copies of one switch unit, with +1 mV and -1 mV across them. The
* difference of their currents is twice the conductance times 1 mV, and the gate coupling
* currents, which are far larger during an edge, cancel in it.
VRS RS 0 {vcm}
VRIO9P RIO9P 0 {vcm+1m}
VRIO9M RIO9M 0 {vcm-1m}
VRDU9P RDU9P 0 {vcm+1m}
VRDU9M RDU9M 0 {vcm-1m}
VRIO0P RIO0P 0 {vcm+1m}
VRIO0M RIO0M 0 {vcm-1m}
VRDU0P RDU0P 0 {vcm+1m}
VRDU0M RDU0M 0 {vcm-1m}
XRIO9P RIO9P RS GIN9 GIP9 VDD 0 ladder_switch
XRIO9M RIO9M RS GIN9 GIP9 VDD 0 ladder_switch
XRDU9P RDU9P RS GDN9 GDP9 VDD 0 ladder_switch
XRDU9M RDU9M RS GDN9 GDP9 VDD 0 ladder_switch
XRIO0P RIO0P RS GIN0 GIP0 VDD 0 ladder_switch
XRIO0M RIO0M RS GIN0 GIP0 VDD 0 ladder_switch
XRDU0P RDU0P RS GDN0 GDP0 VDD 0 ladder_switch
XRDU0M RDU0M RS GDN0 GDP0 VDD 0 ladder_switch

.control
set num_threads=1
save v(vdd) v(d9) v(msb) v(vref) i(viout) i(vrio9p) i(vrio9m) i(vrdu9p) i(vrdu9m) i(vrio0p) i(vrio0m) i(vrdu0p) i(vrdu0m)
tran 5p 100n
let gio9 = i(vrio9m) - i(vrio9p)
let gdu9 = i(vrdu9m) - i(vrdu9p)
let gio0 = i(vrio0m) - i(vrio0p)
let gdu0 = i(vrdu0m) - i(vrdu0p)
let half = 0.5*v(vdd)[0]

* CONDUCTANCE OF EACH GATE PAIR AGAINST ITS FULL ON VALUE
meas tran gio9_on find gio9 at=55n
meas tran gdu9_on find gdu9 at=15n
meas tran gio0_on find gio0 at=55n
meas tran gdu0_on find gdu0 at=15n
let rio9 = gio9/gio9_on
let rdu9 = gdu9/gdu9_on
let rio0 = gio0/gio0_on
let rdu0 = gdu0/gdu0_on

* EDGES OF D AT THE DRIVER
meas tran t_rise when v(d9)=$&half rise=1
meas tran t_fall when v(d9)=$&half fall=1

* MAKE AND BREAK AT HALF CONDUCTANCE
meas tran t_io9_make when rio9=0.5 rise=1
meas tran t_du9_break when rdu9=0.5 fall=1
meas tran t_du9_make when rdu9=0.5 rise=1
meas tran t_io9_break when rio9=0.5 fall=1
meas tran t_io0_make when rio0=0.5 rise=1
meas tran t_du0_break when rdu0=0.5 fall=1
meas tran t_du0_make when rdu0=0.5 rise=1
meas tran t_io0_break when rio0=0.5 fall=1
let overlap_msb_rise_ns = (t_du9_break - t_io9_make)*1e9
let overlap_msb_fall_ns = (t_io9_break - t_du9_make)*1e9
let overlap_lsb_rise_ns = (t_du0_break - t_io0_make)*1e9
let overlap_lsb_fall_ns = (t_io0_break - t_du0_make)*1e9
let overlap_ns = min(min(overlap_msb_rise_ns, overlap_msb_fall_ns), min(overlap_lsb_rise_ns, overlap_lsb_fall_ns))
let make_ns = max(max(t_io9_make - t_rise, t_du9_make - t_fall), max(t_io0_make - t_rise, t_du0_make - t_fall))*1e9
print overlap_msb_rise_ns overlap_msb_fall_ns overlap_lsb_rise_ns overlap_lsb_fall_ns overlap_ns make_ns

* OFF SIDE BELOW 1 PERCENT, FROM THE D EDGE
meas tran t_du9_off when rdu9=0.01 fall=1
meas tran t_io9_off when rio9=0.01 fall=1
meas tran t_du0_off when rdu0=0.01 fall=1
meas tran t_io0_off when rio0=0.01 fall=1
let off_ns = max(max(t_du9_off - t_rise, t_io9_off - t_fall), max(t_du0_off - t_rise, t_io0_off - t_fall))*1e9
print off_ns

* MSB CURRENT INTO IOUT WITHIN 1 PERCENT OF ITS STEP
meas tran iout_lo find i(viout) at=15n
meas tran iout_hi find i(viout) at=55n
let iout_err = abs((i(viout) - iout_hi)/(iout_hi - iout_lo))
let dump_err = abs((i(viout) - iout_lo)/(iout_hi - iout_lo))
meas tran t_settle_rise when iout_err=0.01 cross=last from=20n to=58n
meas tran t_settle_fall when dump_err=0.01 cross=last from=60n to=98n
let settle_rise_ns = (t_settle_rise - t_rise)*1e9
let settle_fall_ns = (t_settle_fall - t_fall)*1e9
print settle_rise_ns settle_fall_ns

* MSB LEG VOLTAGE THROUGH THE EDGES
let leg9 = v(vref) - v(msb)
meas tran leg9_dc find leg9 at=15n
meas tran leg9_min min leg9 from=19n to=80n
meas tran leg9_max max leg9 from=19n to=80n
let msb_leg_min_ratio = leg9_min/leg9_dc
let msb_leg_max_ratio = leg9_max/leg9_dc
print msb_leg_min_ratio msb_leg_max_ratio
.endc
.end
