ladder core weights, switch drops and IOUT capacitance

* SUPPLIES AND HELD NODES
VDD VDD 0 {vdd}
VREF VREF 0 {vref}
VIOUT IOUT 0 {vcm} ac 1
VDUMP DUMP 0 {vcm}
VRFB RFB 0 {vcm}

* GATE LEVELS FROM BIT SOURCES
.subckt gate_levels B GIN GIP GDN GDP
BGIN GIN 0 V={vdd}*v(B)
BGIP GIP 0 V={vdd}*(1-v(B))
BGDN GDN 0 V={vdd}*(1-v(B))
BGDP GDP 0 V={vdd}*v(B)
.ends gate_levels
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0
VB5 B5 0 0
VB6 B6 0 0
VB7 B7 0 0
VB8 B8 0 0
VB9 B9 0 0
XG0 B0 GIN0 GIP0 GDN0 GDP0 gate_levels
XG1 B1 GIN1 GIP1 GDN1 GDP1 gate_levels
XG2 B2 GIN2 GIP2 GDN2 GDP2 gate_levels
XG3 B3 GIN3 GIP3 GDN3 GDP3 gate_levels
XG4 B4 GIN4 GIP4 GDN4 GDP4 gate_levels
XG5 B5 GIN5 GIP5 GDN5 GDP5 gate_levels
XG6 B6 GIN6 GIP6 GDN6 GDP6 gate_levels
XG7 B7 GIN7 GIP7 GDN7 GDP7 gate_levels
XG8 B8 GIN8 GIP8 GDN8 GDP8 gate_levels
XG9 B9 GIN9 GIP9 GDN9 GDP9 gate_levels

XDUT VREF IOUT DUMP RFB MSB VDD 0
+ GIN0 GIP0 GDN0 GDP0 GIN1 GIP1 GDN1 GDP1 GIN2 GIP2 GDN2 GDP2 GIN3 GIP3 GDN3 GDP3
+ GIN4 GIP4 GDN4 GDP4 GIN5 GIP5 GDN5 GDP5 GIN6 GIP6 GDN6 GDP6 GIN7 GIP7 GDN7 GDP7
+ GIN8 GIP8 GDN8 GDP8 GIN9 GIP9 GDN9 GDP9 ladder_core

* RESISTORS ALONE, LEGS WIRED TO IOUT AS AT CODE 1023
* The same units with the switches left out, to split the IOUT capacitance.
VIOUTR IOUTR 0 {vcm} ac 1
VREFR VREFR 0 {vref}
XRS9 VREFR RN8 0 rppd w=3u l=180u b=0
XRS8 RN8 RN7 0 rppd w=3u l=180u b=0
XRS7 RN7 RN6 0 rppd w=3u l=180u b=0
XRS6 RN6 RN5 0 rppd w=3u l=180u b=0
XRS5 RN5 RN4 0 rppd w=3u l=180u b=0
XRS4 RN4 RN3 0 rppd w=3u l=180u b=0
XRS3 RN3 RN2 0 rppd w=3u l=180u b=0
XRS2 RN2 RN1 0 rppd w=3u l=180u b=0
XRS1 RN1 RN0 0 rppd w=3u l=180u b=0
XRL9A VREFR RL9 0 rppd w=3u l=180u b=0
XRL9B RL9 IOUTR 0 rppd w=3u l=180u b=0
XRL8A RN8 RL8 0 rppd w=3u l=180u b=0
XRL8B RL8 IOUTR 0 rppd w=3u l=180u b=0
XRL7A RN7 RL7 0 rppd w=3u l=180u b=0
XRL7B RL7 IOUTR 0 rppd w=3u l=180u b=0
XRL6A RN6 RL6 0 rppd w=3u l=180u b=0
XRL6B RL6 IOUTR 0 rppd w=3u l=180u b=0
XRL5A RN5 RL5 0 rppd w=3u l=180u b=0
XRL5B RL5 IOUTR 0 rppd w=3u l=180u b=0
XRL4A RN4 RL4 0 rppd w=3u l=180u b=0
XRL4B RL4 IOUTR 0 rppd w=3u l=180u b=0
XRL3A RN3 RL3 0 rppd w=3u l=180u b=0
XRL3B RL3 IOUTR 0 rppd w=3u l=180u b=0
XRL2A RN2 RL2 0 rppd w=3u l=180u b=0
XRL2B RL2 IOUTR 0 rppd w=3u l=180u b=0
XRL1A RN1 RL1 0 rppd w=3u l=180u b=0
XRL1B RL1 IOUTR 0 rppd w=3u l=180u b=0
XRL0A RN0 RL0 0 rppd w=3u l=180u b=0
XRL0B RL0 IOUTR 0 rppd w=3u l=180u b=0
XRTA RN0 RLT 0 rppd w=3u l=180u b=0
XRTB RLT DUMP 0 rppd w=3u l=180u b=0
XRF IOUTR RFB 0 rppd w=3u l=180u b=0

.control
set num_threads=1

* CODE 0
op
let x = i(viout)
set izero = $&x
let x = v(xdut.s0) - v(dump)
set dump0 = $&x
let x = v(xdut.s0) - v(xdut.st)
set dumpdiff0 = $&x
let x = v(xdut.s1) - v(dump)
set dump1 = $&x
let x = v(xdut.s1) - v(xdut.st)
set dumpdiff1 = $&x
let x = v(xdut.s2) - v(dump)
set dump2 = $&x
let x = v(xdut.s2) - v(xdut.st)
set dumpdiff2 = $&x
let x = v(xdut.s3) - v(dump)
set dump3 = $&x
let x = v(xdut.s3) - v(xdut.st)
set dumpdiff3 = $&x
let x = v(xdut.s4) - v(dump)
set dump4 = $&x
let x = v(xdut.s4) - v(xdut.st)
set dumpdiff4 = $&x
let x = v(xdut.s5) - v(dump)
set dump5 = $&x
let x = v(xdut.s5) - v(xdut.st)
set dumpdiff5 = $&x
let x = v(xdut.s6) - v(dump)
set dump6 = $&x
let x = v(xdut.s6) - v(xdut.st)
set dumpdiff6 = $&x
let x = v(xdut.s7) - v(dump)
set dump7 = $&x
let x = v(xdut.s7) - v(xdut.st)
set dumpdiff7 = $&x
let x = v(xdut.s8) - v(dump)
set dump8 = $&x
let x = v(xdut.s8) - v(xdut.st)
set dumpdiff8 = $&x
let x = v(msb) - v(dump)
set dump9 = $&x
let x = v(msb) - v(xdut.st)
set dumpdiff9 = $&x
let x = v(xdut.st) - v(dump)
set dump10 = $&x

* SINGLE BITS
alter vb0 dc 1
op
let x = i(viout) - $izero
set ib0 = $&x
alter vb0 dc 0
alter vb1 dc 1
op
let x = i(viout) - $izero
set ib1 = $&x
alter vb1 dc 0
alter vb2 dc 1
op
let x = i(viout) - $izero
set ib2 = $&x
alter vb2 dc 0
alter vb3 dc 1
op
let x = i(viout) - $izero
set ib3 = $&x
alter vb3 dc 0
alter vb4 dc 1
op
let x = i(viout) - $izero
set ib4 = $&x
alter vb4 dc 0
alter vb5 dc 1
op
let x = i(viout) - $izero
set ib5 = $&x
alter vb5 dc 0
alter vb6 dc 1
op
let x = i(viout) - $izero
set ib6 = $&x
alter vb6 dc 0
alter vb7 dc 1
op
let x = i(viout) - $izero
set ib7 = $&x
alter vb7 dc 0
alter vb8 dc 1
op
let x = i(viout) - $izero
set ib8 = $&x
alter vb8 dc 0
alter vb9 dc 1
op
let x = i(viout) - $izero
set ib9 = $&x
alter vb9 dc 0

* CODE 511
alter vb0 dc 1
alter vb1 dc 1
alter vb2 dc 1
alter vb3 dc 1
alter vb4 dc 1
alter vb5 dc 1
alter vb6 dc 1
alter vb7 dc 1
alter vb8 dc 1
op
let x = i(viout) - $izero
set i511 = $&x

* CODE 1023
alter vb9 dc 1
op
let x = v(xdut.s0) - v(iout)
set on0 = $&x
let x = v(xdut.s0) - v(xdut.st)
set ondiff0 = $&x
let x = v(xdut.s1) - v(iout)
set on1 = $&x
let x = v(xdut.s1) - v(xdut.st)
set ondiff1 = $&x
let x = v(xdut.s2) - v(iout)
set on2 = $&x
let x = v(xdut.s2) - v(xdut.st)
set ondiff2 = $&x
let x = v(xdut.s3) - v(iout)
set on3 = $&x
let x = v(xdut.s3) - v(xdut.st)
set ondiff3 = $&x
let x = v(xdut.s4) - v(iout)
set on4 = $&x
let x = v(xdut.s4) - v(xdut.st)
set ondiff4 = $&x
let x = v(xdut.s5) - v(iout)
set on5 = $&x
let x = v(xdut.s5) - v(xdut.st)
set ondiff5 = $&x
let x = v(xdut.s6) - v(iout)
set on6 = $&x
let x = v(xdut.s6) - v(xdut.st)
set ondiff6 = $&x
let x = v(xdut.s7) - v(iout)
set on7 = $&x
let x = v(xdut.s7) - v(xdut.st)
set ondiff7 = $&x
let x = v(xdut.s8) - v(iout)
set on8 = $&x
let x = v(xdut.s8) - v(xdut.st)
set ondiff8 = $&x
let x = v(msb) - v(iout)
set on9 = $&x
let x = v(msb) - v(xdut.st)
set ondiff9 = $&x
let x = v(xdut.st) - v(dump)
set on10 = $&x
let iall = i(viout) - $izero
let lsb = iall/1023
let lsb_na = lsb*1e9
let iall_ua = iall*1e6
let ivref_ua = -i(vref)*1e6
let izero_pa = $izero*1e12
print lsb_na iall_ua ivref_ua izero_pa
let worst_err = 0
let weight_b0 = $ib0/lsb
let weight_err_b0 = weight_b0 - 1
print weight_b0 weight_err_b0
if abs(weight_err_b0) > abs(worst_err)
  let worst_err = weight_err_b0
end
let weight_b1 = $ib1/lsb
let weight_err_b1 = weight_b1 - 2
print weight_b1 weight_err_b1
if abs(weight_err_b1) > abs(worst_err)
  let worst_err = weight_err_b1
end
let weight_b2 = $ib2/lsb
let weight_err_b2 = weight_b2 - 4
print weight_b2 weight_err_b2
if abs(weight_err_b2) > abs(worst_err)
  let worst_err = weight_err_b2
end
let weight_b3 = $ib3/lsb
let weight_err_b3 = weight_b3 - 8
print weight_b3 weight_err_b3
if abs(weight_err_b3) > abs(worst_err)
  let worst_err = weight_err_b3
end
let weight_b4 = $ib4/lsb
let weight_err_b4 = weight_b4 - 16
print weight_b4 weight_err_b4
if abs(weight_err_b4) > abs(worst_err)
  let worst_err = weight_err_b4
end
let weight_b5 = $ib5/lsb
let weight_err_b5 = weight_b5 - 32
print weight_b5 weight_err_b5
if abs(weight_err_b5) > abs(worst_err)
  let worst_err = weight_err_b5
end
let weight_b6 = $ib6/lsb
let weight_err_b6 = weight_b6 - 64
print weight_b6 weight_err_b6
if abs(weight_err_b6) > abs(worst_err)
  let worst_err = weight_err_b6
end
let weight_b7 = $ib7/lsb
let weight_err_b7 = weight_b7 - 128
print weight_b7 weight_err_b7
if abs(weight_err_b7) > abs(worst_err)
  let worst_err = weight_err_b7
end
let weight_b8 = $ib8/lsb
let weight_err_b8 = weight_b8 - 256
print weight_b8 weight_err_b8
if abs(weight_err_b8) > abs(worst_err)
  let worst_err = weight_err_b8
end
let weight_b9 = $ib9/lsb
let weight_err_b9 = weight_b9 - 512
print weight_b9 weight_err_b9
if abs(weight_err_b9) > abs(worst_err)
  let worst_err = weight_err_b9
end
let weight_err_max = abs(worst_err)
let carry_512_err = (iall - 2*$i511)/lsb - 1
print weight_err_max carry_512_err

* SWITCH DROPS
let drop_diff_mv = 0
let d = 1e3*abs($ondiff0)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff1)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff2)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff3)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff4)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff5)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff6)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff7)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff8)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($ondiff9)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff0)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff1)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff2)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff3)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff4)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff5)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff6)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff7)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff8)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let d = 1e3*abs($dumpdiff9)
if d > drop_diff_mv
  let drop_diff_mv = d
end
let msb_drop_mv = 1e3*$on9
let msb_dump_drop_mv = 1e3*$dump9
let term_drop_mv = 1e3*$dump10
print drop_diff_mv msb_drop_mv msb_dump_drop_mv term_drop_mv
let drop_diff_b0_uv = 1e6*$ondiff0
let drop_diff_b1_uv = 1e6*$ondiff1
let drop_diff_b2_uv = 1e6*$ondiff2
let drop_diff_b3_uv = 1e6*$ondiff3
let drop_diff_b4_uv = 1e6*$ondiff4
let drop_diff_b5_uv = 1e6*$ondiff5
let drop_diff_b6_uv = 1e6*$ondiff6
let drop_diff_b7_uv = 1e6*$ondiff7
let drop_diff_b8_uv = 1e6*$ondiff8
let drop_diff_b9_uv = 1e6*$ondiff9
print drop_diff_b0_uv drop_diff_b1_uv drop_diff_b2_uv drop_diff_b3_uv drop_diff_b4_uv drop_diff_b5_uv drop_diff_b6_uv drop_diff_b7_uv drop_diff_b8_uv drop_diff_b9_uv

* IOUT CAPACITANCE AT 10 MHZ
ac lin 1 10meg 10meg
let c_iout_1023_pf = imag(-i(viout))/(2*pi*10e6)*1e12
let c_res_1023_pf = imag(-i(vioutr))/(2*pi*10e6)*1e12
let c_switch_1023_pf = c_iout_1023_pf - c_res_1023_pf
print c_iout_1023_pf c_res_1023_pf c_switch_1023_pf
alter vb0 dc 0
alter vb1 dc 0
alter vb2 dc 0
alter vb3 dc 0
alter vb4 dc 0
alter vb5 dc 0
alter vb6 dc 0
alter vb7 dc 0
alter vb8 dc 0
alter vb9 dc 0
ac lin 1 10meg 10meg
let c_iout_0_pf = imag(-i(viout))/(2*pi*10e6)*1e12
print c_iout_0_pf
.endc
.end
