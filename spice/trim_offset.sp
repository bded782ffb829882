.subckt trim_offset TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TA TB VREF VCMF IB X SENSE VDD VSS

* REFERENCE SERVO
* The bias sink on IB is the tail of the error amplifier. Its feedback input
* SENSE is a port of its own, joined to X by the level above, so that a bench
* can break the servo loop there.
XA1 DA SENSE IB VSS sg13_hv_nmos w=1u l=8u
XA2 G VREF IB VSS sg13_hv_nmos w=1u l=8u
XA3 DA DA VDD VDD sg13_hv_pmos w=4u l=4u
XA4 G DA VDD VDD sg13_hv_pmos w=4u l=4u
XCC G VDD cap_cmim w=50u l=50u ; 3 % servo overshoot at ff_cold

* MASTER
* I_u is (VREF - VCMF)/(8 R_u) over nmaster fingers, so nmaster alone retunes
* the step at OUT to the gm of the opamp input pair.
.param nmaster=31 ; 0.35 LSB at OUT for an input pair gm of 1.5 mS
XPM X G VDD VDD sg13_hv_pmos w={2u*nmaster} l=8u ng={nmaster}

* REFERENCE STRING
XR1 X R1 VSS rppd w=3u l=180u b=0
XR2 R1 R2 VSS rppd w=3u l=180u b=0
XR3 R2 R3 VSS rppd w=3u l=180u b=0
XR4 R3 R4 VSS rppd w=3u l=180u b=0
XR5 R4 R5 VSS rppd w=3u l=180u b=0
XR6 R5 R6 VSS rppd w=3u l=180u b=0
XR7 R6 R7 VSS rppd w=3u l=180u b=0
XR8 R7 VCMF VSS rppd w=3u l=180u b=0

* BIT SOURCES
XP0 D0 G VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XP1 D1 G VDD VDD sg13_hv_pmos w=4u l=8u ng=2
XP2 D2 G VDD VDD sg13_hv_pmos w=8u l=8u ng=4
XP3 D3 G VDD VDD sg13_hv_pmos w=16u l=8u ng=8
XP4 D4 G VDD VDD sg13_hv_pmos w=32u l=8u ng=16
XP5 D5 G VDD VDD sg13_hv_pmos w=64u l=8u ng=32

* STEERING
* The common source of each pair rides about 1 V above TA and TB, so a pair
* steers fully for TA and TB anywhere from 0.6 V to 0.9 V.
XSA0 TA N0 D0 VDD sg13_hv_pmos w=2u l=1u
XSB0 TB TOS0 D0 VDD sg13_hv_pmos w=2u l=1u
XSA1 TA N1 D1 VDD sg13_hv_pmos w=2u l=1u
XSB1 TB TOS1 D1 VDD sg13_hv_pmos w=2u l=1u
XSA2 TA N2 D2 VDD sg13_hv_pmos w=2u l=1u
XSB2 TB TOS2 D2 VDD sg13_hv_pmos w=2u l=1u
XSA3 TA N3 D3 VDD sg13_hv_pmos w=4u l=1u
XSB3 TB TOS3 D3 VDD sg13_hv_pmos w=4u l=1u
XSA4 TA N4 D4 VDD sg13_hv_pmos w=8u l=1u
XSB4 TB TOS4 D4 VDD sg13_hv_pmos w=8u l=1u
XSA5 TA N5 D5 VDD sg13_hv_pmos w=16u l=1u
XSB5 TB TOS5 D5 VDD sg13_hv_pmos w=16u l=1u

* COMPLEMENTS
XIP0 N0 TOS0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN0 N0 TOS0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP1 N1 TOS1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN1 N1 TOS1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP2 N2 TOS2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN2 N2 TOS2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP3 N3 TOS3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN3 N3 TOS3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP4 N4 TOS4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN4 N4 TOS4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP5 N5 TOS5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN5 N5 TOS5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
.ends
