* ESTIMATED WIRE LOADS
* Every R and C below is a wire estimate of the floorplan, not a device. They go
* once the block they sit in is drawn and extracted.

.subckt dac_core B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TMSB0 TMSB1 TMSB2 TMSB3 VREF VCM VCMF AO OUT VDD VSS

* BIT DRIVERS
xdrv0 b0_w gin0 gip0 gdn0 gdp0 VDD VSS driver
xdrv1 b1_w gin1 gip1 gdn1 gdp1 VDD VSS driver
xdrv2 b2_w gin2 gip2 gdn2 gdp2 VDD VSS driver
xdrv3 b3_w gin3 gip3 gdn3 gdp3 VDD VSS driver
xdrv4 b4_w gin4 gip4 gdn4 gdp4 VDD VSS driver
xdrv5 b5_w gin5 gip5 gdn5 gdp5 VDD VSS driver
xdrv6 b6_w gin6 gip6 gdn6 gdp6 VDD VSS driver
xdrv7 b7_w gin7 gip7 gdn7 gdp7 VDD VSS driver
xdrv8 b8_w gin8 gip8 gdn8 gdp8 VDD VSS driver
xdrv9 b9_w gin9 gip9 gdn9 gdp9 VDD VSS driver

* dummy gates, every gate line loaded to the 64 switch units of the MSB
xload gin0 gip0 gdn0 gdp0 gin1 gip1 gdn1 gdp1 gin2 gip2 gdn2 gdp2 gin3 gip3 gdn3 gdp3 gin4 gip4 gdn4 gdp4
+ gin5 gip5 gdn5 gdp5 gin6 gip6 gdn6 gdp6 gin7 gip7 gdn7 gdp7 gin8 gip8 gdn8 gdp8 VCMF VDD VSS gate_load

* code lines from the register, 150 um of Metal2 each
rb0 B0 b0_w 20
rb1 B1 b1_w 20
rb2 B2 b2_w 20
rb3 B3 b3_w 20
rb4 B4 b4_w 20
rb5 B5 b5_w 20
rb6 B6 b6_w 20
rb7 B7 b7_w 20
rb8 B8 b8_w 20
rb9 B9 b9_w 20
cb0 b0_w VSS 15f
cb1 b1_w VSS 15f
cb2 b2_w VSS 15f
cb3 b3_w VSS 15f
cb4 b4_w VSS 15f
cb5 b5_w VSS 15f
cb6 b6_w VSS 15f
cb7 b7_w VSS 15f
cb8 b8_w VSS 15f
cb9 b9_w VSS 15f

* gate lines to the switch rows and their dummy gates
cg0 gin0 VSS 10f
cgp0 gip0 VSS 10f
cgd0 gdn0 VSS 10f
cgdp0 gdp0 VSS 10f
cg1 gin1 VSS 10f
cgp1 gip1 VSS 10f
cgd1 gdn1 VSS 10f
cgdp1 gdp1 VSS 10f
cg2 gin2 VSS 10f
cgp2 gip2 VSS 10f
cgd2 gdn2 VSS 10f
cgdp2 gdp2 VSS 10f
cg3 gin3 VSS 10f
cgp3 gip3 VSS 10f
cgd3 gdn3 VSS 10f
cgdp3 gdp3 VSS 10f
cg4 gin4 VSS 10f
cgp4 gip4 VSS 10f
cgd4 gdn4 VSS 10f
cgdp4 gdp4 VSS 10f
cg5 gin5 VSS 10f
cgp5 gip5 VSS 10f
cgd5 gdn5 VSS 10f
cgdp5 gdp5 VSS 10f
cg6 gin6 VSS 10f
cgp6 gip6 VSS 10f
cgd6 gdn6 VSS 10f
cgdp6 gdp6 VSS 10f
cg7 gin7 VSS 10f
cgp7 gip7 VSS 10f
cgd7 gdn7 VSS 10f
cgdp7 gdp7 VSS 10f
cg8 gin8 VSS 10f
cgp8 gip8 VSS 10f
cgd8 gdn8 VSS 10f
cgdp8 gdp8 VSS 10f
cg9 gin9 VSS 10f
cgp9 gip9 VSS 10f
cgd9 gdn9 VSS 10f
cgdp9 gdp9 VSS 10f

* LADDER, SWITCHES AND RF
xcore vref_c iout_c dump_c OUT msb VDD VSS gin0 gip0 gdn0 gdp0 gin1 gip1 gdn1 gdp1 gin2 gip2 gdn2 gdp2 gin3 gip3 gdn3 gdp3 gin4 gip4 gdn4 gdp4 gin5 gip5 gdn5 gdp5 gin6 gip6 gdn6 gdp6 gin7 gip7 gdn7 gdp7 gin8 gip8 gdn8 gdp8 gin9 gip9 gdn9 gdp9 ladder_core

* Routes that carry ladder current are held to 1 ohm each. The estimate takes
* the whole budget, so the linearity benches see the worst allowed route.
rvref VREF vref_c 0.5
riout iout_c iout 1
rdump dump_c VCMF 1
ciout iout VSS 40f
cdump dump_c VSS 60f

* OUTPUT AMPLIFIER
xamp vcm_i iout AO OUT ta tb ibo VDD VSS opamp
rvcm VCM vcm_i 5
cvcm vcm_i VSS 20f
cout OUT VSS 60f

* BIAS AND TRIMS
xbias ibo ibt ibm VDD VSS bias
xtos TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 ta tb VREF VCMF ibt tos_x tos_x VDD VSS trim_offset
xtmsb TMSB0 TMSB1 TMSB2 TMSB3 msb VREF VCMF ibm tmsb_x tmsb_x VDD VSS trim_msb
cta ta VSS 10f
ctb tb VSS 10f
cmsb msb VSS 20f

.ends dac_core
