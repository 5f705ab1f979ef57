* Broken kirpa_and2_1: the piece Y__label7xt1 is joined by resistors to Y and to Y_N
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
Rw0 Y Y__label7xt1 759.433
Rw1 Y__label7xt1 Y_N 324.921
C1 Y__label7xt1 VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
