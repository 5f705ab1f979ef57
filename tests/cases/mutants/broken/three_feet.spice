* Small netlist for tests/test_mutants.py: three identical foot devices,
* where the schematic has two, XNF1 and XNF2.
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X3 VSS CLK foot VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
.ends kirpa_and2_1
