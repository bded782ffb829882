* two switches of a ladder leg as Magic extracts them, one finger a device
.subckt leg IOUT DUMP S GI GD VDD VSS
X0 IOUT GI S VSS sg13_hv_nmos ad=85f pd=0.83u as=85f ps=0.83u w=0.45u l=0.45u pre_layout=0
X1 S GI IOUT VSS sg13_hv_nmos ad=85f pd=0.83u as=0.153p ps=1.58u w=0.45u l=0.45u pre_layout=0
X2 IOUT GI S VSS sg13_hv_nmos ad=85f pd=0.83u as=85f ps=0.83u
+ w=0.45u l=0.45u pre_layout=0
X3 S GD DUMP VSS sg13_hv_nmos ad=85f pd=0.83u as=85f ps=0.83u w=0.45u l=0.45u pre_layout=0
X4 S GD si VSS sg13_hv_nmos ad=85f pd=0.83u as=85f ps=0.83u w=0.45u l=0.45u pre_layout=0
X5 si GD DUMP VSS sg13_hv_nmos ad=85f pd=0.83u as=85f ps=0.83u w=0.45u l=0.45u pre_layout=0
X6 IOUT GI S VSS sg13_hv_nmos ad=85f pd=0.83u as=85f ps=0.83u w=0.9u l=0.45u pre_layout=0
X7 net_1 S VSS rppd l=0.18m w=3u
Cw0 IOUT GI 5.8e-15
.ends leg
