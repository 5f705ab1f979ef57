* kirpa_and2_1 with Y 1.051 fF against Y_N 1.0 fF, just past the bound
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
C1 Y VSS 1.051f
C2 Y_N VSS 1.0f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
C7 A VSS 1f
C8 A_N VSS 1f
C9 B VSS 1f
C10 B_N VSS 1f
C11 a1 VSS 1f
C12 a0 VSS 1f
.ends kirpa_and2_1
