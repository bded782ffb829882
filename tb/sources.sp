* BENCH SOURCES
* Every input of the macro comes through its source impedance. Off-chip
* decoupling sits at the pin side of the source resistance.

.subckt src_supply pin gnd v=3.3
vsrc src gnd {v}
rsrc src pin 0.5
cdec pin gnd 100n
.ends

.subckt src_vref pin gnd v=2.65
vsrc src gnd {v}
rsrc src pin 10
cdec pin gnd 100n
.ends

* The load returns to node src, the ideal source, never to the pin.
.subckt src_vcm pin src gnd v=1.65
vsrc src gnd {v}
rsrc src pin 1k
cdec pin gnd 100n
.ends

.subckt src_vcmf pin gnd v=1.65
vsrc src gnd {v}
rsrc src pin 0.2
cdec pin gnd 1u
.ends

* static logic level, 50 ohm
.subckt src_level pin gnd v=0
vsrc src gnd {v}
rsrc src pin 50
.ends

* trims at their middle codes, 32 and 8
.subckt trims_middle tos0 tos1 tos2 tos3 tos4 tos5 tmsb0 tmsb1 tmsb2 tmsb3 gnd
xtos0 tos0 gnd src_level v=0
xtos1 tos1 gnd src_level v=0
xtos2 tos2 gnd src_level v=0
xtos3 tos3 gnd src_level v=0
xtos4 tos4 gnd src_level v=0
xtos5 tos5 gnd src_level v={vdd}
xtm0 tmsb0 gnd src_level v=0
xtm1 tmsb1 gnd src_level v=0
xtm2 tmsb2 gnd src_level v=0
xtm3 tmsb3 gnd src_level v={vdd}
.ends

* reconstruction filter input
.subckt rated_load out vcmsrc
rload out vcmsrc 10k
cload out vcmsrc 5p
.ends
