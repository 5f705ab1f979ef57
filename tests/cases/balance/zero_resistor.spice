* Test input of tests/test_balance.py: wire resistance with a resistor of 0 ohms, which must fail
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 VDD__1 dy Y__1 VDD sky130_fd_pr__pfet_01v8 w=0.51 l=0.15
X1 VSS dy Y__2 VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X2 VDD dyn Y_N VDD sky130_fd_pr__pfet_01v8 w=0.51 l=0.15
R1 Y__1 Y__3 100
R2 Y__1 Y__3 100
R3 Y__3 Y 50
R4 Y Y__2 25
R5 VDD__1 VDD 40
R6 VDD__1 VDD__2 0
R7 VDD__2 VDD 20
C1 Y__2 VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
.ends
