.subckt register CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 VDD VSS

* CLOCK BUFFER
XBN1 CLKN CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP1 CLKN CLK VDD VDD sg13_hv_pmos w=2.5u l=0.4u
XBN2 CLKI CLKN VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP2 CLKI CLKN VDD VDD sg13_hv_pmos w=2.5u l=0.4u
XBN3 CKB CLKI VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XBP3 CKB CLKI VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2
XBN4 CKN CLKI VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XBP4 CKN CLKI VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XBN5 CK CKN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XBP5 CK CKN VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2

* clock lines along the ten flip-flops, 300 um of Metal2 each
CCK CK VSS 40f
CCKB CKB VSS 40f

* FLIP-FLOPS
XFF0 D0 CK CKB Q0 VDD VSS dff
XFF1 D1 CK CKB Q1 VDD VSS dff
XFF2 D2 CK CKB Q2 VDD VSS dff
XFF3 D3 CK CKB Q3 VDD VSS dff
XFF4 D4 CK CKB Q4 VDD VSS dff
XFF5 D5 CK CKB Q5 VDD VSS dff
XFF6 D6 CK CKB Q6 VDD VSS dff
XFF7 D7 CK CKB Q7 VDD VSS dff
XFF8 D8 CK CKB Q8 VDD VSS dff
XFF9 D9 CK CKB Q9 VDD VSS dff

.ends register
