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

* reconstruction filter input
.subckt rated_load out vcmsrc
rload out vcmsrc 10k
cload out vcmsrc 5p
.ends
