* Broken kirpa_and2_1: the piece Y_N__label8xt0 is named for Y_N, but its resistor joins it to Y
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
Rw0 Y Y_N__label8xt0 759.433
C1 Y VSS 1f
C2 Y_N VSS 1f
C3 Y_N__label8xt0 VSS 0.1f
C4 dy VSS 1f
C5 dyn VSS 1f
C6 sy VSS 1f
C7 syn VSS 1f
.ends kirpa_and2_1
