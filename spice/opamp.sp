.subckt opamp INP INN AO CFB TA TB IB VDD VSS

* BIAS
* The 10 uA from IB is copied into a separate 50 uA diode for PB. The swing on
* AO couples into PB through XM6, and a 10 uA diode takes about 40 ns to pull
* PB back, which showed as a 2 mV tail in the full-scale step.
XMB IB IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1
XMC NB IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1
XNB NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XNC PB NB VSS VSS sg13_hv_nmos w=20u l=2u ng=5 ; 5 x 10 uA
XCPB PB VDD cap_cmim w=36u l=36u ; 2 pF, holds PB against the output swing through XM6
XMD PB PB VDD VDD sg13_hv_pmos w=12.5u l=0.5u ng=5 ; short, so PB stays light
XMT S PB VDD VDD sg13_hv_pmos w=137.5u l=0.5u ng=55 ; 570 uA tail at tt, gm to damp the loop at code 1023

* INPUT PAIR
* The pair sits in its own n-well, tied to the tail node S.
XM1 TA INN S S sg13_hv_pmos w=200u l=0.8u ng=20 ; gm 1.95 mS at tt
XM2 TB INP S S sg13_hv_pmos w=200u l=0.8u ng=20

* CASCODE MIRROR
* Self-biased cascode. XRC lifts the cascode gates above the mirror gates by
* its drop, which splits the headroom between the two. XM3 keeps 0.13 V above
* vdsat at ss_cold and XM3C 0.14 V at ff_hot. The lower resistance also moves
* the pole of the TA node up.
XRC TA GM VSS rppd w=2u l=9.37u b=0 ; 1.28 kohm and 0.37 V at tt
XM3C GM TA XA VSS sg13_hv_nmos w=180u l=0.5u ng=18
XM4C TB TA XB VSS sg13_hv_nmos w=180u l=0.5u ng=18
XM3 XA GM VSS VSS sg13_hv_nmos w=180u l=1u ng=18
XM4 XB GM VSS VSS sg13_hv_nmos w=180u l=1u ng=18

* OUTPUT STAGE
XM5 AO TB VSS VSS sg13_hv_nmos w=400u l=0.5u ng=40 ; low vdsat, so A0 holds 80 dB with OUT at 0.5 V
XM6 AO PB VDD VDD sg13_hv_pmos w=350u l=0.5u ng=140 ; 1.5 mA

* COMPENSATION
* Rz is well above 1/gm of XM5, so its zero sits in the left half plane near
* the crossover at code 0 and buys back the phase of the output pole.
XRZ TB Z VSS rppd w=2u l=10.9u b=0 ; 1.4 kohm, 57.9 deg at ff_hot, 1.2 kohm leaves 56.0
XCC Z AO cap_cmim w=23.76u l=23.76u ; 0.85 pF, 0.8 pF costs 2.5 deg of phase margin at ff_hot
XCF INN CFB cap_cmim w=16.6u l=16.6u ; 0.415 pF, damps the ring at code 1023, more slows ss_hot

.ends opamp
