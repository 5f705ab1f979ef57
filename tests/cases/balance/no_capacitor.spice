* Broken kirpa_and2_1: no capacitor touches Y_N
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 VSS dyn Y_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 Y VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f
.ends kirpa_and2_1
