.subckt trim_msb TMSB0 TMSB1 TMSB2 TMSB3 MSB VREF VCMF IB X SENSE VDD VSS

* REFERENCE SERVO
* The bias sink on IB is the tail of the error amplifier. Its feedback input
* SENSE is a port of its own, joined to X by the level above, so that a bench
* can break the servo loop there.
XA1 DA SENSE IB VSS sg13_hv_nmos w=1u l=8u
XA2 G VREF IB VSS sg13_hv_nmos w=1u l=8u
XA3 DA DA VDD VDD sg13_hv_pmos w=4u l=4u
XA4 G DA VDD VDD sg13_hv_pmos w=4u l=4u
XCC G VDD cap_cmim w=50u l=50u ; 5 % servo overshoot at ff_cold

* MASTER
XPM X G VDD VDD sg13_hv_pmos w=80u l=16u ng=20 ; 20 units of XPC

* REFERENCE STRING
XR1 X R1 VSS rppd w=3u l=180u b=0
XR2 R1 R2 VSS rppd w=3u l=180u b=0
XR3 R2 R3 VSS rppd w=3u l=180u b=0
XR4 R3 R4 VSS rppd w=3u l=180u b=0
XR5 R4 R5 VSS rppd w=3u l=180u b=0
XR6 R5 R6 VSS rppd w=3u l=180u b=0
XR7 R6 R7 VSS rppd w=3u l=180u b=0
XR8 R7 VCMF VSS rppd w=3u l=180u b=0

* DIVIDER
* I_s is (VREF - VCMF)/(8 R_u)/20/34, which makes the step 1024/5440 of an LSB
* at every corner. The finger count of XND retunes it.
XPC ND G VDD VDD sg13_hv_pmos w=4u l=16u
XND ND ND VSS VSS sg13_hv_nmos w=68u l=20u ng=34 ; 0.192 LSB at tt, 0.194 LSB at ff_cold

* FIXED SINK, 8 I_s
XNF MSB ND VSS VSS sg13_hv_nmos w=16u l=20u ng=8

* SOURCES, 1 2 4 8 I_s
XNC PD ND VSS VSS sg13_hv_nmos w=2u l=20u ; 2u/20u units for 2 % step mismatch
XPD PD PD VDD VDD sg13_hv_pmos w=2u l=20u
XP0 D0 PD VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP1 D1 PD VDD VDD sg13_hv_pmos w=4u l=20u ng=2
XP2 D2 PD VDD VDD sg13_hv_pmos w=8u l=20u ng=4
XP3 D3 PD VDD VDD sg13_hv_pmos w=16u l=20u ng=8

* STEERING
* An off source goes to VCMF, which sits at the MSB potential, so it stays saturated.
XSM0 MSB N0 D0 VDD sg13_hv_pmos w=1u l=1u
XSC0 VCMF TMSB0 D0 VDD sg13_hv_pmos w=1u l=1u
XSM1 MSB N1 D1 VDD sg13_hv_pmos w=1u l=1u
XSC1 VCMF TMSB1 D1 VDD sg13_hv_pmos w=1u l=1u
XSM2 MSB N2 D2 VDD sg13_hv_pmos w=1u l=1u
XSC2 VCMF TMSB2 D2 VDD sg13_hv_pmos w=1u l=1u
XSM3 MSB N3 D3 VDD sg13_hv_pmos w=1u l=1u
XSC3 VCMF TMSB3 D3 VDD sg13_hv_pmos w=1u l=1u

* COMPLEMENTS
XIP0 N0 TMSB0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN0 N0 TMSB0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP1 N1 TMSB1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN1 N1 TMSB1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP2 N2 TMSB2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN2 N2 TMSB2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP3 N3 TMSB3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN3 N3 TMSB3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
.ends
