* Small netlist for tests/test_mutants.py: two identical foot devices, X7
* first with drain and source swapped, then X2. XNF1 must map to X7 and
* XNF2 to X2.
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X7 VSS CLK foot VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X3 sy VDD syn VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
C0 foot VSS 1f
C1 dy B_N 1f
.ends kirpa_and2_1
