* kirpa_and2_1 with a resistor of an RC extraction, which splits Y in two and leaves its capacitor on the piece Y__1
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
R1 Y Y__1 12.5
C1 Y__1 VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
C7 A VSS 1f
C8 A_N VSS 1f
C9 B VSS 1f
C10 B_N VSS 1f
.ends kirpa_and2_1
