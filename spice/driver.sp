.subckt driver D GIN GIP GDN GDP VDD VSS

* DELAYED COPY OF D
* The two slow inverters set the make-before-break overlap. It must cover the MSB gate edge at
* every corner, and it adds to the break time, so it is kept near 0.3 ns at ss_cold.
XDN1 DA D VSS VSS sg13_hv_nmos w=0.3u l=1u ; long channel for delay
XDP1 DA D VDD VDD sg13_hv_pmos w=0.75u l=1u
XDN2 DD DA VSS VSS sg13_hv_nmos w=0.3u l=1u
XDP2 DD DA VDD VDD sg13_hv_pmos w=0.75u l=1u

* IOUT OFF = NOR(D, DD)
XON1 IOFF D VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XON2 IOFF DD VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XOP1 OX D VDD VDD sg13_hv_pmos w=3u l=0.4u
XOP2 IOFF DD OX VDD sg13_hv_pmos w=3u l=0.4u

* DUMP ON = NAND(D, DD)
XAN1 DON D AX VSS sg13_hv_nmos w=1.2u l=0.45u
XAN2 AX DD VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XAP1 DON D VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XAP2 DON DD VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* IOUT GATES
XIN1 IONB IOFF VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XIP1 IONB IOFF VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XIN2 GIN IOFF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; 29 um of MSB switch gate
XIP2 GIN IOFF VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2
XIN3 GIP IONB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; 19 um of MSB switch gate
XIP3 GIP IONB VDD VDD sg13_hv_pmos w=3.75u l=0.4u ng=2

* DUMP GATES
XGN1 DONB DON VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XGP1 DONB DON VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XGN2 GDN DONB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XGP2 GDN DONB VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2
XGN3 GDP DON VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XGP3 GDP DON VDD VDD sg13_hv_pmos w=3.75u l=0.4u ng=2

.ends driver
