unit transmission gate sizing
VDD vdd 0 {vdd}
VS s 0 {vcm}
VDN dn 0 {vcm+1m}
VDP dp 0 {vcm+1m}
VG g 0 {vdd}
XN dn g s 0 sg13_hv_nmos w=10u l=0.45u ng=1
XP dp 0 s vdd sg13_hv_pmos w=10u l=0.4u ng=1
.control
set num_threads=1
op
let gn_us_per_um = -i(vdn)/1m/10*1e6
let gp_us_per_um = -i(vdp)/1m/10*1e6
print gn_us_per_um gp_us_per_um
.endc
.end
