.subckt driver D GIN GIP GDN GDP VDD VSS

* DELAYED COPY OF D
* The two slow inverters set the make-before-break overlap. It must cover the gate edge at
* every corner. It is kept long (0.8 ns at tt), because doubling it took the midscale carry
* glitch from 235 to 146 pV*s at tt, while the small carries grew from about 130 to 165 pV*s.
XDN1 DA D VSS VSS sg13_hv_nmos w=0.3u l=2u ; long channel for delay
XDP1 DA D VDD VDD sg13_hv_pmos w=0.75u l=2u
XDN2 DD DA VSS VSS sg13_hv_nmos w=0.3u l=2u
XDP2 DD DA VDD VDD sg13_hv_pmos w=0.75u l=2u

* IOUT OFF = NOR(D, DD)
XON1 IOFF D VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XON2 IOFF DD VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XOP1 OX D VDD VDD sg13_hv_pmos w=3u l=0.4u ; two in series, so five times the pull-down
XOP2 IOFF DD OX VDD sg13_hv_pmos w=3u l=0.4u

* DUMP ON = NAND(D, DD)
XAN1 DON D AX VSS sg13_hv_nmos w=1.2u l=0.45u ; two in series, so twice the single pull-down
XAN2 AX DD VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XAP1 DON D VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XAP2 DON DD VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* MIDDLE COPY OF D
* The N gate of the IOUT switches follows D after one slow inverter, halfway through the
* overlap, on both edges. The N gates of the arriving and the leaving bits then move at the
* same instant and their charge cancels on IOUT. If it is driven from the NOR like the P gate,
* the arriving N gates move while the overlapping legs still short IOUT to DUMP and the
* leaving ones after, and every carry leaves about 40 fC on IOUT (680 pV*s at tt).
XMN1 DAB DA VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; light load on the delay node
XMP1 DAB DA VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XMN2 DAM DAB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; buffer, restores the edge
XMP2 DAM DAB VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* IOUT GATES
* Every gate line carries 64 switch units, real or dummy (gate_load).
XIN1 IONB IOFF VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; predriver of GIP
XIP1 IONB IOFF VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XIN2 GIN DAM VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; 29 um of N switch gate in about 0.1 ns
XIP2 GIN DAM VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2 ; 2.5 times the NMOS for equal edges
XIN3 GIP IONB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; 26 um of P switch gate
XIP3 GIP IONB VDD VDD sg13_hv_pmos w=3.75u l=0.4u ng=2

* DUMP GATES
XGN1 DONB DON VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; predriver of GDN
XGP1 DONB DON VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XGN2 GDN DONB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; 29 um of N switch gate
XGP2 GDN DONB VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2
XGN3 GDP DON VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; 26 um of P switch gate
XGP3 GDP DON VDD VDD sg13_hv_pmos w=3.75u l=0.4u ng=2

.ends driver
