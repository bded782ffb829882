* UNIT SWITCH
* Parallel units are fused as fingers of one device. The bus side is the drain, which is the
* inner diffusion for an even finger count. A wider PMOS moves the glitch of the large carries
* from positive to negative, more at the fast corners than at the slow ones. At 0.4 um the
* midscale carry sits about equally far from zero at ss_cold and ff_hot.
.subckt ladder_switch A B GN GP VDD VSS units=1
XN B GN A VSS sg13_hv_nmos w={0.45u*units} l=0.45u ng={units} ; 3.5 mV at 0.5 uA (tt), 0.3 pF on IOUT
XP B GP A VDD sg13_hv_pmos w={0.4u*units} l=0.4u ng={units} ; balances the midscale carry over the corners
.ends ladder_switch

.subckt ladder_core VREF IOUT DUMP RFB MSB VDD VSS GIN0 GIP0 GDN0 GDP0 GIN1 GIP1 GDN1 GDP1 GIN2 GIP2 GDN2 GDP2 GIN3 GIP3 GDN3 GDP3 GIN4 GIP4 GDN4 GDP4 GIN5 GIP5 GDN5 GDP5 GIN6 GIP6 GDN6 GDP6 GIN7 GIP7 GDN7 GDP7 GIN8 GIP8 GDN8 GDP8 GIN9 GIP9 GDN9 GDP9

* SERIES UNITS
XRS9 VREF N8 VSS rppd w=3u l=180u b=0
XRS8 N8 N7 VSS rppd w=3u l=180u b=0
XRS7 N7 N6 VSS rppd w=3u l=180u b=0
XRS6 N6 N5 VSS rppd w=3u l=180u b=0
XRS5 N5 N4 VSS rppd w=3u l=180u b=0
XRS4 N4 N3 VSS rppd w=3u l=180u b=0
XRS3 N3 N2 VSS rppd w=3u l=180u b=0
XRS2 N2 N1 VSS rppd w=3u l=180u b=0
XRS1 N1 N0 VSS rppd w=3u l=180u b=0

* LEGS
XRL9A VREF L9 VSS rppd w=3u l=180u b=0
XRL9B L9 MSB VSS rppd w=3u l=180u b=0
XRL8A N8 L8 VSS rppd w=3u l=180u b=0
XRL8B L8 S8 VSS rppd w=3u l=180u b=0
XRL7A N7 L7 VSS rppd w=3u l=180u b=0
XRL7B L7 S7 VSS rppd w=3u l=180u b=0
XRL6A N6 L6 VSS rppd w=3u l=180u b=0
XRL6B L6 S6 VSS rppd w=3u l=180u b=0
XRL5A N5 L5 VSS rppd w=3u l=180u b=0
XRL5B L5 S5 VSS rppd w=3u l=180u b=0
XRL4A N4 L4 VSS rppd w=3u l=180u b=0
XRL4B L4 S4 VSS rppd w=3u l=180u b=0
XRL3A N3 L3 VSS rppd w=3u l=180u b=0
XRL3B L3 S3 VSS rppd w=3u l=180u b=0
XRL2A N2 L2 VSS rppd w=3u l=180u b=0
XRL2B L2 S2 VSS rppd w=3u l=180u b=0
XRL1A N1 L1 VSS rppd w=3u l=180u b=0
XRL1B L1 S1 VSS rppd w=3u l=180u b=0
XRL0A N0 L0 VSS rppd w=3u l=180u b=0
XRL0B L0 S0 VSS rppd w=3u l=180u b=0
XRTA N0 LT VSS rppd w=3u l=180u b=0
XRTB LT ST VSS rppd w=3u l=180u b=0

* FEEDBACK RESISTOR
* The always-on switch has half the MSB switch resistance, so its drop tracks the
* common leg drop and restores the full scale.
XSF RFS IOUT VDD VSS VDD VSS ladder_switch units=128
XRF RFS RFB VSS rppd w=3u l=180u b=0

* DUMMIES
XRD1 VSS VSS VSS rppd w=3u l=180u b=0
XRD2 VSS VSS VSS rppd w=3u l=180u b=0

* UPPER LEG SWITCHES
* One unit carries 0.5 uA, so bit 3 has one unit, higher bits units in parallel and lower bits units in series.
XSI9 MSB IOUT GIN9 GIP9 VDD VSS ladder_switch units=64
XSD9 MSB DUMP GDN9 GDP9 VDD VSS ladder_switch units=64
XSI8 S8 IOUT GIN8 GIP8 VDD VSS ladder_switch units=32
XSD8 S8 DUMP GDN8 GDP8 VDD VSS ladder_switch units=32
XSI7 S7 IOUT GIN7 GIP7 VDD VSS ladder_switch units=16
XSD7 S7 DUMP GDN7 GDP7 VDD VSS ladder_switch units=16
XSI6 S6 IOUT GIN6 GIP6 VDD VSS ladder_switch units=8
XSD6 S6 DUMP GDN6 GDP6 VDD VSS ladder_switch units=8
XSI5 S5 IOUT GIN5 GIP5 VDD VSS ladder_switch units=4
XSD5 S5 DUMP GDN5 GDP5 VDD VSS ladder_switch units=4
XSI4 S4 IOUT GIN4 GIP4 VDD VSS ladder_switch units=2
XSD4 S4 DUMP GDN4 GDP4 VDD VSS ladder_switch units=2
XSI3 S3 IOUT GIN3 GIP3 VDD VSS ladder_switch units=1
XSD3 S3 DUMP GDN3 GDP3 VDD VSS ladder_switch units=1

* LOWER LEG SWITCHES
* Only the unit at the bus end of each chain switches, and the others are held on, so the chain
* drop is unchanged. With every unit switching, a carry from bit 3 up moved 13 more units off
* IOUT than onto it, and their channel charge gave about 140 pV*s at every such carry.
* The held units also keep the chain nodes tied to the leg node while the path is off.
XSI2_1 S2 SI2_1 VDD VSS VDD VSS ladder_switch
XSI2_2 SI2_1 IOUT GIN2 GIP2 VDD VSS ladder_switch
XSD2_1 S2 SD2_1 VDD VSS VDD VSS ladder_switch
XSD2_2 SD2_1 DUMP GDN2 GDP2 VDD VSS ladder_switch
XSI1_1 S1 SI1_1 VDD VSS VDD VSS ladder_switch
XSI1_2 SI1_1 SI1_2 VDD VSS VDD VSS ladder_switch
XSI1_3 SI1_2 SI1_3 VDD VSS VDD VSS ladder_switch
XSI1_4 SI1_3 IOUT GIN1 GIP1 VDD VSS ladder_switch
XSD1_1 S1 SD1_1 VDD VSS VDD VSS ladder_switch
XSD1_2 SD1_1 SD1_2 VDD VSS VDD VSS ladder_switch
XSD1_3 SD1_2 SD1_3 VDD VSS VDD VSS ladder_switch
XSD1_4 SD1_3 DUMP GDN1 GDP1 VDD VSS ladder_switch
XSI0_1 S0 SI0_1 VDD VSS VDD VSS ladder_switch
XSI0_2 SI0_1 SI0_2 VDD VSS VDD VSS ladder_switch
XSI0_3 SI0_2 SI0_3 VDD VSS VDD VSS ladder_switch
XSI0_4 SI0_3 SI0_4 VDD VSS VDD VSS ladder_switch
XSI0_5 SI0_4 SI0_5 VDD VSS VDD VSS ladder_switch
XSI0_6 SI0_5 SI0_6 VDD VSS VDD VSS ladder_switch
XSI0_7 SI0_6 SI0_7 VDD VSS VDD VSS ladder_switch
XSI0_8 SI0_7 IOUT GIN0 GIP0 VDD VSS ladder_switch
XSD0_1 S0 SD0_1 VDD VSS VDD VSS ladder_switch
XSD0_2 SD0_1 SD0_2 VDD VSS VDD VSS ladder_switch
XSD0_3 SD0_2 SD0_3 VDD VSS VDD VSS ladder_switch
XSD0_4 SD0_3 SD0_4 VDD VSS VDD VSS ladder_switch
XSD0_5 SD0_4 SD0_5 VDD VSS VDD VSS ladder_switch
XSD0_6 SD0_5 SD0_6 VDD VSS VDD VSS ladder_switch
XSD0_7 SD0_6 SD0_7 VDD VSS VDD VSS ladder_switch
XSD0_8 SD0_7 DUMP GDN0 GDP0 VDD VSS ladder_switch

* TERMINATION SWITCHES
* The IOUT side is held off and the DUMP side on, so the termination drops what the legs drop.
XSTI_1 ST STI_1 VSS VDD VDD VSS ladder_switch
XSTI_2 STI_1 STI_2 VSS VDD VDD VSS ladder_switch
XSTI_3 STI_2 STI_3 VSS VDD VDD VSS ladder_switch
XSTI_4 STI_3 STI_4 VSS VDD VDD VSS ladder_switch
XSTI_5 STI_4 STI_5 VSS VDD VDD VSS ladder_switch
XSTI_6 STI_5 STI_6 VSS VDD VDD VSS ladder_switch
XSTI_7 STI_6 STI_7 VSS VDD VDD VSS ladder_switch
XSTI_8 STI_7 IOUT VSS VDD VDD VSS ladder_switch
XSTD_1 ST STD_1 VDD VSS VDD VSS ladder_switch
XSTD_2 STD_1 STD_2 VDD VSS VDD VSS ladder_switch
XSTD_3 STD_2 STD_3 VDD VSS VDD VSS ladder_switch
XSTD_4 STD_3 STD_4 VDD VSS VDD VSS ladder_switch
XSTD_5 STD_4 STD_5 VDD VSS VDD VSS ladder_switch
XSTD_6 STD_5 STD_6 VDD VSS VDD VSS ladder_switch
XSTD_7 STD_6 STD_7 VDD VSS VDD VSS ladder_switch
XSTD_8 STD_7 DUMP VDD VSS VDD VSS ladder_switch

.ends ladder_core
