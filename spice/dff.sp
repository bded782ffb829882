.subckt dff D CK CKB Q VDD VSS

* MASTER, OPEN WHILE CK IS LOW
XMIN D CKB M VSS sg13_hv_nmos w=0.6u l=0.45u
XMIP D CK M VDD sg13_hv_pmos w=0.6u l=0.4u
XMAN MB M VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMAP MB M VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XMKN MK MB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMKP MK MB VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XMFN MK CK M VSS sg13_hv_nmos w=0.3u l=0.45u
XMFP MK CKB M VDD sg13_hv_pmos w=0.3u l=0.4u

* SLAVE, OPEN WHILE CK IS HIGH
XSIN MB CK S VSS sg13_hv_nmos w=0.6u l=0.45u
XSIP MB CKB S VDD sg13_hv_pmos w=0.6u l=0.4u
XSAN SB S VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSAP SB S VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XSKN SK SB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSKP SK SB VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XSFN SK CKB S VSS sg13_hv_nmos w=0.3u l=0.45u
XSFP SK CK S VDD sg13_hv_pmos w=0.3u l=0.4u

* OUTPUT
XQN Q S VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives the code line and one driver
XQP Q S VDD VDD sg13_hv_pmos w=2.5u l=0.4u

.ends dff
