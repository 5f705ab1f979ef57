* Broken kirpa_and2_1: an inductor, which the reader does not know
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
L1 Y Y__1 1n
C1 Y__1 VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
