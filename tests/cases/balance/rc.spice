* kirpa_and2_1 with wire resistance, each net in pieces, whose sums tests/test_balance.py lists term by term
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 VSS dy__a_107_54t0 Y__label7xt0 VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X1 VSS dyn__a_107_837t1 Y_N__label8xt0 VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15

* output pieces
Rw0 Y Y__label7xt0 324.921
Rw1 Y Y__label7xt1 0.759k
Rw2 Y_N Y_N__label8xt0 759.433
Rw3 y_n__label8xt0 Y_N__label8xt1
+ 324.921

* dynamic pieces, dy's in a loop
Rw4 dy dy__a_107_54n2 3.71525
Rw5 dy__a_107_54n2 dy__a_107_54t0 1.5e+03
Rw6 dy__a_107_54t0 dy__a_107_54t1 149.101
Rw7 dy__a_107_54t1 dy__a_107_54n2 1.44855e+06
Rw8 dyn dyn__a_107_837t1 0.5meg

* network top and supply pieces
Rw9 syn syn__a_361_1248t0 101.084
Rw10 VDD VDD__label0xt1 9.85456

* outputs, with the added capacitor C4 on a piece of Y
C1 Y VSS 0.5f
C2 Y__label7xt0 VSS 0.3f
C3 Y__label7xt1 Y_N__label8xt1 0.2f
C4 Y__label7xt1 VSS 0.051f
C5 Y_N VSS 0.5f
C6 y_n__label8xt0 VSS 0.3f

* dynamic nodes, and a capacitor between two pieces of dy
C7 dy VSS 1f
C8 dy__a_107_54t0 VSS 1.5f
C9 dy__a_107_54t1 dyn__a_107_837t1 0.5f
C10 dy__a_107_54n2 dy__a_107_54t0 2f
C11 dyn VSS 2f
C12 dyn__a_107_837t1 VSS 0.6f

* network tops and supply
C13 sy VSS 600a
C14 syn__a_361_1248t0 VSS 1.2E-15
C15 syn VSS 0.2f
C16 VDD__label0xt1 VSS 5f

* input rails, with A's and B_N's couplings on pieces
Rw11 A A__label3xt0 514.62
Rw12 B_N B_N__label6xt0 475.476
C17 A__label3xt0 B_N__label6xt0 0.3f
C18 A_N B 0.2f
C19 A B 0.1f
C20 A_N B_N__label6xt0 0.15f
.ends kirpa_and2_1
