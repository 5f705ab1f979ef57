* Broken kirpa_and2_1: Y's capacitor sits in a subcircuit that the cell calls
.subckt output_wire Y VSS
C1 Y VSS 1f
.ends output_wire

.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X1 Y VSS output_wire
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
