* Broken kirpa_and2_1: Y_N sums to zero
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
C1 Y VSS 1.0f
C2 Y_N VSS 0
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
