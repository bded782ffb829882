.subckt bias IBO IBT IBM VDD VSS

* CORE
* R1 is one ladder unit, so the bias current reads as v(rs) over a unit
* readback. M1 is cascoded like the outputs so that they copy it at equal Vds.
XM1 N1 NG VSS VSS sg13_hv_nmos w=12.7u l=8u ng=1 ; 10.0 uA at tt
XC1 NG NC N1 VSS sg13_hv_nmos w=18u l=1u
XM2 PG NG RS VSS sg13_hv_nmos w=50.8u l=8u ng=4 ; four M1 units
XR1 RS VSS VSS rppd w=3u l=180u b=0
XM3 PG PG VDD VDD sg13_hv_pmos w=40u l=4u ng=2
XM4 NG PG VDD VDD sg13_hv_pmos w=40u l=4u ng=2

* CASCODE BIAS
XM5 NC PG VDD VDD sg13_hv_pmos w=10u l=4u
XM6 NC NC VSS VSS sg13_hv_nmos w=0.5u l=4u ; N1 80 mV above vdsat at ss_cold

* OUTPUTS
XO1 IBO NC DO1 VSS sg13_hv_nmos w=18u l=1u
XO2 DO1 NG VSS VSS sg13_hv_nmos w=12.7u l=8u
XT1 IBT NC DT1 VSS sg13_hv_nmos w=18u l=1u
XT2 DT1 NG VSS VSS sg13_hv_nmos w=12.7u l=8u
XB1 IBM NC DB1 VSS sg13_hv_nmos w=18u l=1u
XB2 DB1 NG VSS VSS sg13_hv_nmos w=12.7u l=8u

* START-UP
* While NG is low the inverter pulls SS up and XS3 draws PG down through XRS.
* XS0 drops the pull-up's overdrive, which holds its running current to 25 nA.
XS0 SA SA VDD VDD sg13_hv_pmos w=0.3u l=10u
XS1 SS NG SA VDD sg13_hv_pmos w=0.3u l=200u
XS2 SS NG VSS VSS sg13_hv_nmos w=2u l=1u
XS3 SU SS VSS VSS sg13_hv_nmos w=2u l=1u
XRS PG SU VSS rppd w=3u l=180u b=0
.ends
