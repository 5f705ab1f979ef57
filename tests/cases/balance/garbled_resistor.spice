* Broken kirpa_and2_1: the value of Rw1 is garbled
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
Rw0 Y Y__label7xt0 324.921
Rw1 Y_N Y_N__label8xt0 759..433
C1 Y__label7xt0 VSS 1f
C2 Y_N__label8xt0 VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
