register capture, output glitch and delay to the MSB switch
.include $ROOT/spice/register.sp
.option klu

* SUPPLIES AND HELD NODES
VSUP VSRC 0 {vdd}
RSUP VSRC VDD 0.5
CDEC VDD 0 100n
VREF VREF 0 {vref}
VIOUT IOUT 0 {vcm}
VDUMP DUMP 0 {vcm}
VRFB RFB 0 {vcm}

* CLOCK AND CODE, 50 OHM, 0.5 NS EDGES
* Codes change 50 ns after the rising edge, exactly at the falling edge.
VCLK CLKS 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 50
VPA PA 0 pwl(0 0 60n 0 60.5n {vdd} 160n {vdd} 160.5n 0 260n 0 260.5n 0 360n 0 360.5n {vdd} 460n {vdd} 460.5n {vdd} 560n {vdd} 560.5n 0 660n 0 660.5n {vdd} 760n {vdd} 760.5n 0)
VPB PB 0 pwl(0 {vdd} 60n {vdd} 60.5n 0 160n 0 160.5n {vdd} 260n {vdd} 260.5n {vdd} 360n {vdd} 360.5n 0 460n 0 460.5n 0 560n 0 560.5n {vdd} 660n {vdd} 660.5n 0 760n 0 760.5n {vdd})
RD0 PA D0 50
RD1 PB D1 50
RD2 PA D2 50
RD3 PB D3 50
RD4 PA D4 50
RD5 PB D5 50
RD6 PA D6 50
RD7 PB D7 50
RD8 PA D8 50
RD9 PB D9 50

XREG CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 VDD 0 register

* CODE LINES, DRIVERS AND GATE LINES
RB0 Q0 B0 20
CB0 B0 0 15f
XDRV0 B0 GIN0 GIP0 GDN0 GDP0 VDD 0 driver
CGIN0 GIN0 0 10f
CGIP0 GIP0 0 10f
CGDN0 GDN0 0 10f
CGDP0 GDP0 0 10f
RB1 Q1 B1 20
CB1 B1 0 15f
XDRV1 B1 GIN1 GIP1 GDN1 GDP1 VDD 0 driver
CGIN1 GIN1 0 10f
CGIP1 GIP1 0 10f
CGDN1 GDN1 0 10f
CGDP1 GDP1 0 10f
RB2 Q2 B2 20
CB2 B2 0 15f
XDRV2 B2 GIN2 GIP2 GDN2 GDP2 VDD 0 driver
CGIN2 GIN2 0 10f
CGIP2 GIP2 0 10f
CGDN2 GDN2 0 10f
CGDP2 GDP2 0 10f
RB3 Q3 B3 20
CB3 B3 0 15f
XDRV3 B3 GIN3 GIP3 GDN3 GDP3 VDD 0 driver
CGIN3 GIN3 0 10f
CGIP3 GIP3 0 10f
CGDN3 GDN3 0 10f
CGDP3 GDP3 0 10f
RB4 Q4 B4 20
CB4 B4 0 15f
XDRV4 B4 GIN4 GIP4 GDN4 GDP4 VDD 0 driver
CGIN4 GIN4 0 10f
CGIP4 GIP4 0 10f
CGDN4 GDN4 0 10f
CGDP4 GDP4 0 10f
RB5 Q5 B5 20
CB5 B5 0 15f
XDRV5 B5 GIN5 GIP5 GDN5 GDP5 VDD 0 driver
CGIN5 GIN5 0 10f
CGIP5 GIP5 0 10f
CGDN5 GDN5 0 10f
CGDP5 GDP5 0 10f
RB6 Q6 B6 20
CB6 B6 0 15f
XDRV6 B6 GIN6 GIP6 GDN6 GDP6 VDD 0 driver
CGIN6 GIN6 0 10f
CGIP6 GIP6 0 10f
CGDN6 GDN6 0 10f
CGDP6 GDP6 0 10f
RB7 Q7 B7 20
CB7 B7 0 15f
XDRV7 B7 GIN7 GIP7 GDN7 GDP7 VDD 0 driver
CGIN7 GIN7 0 10f
CGIP7 GIP7 0 10f
CGDN7 GDN7 0 10f
CGDP7 GDP7 0 10f
RB8 Q8 B8 20
CB8 B8 0 15f
XDRV8 B8 GIN8 GIP8 GDN8 GDP8 VDD 0 driver
CGIN8 GIN8 0 10f
CGIP8 GIP8 0 10f
CGDN8 GDN8 0 10f
CGDP8 GDP8 0 10f
RB9 Q9 B9 20
CB9 B9 0 15f
XDRV9 B9 GIN9 GIP9 GDN9 GDP9 VDD 0 driver
CGIN9 GIN9 0 10f
CGIP9 GIP9 0 10f
CGDN9 GDN9 0 10f
CGDP9 GDP9 0 10f

XDUT VREF IOUT DUMP RFB MSB VDD 0
+ GIN0 GIP0 GDN0 GDP0 GIN1 GIP1 GDN1 GDP1 GIN2 GIP2 GDN2 GDP2 GIN3 GIP3 GDN3 GDP3 GIN4 GIP4 GDN4 GDP4 GIN5 GIP5 GDN5 GDP5 GIN6 GIP6 GDN6 GDP6 GIN7 GIP7 GDN7 GDP7 GIN8 GIP8 GDN8 GDP8 GIN9 GIP9 GDN9 GDP9 ladder_core

* MSB SWITCH REPLICAS, +1 MV AND -1 MV, AS IN THE DRIVER BENCH
VRS RS 0 {vcm}
VRIOP RIOP 0 {vcm+1m}
VRIOM RIOM 0 {vcm-1m}
VRDUP RDUP 0 {vcm+1m}
VRDUM RDUM 0 {vcm-1m}
XRIOP RIOP RS GIN9 GIP9 VDD 0 ladder_switch
XRIOM RIOM RS GIN9 GIP9 VDD 0 ladder_switch
XRDUP RDUP RS GDN9 GDP9 VDD 0 ladder_switch
XRDUM RDUM RS GDN9 GDP9 VDD 0 ladder_switch

* LATCH STARTING STATES
* The operating point cannot settle a latch, so every flip-flop starts holding its first code.
.nodeset v(xreg.xff0.m)=0 v(xreg.xff0.mb)={vdd} v(xreg.xff0.s)={vdd} v(xreg.xff0.sb)=0
.nodeset v(xreg.xff1.m)={vdd} v(xreg.xff1.mb)=0 v(xreg.xff1.s)=0 v(xreg.xff1.sb)={vdd}
.nodeset v(xreg.xff2.m)=0 v(xreg.xff2.mb)={vdd} v(xreg.xff2.s)={vdd} v(xreg.xff2.sb)=0
.nodeset v(xreg.xff3.m)={vdd} v(xreg.xff3.mb)=0 v(xreg.xff3.s)=0 v(xreg.xff3.sb)={vdd}
.nodeset v(xreg.xff4.m)=0 v(xreg.xff4.mb)={vdd} v(xreg.xff4.s)={vdd} v(xreg.xff4.sb)=0
.nodeset v(xreg.xff5.m)={vdd} v(xreg.xff5.mb)=0 v(xreg.xff5.s)=0 v(xreg.xff5.sb)={vdd}
.nodeset v(xreg.xff6.m)=0 v(xreg.xff6.mb)={vdd} v(xreg.xff6.s)={vdd} v(xreg.xff6.sb)=0
.nodeset v(xreg.xff7.m)={vdd} v(xreg.xff7.mb)=0 v(xreg.xff7.s)=0 v(xreg.xff7.sb)={vdd}
.nodeset v(xreg.xff8.m)=0 v(xreg.xff8.mb)={vdd} v(xreg.xff8.s)={vdd} v(xreg.xff8.sb)=0
.nodeset v(xreg.xff9.m)={vdd} v(xreg.xff9.mb)=0 v(xreg.xff9.s)=0 v(xreg.xff9.sb)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(q0) v(q1) v(q8) v(q9) i(vriop) i(vriom) i(vrdup) i(vrdum)
tran 0.1n 880n
let half = 0.5*v(vdd)[0]
let gio = i(vriom) - i(vriop)
let gdu = i(vrdum) - i(vrdup)
meas tran gio_on find gio at=50n
meas tran gdu_on find gdu at=150n
let rio = gio/gio_on
let rdu = gdu/gdu_on

* CAPTURE, ONE CHECK PER CYCLE ON FOUR BITS
compose expect_a values 0 1 0 0 1 1 0 1 0
let errors = 0
let k = 0
while k < 9
  let t = 40e-9 + k*100e-9
  meas tran qa find v(q0) at=$&t
  meas tran qb find v(q1) at=$&t
  meas tran qc find v(q8) at=$&t
  meas tran qd find v(q9) at=$&t
  let ea = expect_a[k]
  let eb = 1 - ea
  if abs(qa/half/2 - ea) > 0.1
    let errors = errors + 1
  end
  if abs(qb/half/2 - eb) > 0.1
    let errors = errors + 1
  end
  if abs(qc/half/2 - ea) > 0.1
    let errors = errors + 1
  end
  if abs(qd/half/2 - eb) > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end
let capture_errors = errors
print capture_errors

* Q MOVEMENT AROUND EVERY FALLING EDGE
let glitch = 0
let k = 0
while k < 9
  let t0 = 58e-9 + k*100e-9
  let t1 = 90e-9 + k*100e-9
  meas tran qa find v(q0) at=$&t0
  meas tran qa_max max v(q0) from=$&t0 to=$&t1
  meas tran qa_min min v(q0) from=$&t0 to=$&t1
  meas tran qd find v(q9) at=$&t0
  meas tran qd_max max v(q9) from=$&t0 to=$&t1
  meas tran qd_min min v(q9) from=$&t0 to=$&t1
  let g = max(max(qa_max - qa, qa - qa_min), max(qd_max - qd, qd - qd_min))
  if g > glitch
    let glitch = g
  end
  let k = k + 1
end
let glitch_mv = glitch*1e3
print glitch_mv

* CLOCK TO Q AND TO THE MSB SWITCH, BOTH DIRECTIONS
meas tran t_clk1 when v(clk)=$&half rise=2
meas tran t_clk2 when v(clk)=$&half rise=3
meas tran t_q_fall when v(q9)=$&half fall=1 from=100n
meas tran t_q_rise when v(q9)=$&half rise=1 from=200n
meas tran t_du_make when rdu=0.5 rise=1 from=100n
meas tran t_io_off when rio=0.01 fall=1 from=100n
meas tran t_io_make when rio=0.5 rise=1 from=200n
meas tran t_du_off when rdu=0.01 fall=1 from=200n
let clk_q_ns = max(t_q_fall - t_clk1, t_q_rise - t_clk2)*1e9
let clk_make_ns = max(t_du_make - t_clk1, t_io_make - t_clk2)*1e9
let clk_switch_ns = max(t_io_off - t_clk1, t_du_off - t_clk2)*1e9
print clk_q_ns clk_make_ns clk_switch_ns
.endc
.end
