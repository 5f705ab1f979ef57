* Small netlist for tests/test_mutants.py: resistors join dy, through its
* piece, to dyn, so one group of nodes holds two nets.
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 dy__a_3_2t0 dyn sy VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
Rw0 dy dy__a_3_2t0 264.4
Rw1 dy__a_3_2t0 dyn 12.5
.ends kirpa_and2_1
