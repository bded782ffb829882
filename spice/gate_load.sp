* DUMMY GATES
* Each gate line of bits 0 to 8 is loaded to the 64 switch units of the MSB, so the ten drivers
* see the same load and their edges line up at every corner. The dummies are the leg switch
* unit with source and drain on VCMF, so their gate capacitance follows the switch gates from
* depletion into inversion. They must change with the unit in ladder_core.
.subckt gate_load GIN0 GIP0 GDN0 GDP0 GIN1 GIP1 GDN1 GDP1 GIN2 GIP2 GDN2 GDP2 GIN3 GIP3 GDN3 GDP3 GIN4 GIP4 GDN4 GDP4 GIN5 GIP5 GDN5 GDP5 GIN6 GIP6 GDN6 GDP6 GIN7 GIP7 GDN7 GDP7 GIN8 GIP8 GDN8 GDP8 VCMF VDD VSS

* bit 0, one switching unit of 8 in series
XIN0 VCMF GIN0 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63 ; 64 less the switching unit
XIP0 VCMF GIP0 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63
XDN0 VCMF GDN0 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63
XDP0 VCMF GDP0 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63

* bit 1, one switching unit of 4 in series
XIN1 VCMF GIN1 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63 ; 64 less the switching unit
XIP1 VCMF GIP1 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63
XDN1 VCMF GDN1 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63
XDP1 VCMF GDP1 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63

* bit 2, one switching unit of 2 in series
XIN2 VCMF GIN2 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63 ; 64 less the switching unit
XIP2 VCMF GIP2 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63
XDN2 VCMF GDN2 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63
XDP2 VCMF GDP2 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63

* bit 3, 1 unit
XIN3 VCMF GIN3 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63 ; 64 less 1 unit
XIP3 VCMF GIP3 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63
XDN3 VCMF GDN3 VCMF VSS sg13_hv_nmos w=28.35u l=0.45u ng=63
XDP3 VCMF GDP3 VCMF VDD sg13_hv_pmos w=25.2u l=0.4u ng=63

* bit 4, 2 units
XIN4 VCMF GIN4 VCMF VSS sg13_hv_nmos w=27.9u l=0.45u ng=62 ; 64 less 2 units
XIP4 VCMF GIP4 VCMF VDD sg13_hv_pmos w=24.8u l=0.4u ng=62
XDN4 VCMF GDN4 VCMF VSS sg13_hv_nmos w=27.9u l=0.45u ng=62
XDP4 VCMF GDP4 VCMF VDD sg13_hv_pmos w=24.8u l=0.4u ng=62

* bit 5, 4 units
XIN5 VCMF GIN5 VCMF VSS sg13_hv_nmos w=27u l=0.45u ng=60 ; 64 less 4 units
XIP5 VCMF GIP5 VCMF VDD sg13_hv_pmos w=24u l=0.4u ng=60
XDN5 VCMF GDN5 VCMF VSS sg13_hv_nmos w=27u l=0.45u ng=60
XDP5 VCMF GDP5 VCMF VDD sg13_hv_pmos w=24u l=0.4u ng=60

* bit 6, 8 units
XIN6 VCMF GIN6 VCMF VSS sg13_hv_nmos w=25.2u l=0.45u ng=56 ; 64 less 8 units
XIP6 VCMF GIP6 VCMF VDD sg13_hv_pmos w=22.4u l=0.4u ng=56
XDN6 VCMF GDN6 VCMF VSS sg13_hv_nmos w=25.2u l=0.45u ng=56
XDP6 VCMF GDP6 VCMF VDD sg13_hv_pmos w=22.4u l=0.4u ng=56

* bit 7, 16 units
XIN7 VCMF GIN7 VCMF VSS sg13_hv_nmos w=21.6u l=0.45u ng=48 ; 64 less 16 units
XIP7 VCMF GIP7 VCMF VDD sg13_hv_pmos w=19.2u l=0.4u ng=48
XDN7 VCMF GDN7 VCMF VSS sg13_hv_nmos w=21.6u l=0.45u ng=48
XDP7 VCMF GDP7 VCMF VDD sg13_hv_pmos w=19.2u l=0.4u ng=48

* bit 8, 32 units
XIN8 VCMF GIN8 VCMF VSS sg13_hv_nmos w=14.4u l=0.45u ng=32 ; 64 less 32 units
XIP8 VCMF GIP8 VCMF VDD sg13_hv_pmos w=12.8u l=0.4u ng=32
XDN8 VCMF GDN8 VCMF VSS sg13_hv_nmos w=14.4u l=0.45u ng=32
XDP8 VCMF GDP8 VCMF VDD sg13_hv_pmos w=12.8u l=0.4u ng=32

.ends gate_load
