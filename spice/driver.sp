.subckt driver D GIN GIP GDN GDP VDD VSS

* COMPLEMENTARY INPUT
* The pass gate stands in for the inverter that makes DB, so both halves start one stage
* after D.
XTN D VDD DT VSS sg13_hv_nmos w=0.6u l=0.45u
XTP D VSS DT VDD sg13_hv_pmos w=1.5u l=0.4u
XBN DB D VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XBP DB D VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* P GATES
* The P devices of both switches of a leg swap first, while the N devices hold the leg, and
* the N devices swap after the slow stage, while the P devices hold it. Every gate edge of an
* arriving bit then meets the opposite edge of a leaving bit at the same instant, so their
* charge cancels on IOUT, and the IOUT shares of the arriving and leaving legs add up to one
* throughout the carry. The earlier order (IOUT P early on and late off, N halfway, DUMP N
* and P from a NAND) left 175 pV*s at ss_cold on the extracted core.
* Each final stage turns its switch on a little faster than off. Stronger stages let both
* devices of a pair overlap at every corner, but they push the midscale glitch up at ff
* (73 pV*s at ff_cold with 1/8 um and 3/2 um stages).
XAN X1 DT VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XAP X1 DT VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XCN X1B DB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCP X1B DB VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XIN3 GIP X1B VSS VSS sg13_hv_nmos w=2.25u l=0.45u ; 26 um of P switch gate, fast on
XIP3 GIP X1B VDD VDD sg13_hv_pmos w=2.75u l=0.4u ng=2
XGN3 GDP X1 VSS VSS sg13_hv_nmos w=2.25u l=0.45u
XGP3 GDP X1 VDD VDD sg13_hv_pmos w=2.75u l=0.4u ng=2

* N GATES
* The slow stage sets the gap between the two swaps. A longer one (2 um) moves the midscale
* glitch negative, more at the fast corners.
XSN1 Y X1 VSS VSS sg13_hv_nmos w=0.3u l=0.7u
XSP1 Y X1 VDD VDD sg13_hv_pmos w=0.75u l=0.7u
XSN2 YB X1B VSS VSS sg13_hv_nmos w=0.3u l=0.7u
XSP2 YB X1B VDD VDD sg13_hv_pmos w=0.75u l=0.7u
XRN1 Y2 Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XRP1 Y2 Y VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XRN2 Y2B YB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XRP2 Y2B YB VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XIN2 GIN Y2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2 ; 29 um of N switch gate, slow off
XIP2 GIN Y2 VDD VDD sg13_hv_pmos w=6.5u l=0.4u ng=2
XGN2 GDN Y2B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2
XGP2 GDN Y2B VDD VDD sg13_hv_pmos w=6.5u l=0.4u ng=2

.ends driver
