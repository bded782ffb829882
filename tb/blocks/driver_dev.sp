driver edge alignment of the ten bits with their switch and dummy loads
.option klu

* SUPPLIES AND HELD NODES
VDD VDD 0 {vdd}
VREF VREF 0 {vref}
VIOUT IOUT 0 {vcm}
VDUMP DUMP 0 {vcm}
VRFB RFB 0 {vcm}
VRS RS 0 {vcm}

* DATA EDGE THROUGH TWO GATES AND THE CODE LINES
* The first gate is sized like the flip-flop output stage, so the edge at the ten drivers is as slow as in dac_core.
VIN DIN 0 pulse(0 {vdd} 20n 0.5n 0.5n 40n 200n)
XN1 DINB DIN 0 0 sg13_hv_nmos w=4u l=0.45u ng=4
XP1 DINB DIN VDD VDD sg13_hv_pmos w=10u l=0.4u ng=4
XN2 DQ DINB 0 0 sg13_hv_nmos w=10u l=0.45u ng=10
XP2 DQ DINB VDD VDD sg13_hv_pmos w=25u l=0.4u ng=10
RB0 DQ D0 20
RB1 DQ D1 20
RB2 DQ D2 20
RB3 DQ D3 20
RB4 DQ D4 20
RB5 DQ D5 20
RB6 DQ D6 20
RB7 DQ D7 20
RB8 DQ D8 20
RB9 DQ D9 20
CB0 D0 0 15f
CB1 D1 0 15f
CB2 D2 0 15f
CB3 D3 0 15f
CB4 D4 0 15f
CB5 D5 0 15f
CB6 D6 0 15f
CB7 D7 0 15f
CB8 D8 0 15f
CB9 D9 0 15f

* DRIVERS AND GATE LINES, AS IN DAC_CORE
XDRV0 D0 GIN0 GIP0 GDN0 GDP0 VDD 0 driver
XDRV1 D1 GIN1 GIP1 GDN1 GDP1 VDD 0 driver
XDRV2 D2 GIN2 GIP2 GDN2 GDP2 VDD 0 driver
XDRV3 D3 GIN3 GIP3 GDN3 GDP3 VDD 0 driver
XDRV4 D4 GIN4 GIP4 GDN4 GDP4 VDD 0 driver
XDRV5 D5 GIN5 GIP5 GDN5 GDP5 VDD 0 driver
XDRV6 D6 GIN6 GIP6 GDN6 GDP6 VDD 0 driver
XDRV7 D7 GIN7 GIP7 GDN7 GDP7 VDD 0 driver
XDRV8 D8 GIN8 GIP8 GDN8 GDP8 VDD 0 driver
XDRV9 D9 GIN9 GIP9 GDN9 GDP9 VDD 0 driver
CGIN0 GIN0 0 10f
CGIP0 GIP0 0 10f
CGDN0 GDN0 0 10f
CGDP0 GDP0 0 10f
CGIN1 GIN1 0 10f
CGIP1 GIP1 0 10f
CGDN1 GDN1 0 10f
CGDP1 GDP1 0 10f
CGIN2 GIN2 0 10f
CGIP2 GIP2 0 10f
CGDN2 GDN2 0 10f
CGDP2 GDP2 0 10f
CGIN3 GIN3 0 10f
CGIP3 GIP3 0 10f
CGDN3 GDN3 0 10f
CGDP3 GDP3 0 10f
CGIN4 GIN4 0 10f
CGIP4 GIP4 0 10f
CGDN4 GDN4 0 10f
CGDP4 GDP4 0 10f
CGIN5 GIN5 0 10f
CGIP5 GIP5 0 10f
CGDN5 GDN5 0 10f
CGDP5 GDP5 0 10f
CGIN6 GIN6 0 10f
CGIP6 GIP6 0 10f
CGDN6 GDN6 0 10f
CGDP6 GDP6 0 10f
CGIN7 GIN7 0 10f
CGIP7 GIP7 0 10f
CGDN7 GDN7 0 10f
CGDP7 GDP7 0 10f
CGIN8 GIN8 0 10f
CGIP8 GIP8 0 10f
CGDN8 GDN8 0 10f
CGDP8 GDP8 0 10f
CGIN9 GIN9 0 10f
CGIP9 GIP9 0 10f
CGDN9 GDN9 0 10f
CGDP9 GDP9 0 10f
XLOAD GIN0 GIP0 GDN0 GDP0 GIN1 GIP1 GDN1 GDP1 GIN2 GIP2 GDN2 GDP2 GIN3 GIP3 GDN3 GDP3
+ GIN4 GIP4 GDN4 GDP4 GIN5 GIP5 GDN5 GDP5 GIN6 GIP6 GDN6 GDP6 GIN7 GIP7 GDN7 GDP7
+ GIN8 GIP8 GDN8 GDP8 DUMP VDD 0 gate_load

* LADDER WITH EVERY BIT SWITCHING
XDUT VREF IOUT DUMP RFB MSB VDD 0
+ GIN0 GIP0 GDN0 GDP0 GIN1 GIP1 GDN1 GDP1 GIN2 GIP2 GDN2 GDP2 GIN3 GIP3 GDN3 GDP3
+ GIN4 GIP4 GDN4 GDP4 GIN5 GIP5 GDN5 GDP5 GIN6 GIP6 GDN6 GDP6 GIN7 GIP7 GDN7 GDP7
+ GIN8 GIP8 GDN8 GDP8 GIN9 GIP9 GDN9 GDP9 ladder_core

* UNIT SWITCH REPLICAS
* Each gate pair drives two copies of the leg switch unit, with +1 mV and -1 mV across them. The
* difference of their currents is twice the conductance times 1 mV, and the gate coupling
* currents, which are far larger during an edge, cancel in it. Every bit carries the same
* four replicas, so they add the same load to each gate line.
.subckt unit_replica A B GN GP VDD VSS
XN B GN A VSS sg13_hv_nmos w=0.45u l=0.45u
XP B GP A VDD sg13_hv_pmos w=0.4u l=0.4u
.ends unit_replica

VRIP0 RIP0 0 {vcm+1m}
VRIM0 RIM0 0 {vcm-1m}
VRDP0 RDP0 0 {vcm+1m}
VRDM0 RDM0 0 {vcm-1m}
XRIP0 RIP0 RS GIN0 GIP0 VDD 0 unit_replica
XRIM0 RIM0 RS GIN0 GIP0 VDD 0 unit_replica
XRDP0 RDP0 RS GDN0 GDP0 VDD 0 unit_replica
XRDM0 RDM0 RS GDN0 GDP0 VDD 0 unit_replica
VRIP1 RIP1 0 {vcm+1m}
VRIM1 RIM1 0 {vcm-1m}
VRDP1 RDP1 0 {vcm+1m}
VRDM1 RDM1 0 {vcm-1m}
XRIP1 RIP1 RS GIN1 GIP1 VDD 0 unit_replica
XRIM1 RIM1 RS GIN1 GIP1 VDD 0 unit_replica
XRDP1 RDP1 RS GDN1 GDP1 VDD 0 unit_replica
XRDM1 RDM1 RS GDN1 GDP1 VDD 0 unit_replica
VRIP2 RIP2 0 {vcm+1m}
VRIM2 RIM2 0 {vcm-1m}
VRDP2 RDP2 0 {vcm+1m}
VRDM2 RDM2 0 {vcm-1m}
XRIP2 RIP2 RS GIN2 GIP2 VDD 0 unit_replica
XRIM2 RIM2 RS GIN2 GIP2 VDD 0 unit_replica
XRDP2 RDP2 RS GDN2 GDP2 VDD 0 unit_replica
XRDM2 RDM2 RS GDN2 GDP2 VDD 0 unit_replica
VRIP3 RIP3 0 {vcm+1m}
VRIM3 RIM3 0 {vcm-1m}
VRDP3 RDP3 0 {vcm+1m}
VRDM3 RDM3 0 {vcm-1m}
XRIP3 RIP3 RS GIN3 GIP3 VDD 0 unit_replica
XRIM3 RIM3 RS GIN3 GIP3 VDD 0 unit_replica
XRDP3 RDP3 RS GDN3 GDP3 VDD 0 unit_replica
XRDM3 RDM3 RS GDN3 GDP3 VDD 0 unit_replica
VRIP4 RIP4 0 {vcm+1m}
VRIM4 RIM4 0 {vcm-1m}
VRDP4 RDP4 0 {vcm+1m}
VRDM4 RDM4 0 {vcm-1m}
XRIP4 RIP4 RS GIN4 GIP4 VDD 0 unit_replica
XRIM4 RIM4 RS GIN4 GIP4 VDD 0 unit_replica
XRDP4 RDP4 RS GDN4 GDP4 VDD 0 unit_replica
XRDM4 RDM4 RS GDN4 GDP4 VDD 0 unit_replica
VRIP5 RIP5 0 {vcm+1m}
VRIM5 RIM5 0 {vcm-1m}
VRDP5 RDP5 0 {vcm+1m}
VRDM5 RDM5 0 {vcm-1m}
XRIP5 RIP5 RS GIN5 GIP5 VDD 0 unit_replica
XRIM5 RIM5 RS GIN5 GIP5 VDD 0 unit_replica
XRDP5 RDP5 RS GDN5 GDP5 VDD 0 unit_replica
XRDM5 RDM5 RS GDN5 GDP5 VDD 0 unit_replica
VRIP6 RIP6 0 {vcm+1m}
VRIM6 RIM6 0 {vcm-1m}
VRDP6 RDP6 0 {vcm+1m}
VRDM6 RDM6 0 {vcm-1m}
XRIP6 RIP6 RS GIN6 GIP6 VDD 0 unit_replica
XRIM6 RIM6 RS GIN6 GIP6 VDD 0 unit_replica
XRDP6 RDP6 RS GDN6 GDP6 VDD 0 unit_replica
XRDM6 RDM6 RS GDN6 GDP6 VDD 0 unit_replica
VRIP7 RIP7 0 {vcm+1m}
VRIM7 RIM7 0 {vcm-1m}
VRDP7 RDP7 0 {vcm+1m}
VRDM7 RDM7 0 {vcm-1m}
XRIP7 RIP7 RS GIN7 GIP7 VDD 0 unit_replica
XRIM7 RIM7 RS GIN7 GIP7 VDD 0 unit_replica
XRDP7 RDP7 RS GDN7 GDP7 VDD 0 unit_replica
XRDM7 RDM7 RS GDN7 GDP7 VDD 0 unit_replica
VRIP8 RIP8 0 {vcm+1m}
VRIM8 RIM8 0 {vcm-1m}
VRDP8 RDP8 0 {vcm+1m}
VRDM8 RDM8 0 {vcm-1m}
XRIP8 RIP8 RS GIN8 GIP8 VDD 0 unit_replica
XRIM8 RIM8 RS GIN8 GIP8 VDD 0 unit_replica
XRDP8 RDP8 RS GDN8 GDP8 VDD 0 unit_replica
XRDM8 RDM8 RS GDN8 GDP8 VDD 0 unit_replica
VRIP9 RIP9 0 {vcm+1m}
VRIM9 RIM9 0 {vcm-1m}
VRDP9 RDP9 0 {vcm+1m}
VRDM9 RDM9 0 {vcm-1m}
XRIP9 RIP9 RS GIN9 GIP9 VDD 0 unit_replica
XRIM9 RIM9 RS GIN9 GIP9 VDD 0 unit_replica
XRDP9 RDP9 RS GDN9 GDP9 VDD 0 unit_replica
XRDM9 RDM9 RS GDN9 GDP9 VDD 0 unit_replica

.control
set num_threads=1
save v(vdd) v(d9)
+ i(vrip0) i(vrim0) i(vrdp0) i(vrdm0) i(vrip1) i(vrim1) i(vrdp1) i(vrdm1)
+ i(vrip2) i(vrim2) i(vrdp2) i(vrdm2) i(vrip3) i(vrim3) i(vrdp3) i(vrdm3)
+ i(vrip4) i(vrim4) i(vrdp4) i(vrdm4) i(vrip5) i(vrim5) i(vrdp5) i(vrdm5)
+ i(vrip6) i(vrim6) i(vrdp6) i(vrdm6) i(vrip7) i(vrim7) i(vrdp7) i(vrdm7)
+ i(vrip8) i(vrim8) i(vrdp8) i(vrdm8) i(vrip9) i(vrim9) i(vrdp9) i(vrdm9)
tran 2p 100n 0 10p
let half = 0.5*v(vdd)[0]
meas tran t_rise when v(d9)=$&half rise=1
meas tran t_fall when v(d9)=$&half fall=1

* MAKE AND BREAK OF EVERY BIT AT HALF ITS FULL CONDUCTANCE
* Rising D makes the IOUT side and breaks the DUMP side, falling D the other way round.
let make_iout = vector(10)
let break_dump = vector(10)
let make_dump = vector(10)
let break_iout = vector(10)
let leg_min = vector(10)
foreach bit 0 1 2 3 4 5 6 7 8 9
  let giout = i(vrim$bit) - i(vrip$bit)
  let gdump = i(vrdm$bit) - i(vrdp$bit)
  meas tran giout_on find giout at=55n
  meas tran gdump_on find gdump at=15n
  let riout = giout/giout_on
  let rdump = gdump/gdump_on
  meas tran t_make_iout when riout=0.5 rise=1
  meas tran t_break_dump when rdump=0.5 fall=1
  meas tran t_make_dump when rdump=0.5 rise=1
  meas tran t_break_iout when riout=0.5 fall=1
  let make_iout[$bit] = t_make_iout - t_rise
  let break_dump[$bit] = t_break_dump - t_rise
  let make_dump[$bit] = t_make_dump - t_fall
  let break_iout[$bit] = t_break_iout - t_fall
  let rsum = riout + rdump
  meas tran leg_rise min rsum from=20n to=35n
  meas tran leg_fall min rsum from=60n to=75n
  let leg_min[$bit] = min(leg_rise, leg_fall)
end

* SKEW BETWEEN BITS AND OVERLAP OF EACH BIT
let skew_make_iout_ns = (vecmax(make_iout) - vecmin(make_iout))*1e9
let skew_break_dump_ns = (vecmax(break_dump) - vecmin(break_dump))*1e9
let skew_make_dump_ns = (vecmax(make_dump) - vecmin(make_dump))*1e9
let skew_break_iout_ns = (vecmax(break_iout) - vecmin(break_iout))*1e9
let skew_ns = max(max(skew_make_iout_ns, skew_break_dump_ns), max(skew_make_dump_ns, skew_break_iout_ns))
let overlap_rise_ns = vecmin(break_dump - make_iout)*1e9
let overlap_fall_ns = vecmin(break_iout - make_dump)*1e9
let overlap_ns = min(overlap_rise_ns, overlap_fall_ns)
let make_ns = max(vecmax(make_iout), vecmax(make_dump))*1e9
let break_ns = max(vecmax(break_dump), vecmax(break_iout))*1e9

* LEG NEVER OPEN
* Sum of both sides' conductance over the two edges, against one side fully on.
let leg_on_min = vecmin(leg_min)
print skew_make_iout_ns skew_break_dump_ns skew_make_dump_ns skew_break_iout_ns skew_ns
print overlap_rise_ns overlap_fall_ns overlap_ns make_ns break_ns leg_on_min
print make_iout break_dump make_dump break_iout
.endc
.end
