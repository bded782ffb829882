.subckt divladder CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TMSB0 TMSB1 TMSB2 TMSB3 VREF VCM VCMF OUT VDD VSS
* The core comes first, so that a mismatch seed draws the same core devices as in
* the linearity bench, which holds dac_core alone.
xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TMSB0 TMSB1 TMSB2 TMSB3 VREF VCM VCMF OUT OUT VDD VSS dac_core
xreg CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 VDD VSS register
.ends divladder
