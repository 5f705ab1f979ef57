* A netlist without kirpa_and2_1
.subckt kirpa_xor2_1 A A_N B B_N CLK Y Y_N VDD VSS
C1 Y VSS 1f
C2 Y_N VSS 1f
.ends kirpa_xor2_1
