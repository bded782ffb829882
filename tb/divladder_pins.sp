* SOURCES
xvdd vdd 0 src_supply v={vdd}
xvref vref 0 src_vref v={vref}
xvcm vcm vcm_src 0 src_vcm v={vcm}
xvcmf vcmf 0 src_vcmf v={vcm}
bvcmref vcm_ref 0 v={vcm}

* DEVICE UNDER TEST
xdut clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3
+ vref vcm vcmf out vdd 0 divladder
xload out vcm_src rated_load

* lone unit resistor, read back for the temperature and the bias guard
vru ru 0 1
xru ru 0 0 rppd w=3u l=180u
btemp temp_ref 0 v=temper
