* Small netlist for tests/test_mutants.py: the device on dy, dyn and sy is
* 0.42 um wide where the schematic's XN3 is 0.84 um, so XN3 matches nothing.
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 sy dyn dy VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
C0 dy VSS 1f
.ends kirpa_and2_1
