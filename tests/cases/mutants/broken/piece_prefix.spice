* Small netlist for tests/test_mutants.py: a resistor joins the piece
* dy__a_3_2t0, named for dy, to dyn.
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 sy dyn dy__a_3_2t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
Rw0 dyn dy__a_3_2t0 264.4
.ends kirpa_and2_1
