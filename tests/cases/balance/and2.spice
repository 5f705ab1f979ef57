* kirpa_and2_1 with a few capacitors, whose sums tests/test_balance.py lists term by term

* Another cell first, whose capacitor must not be read
.subckt kirpa_xor2_1 A A_N B B_N CLK Y Y_N VDD VSS
Cx0 Y VSS 9f
.ends kirpa_xor2_1

.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 VSS dy Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VSS dyn Y_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* outputs
C1 Y VSS 0.4f
C2 Y_N VSS 0.3f
C3 Y Y_N 0.1f
C4 y_n VDD
+ 0.2f

* dynamic nodes, and a capacitor from dy to itself
C5 dy VSS 2e-15
C6 dyn VSS 1.5fF
C7 dy dyn 0.5f
C8 dy dy 3f

* network tops
C9 sy VSS 600a
C10 syn VSS 1.2E-15
C11 sy syn 0.0002p

* input rails, coupled across the pairs
C12 A B_N 0.3f
C13 A_N B 0.2f
C14 A B 0.1f
C15 a_n b_n 0.15f

* internal nodes of the network
C16 a1 VSS 0.7f
C17 a0 VSS 0.9f
C18 a1 a0 0.1f
.ends kirpa_and2_1
