* LADDER STAND-IN
* The ladder of ladder_core with one transmission gate pair per leg, sized in
* units as in ladder_core. The lower legs get a single unit each, which leaves
* their drops unmatched but keeps the capacitance on IOUT and DUMP. The MSB leg
* has its own gates, the other nine share one set.

.subckt stub_switch A B GN GP VDD VSS units=1
XN A GN B VSS sg13_hv_nmos w={1.6u*units} l=0.45u ng={units}
XP A GP B VDD sg13_hv_pmos w={0.4u*units} l=0.4u ng={units}
.ends stub_switch

.subckt stub_leg N IOUT DUMP GIN GIP GDN GDP VDD VSS units=1
XRA N L VSS rppd w=3u l=180u b=0
XRB L S VSS rppd w=3u l=180u b=0
XSI S IOUT GIN GIP VDD VSS stub_switch units={units}
XSD S DUMP GDN GDP VDD VSS stub_switch units={units}
.ends stub_leg

.subckt ladder_stub VREF IOUT DUMP GIN9 GIP9 GDN9 GDP9 GIN GIP GDN GDP VDD VSS
XRS9 VREF N8 VSS rppd w=3u l=180u b=0
XRS8 N8 N7 VSS rppd w=3u l=180u b=0
XRS7 N7 N6 VSS rppd w=3u l=180u b=0
XRS6 N6 N5 VSS rppd w=3u l=180u b=0
XRS5 N5 N4 VSS rppd w=3u l=180u b=0
XRS4 N4 N3 VSS rppd w=3u l=180u b=0
XRS3 N3 N2 VSS rppd w=3u l=180u b=0
XRS2 N2 N1 VSS rppd w=3u l=180u b=0
XRS1 N1 N0 VSS rppd w=3u l=180u b=0
XL9 VREF IOUT DUMP GIN9 GIP9 GDN9 GDP9 VDD VSS stub_leg units=64
XL8 N8 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=32
XL7 N7 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=16
XL6 N6 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=8
XL5 N5 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=4
XL4 N4 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=2
XL3 N3 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=1
XL2 N2 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=1
XL1 N1 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=1
XL0 N0 IOUT DUMP GIN GIP GDN GDP VDD VSS stub_leg units=1
XRTA N0 LT VSS rppd w=3u l=180u b=0
XRTB LT DUMP VSS rppd w=3u l=180u b=0
.ends ladder_stub
