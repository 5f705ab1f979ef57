* Small netlist for tests/test_mutants.py with wire resistance, as signoff
* extract writes it. X0 stands for XN3 on pieces of sy, dyn, dy and VSS,
* with drain and source swapped, and its dyn piece lies two resistors from
* dyn. X1 stands for XNF1 on pieces of foot, CLK and VSS, X3 for XNF2 on
* the nets' own nodes, X2 for XN5 with its gate on a piece of VDD, and X4
* for its twin XN6 on the nets' own nodes.
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 sy__a_5_7t0 dyn__a_3_9t1 dy__a_3_2t0 VSS__label1xt0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X1 foot__a_4_1t0 CLK__label9xt0 VSS__label1xt1 VSS__label1xt1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X2 sy VDD__label0xt0 syn__a_6_1t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X4 syn VDD sy VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Rw0 sy sy__a_5_7t0 16.6
Rw1 dyn dyn__a_3_9n0 649.5
Rw2 dyn__a_3_9n0 dyn__a_3_9t1 732.4
Rw3 dy dy__a_3_2t0 264.4
Rw4 VSS VSS__label1xt0 2157.7
Rw5 VSS__label1xt0 VSS__label1xt1 1071.3
Rw6 foot foot__a_4_1t0 115.3
Rw7 CLK CLK__label9xt0 482.5
Rw8 VDD VDD__label0xt0 682.2
Rw9 syn syn__a_6_1t0 297.6
Rw10 A A__label3xt0 553.1
Cw0 dy__a_3_2t0 VSS 1e-15
Cw1 dyn__a_3_9t1 A__label3xt0 2e-18
.ends kirpa_and2_1
