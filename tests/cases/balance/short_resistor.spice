* Broken kirpa_and2_1: the resistor Rw0 has no value
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
Rw0 Y Y__label7xt0
C1 Y__label7xt0 VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
