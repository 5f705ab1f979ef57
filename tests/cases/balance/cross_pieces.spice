* kirpa_and2_1 with wire resistance, whose agree couplings exceed the differ
* couplings by 0.101 fF, just past the bound, only when every piece is summed
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
Rw0 A A__label4xt0 514.62
Rw1 A__label4xt0 A__label4xt1 12.8623
Rw2 B B__label5xt0 475.476
Rw3 B_N B_N__label7xt0 475.476
C1 Y VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f

* named pieces: agree C(A, B_N) 0.3 + C(A_N, B) 0.25 = 0.55 fF, differ C(A, B) 0.3 + C(A_N, B_N) 0.2 = 0.5 fF
C7 A B_N 0.3f
C8 A_N B 0.25f
C9 A B 0.3f
C10 A_N B_N 0.2f

* other pieces: C(A, B_N) gains 0.081 fF and C(A, B) 0.03 fF, so agree 0.631 and differ 0.53 fF
C11 A__label4xt1 B_N__label7xt0 0.081f
C12 A__label4xt0 B__label5xt0 0.03f

* two pieces of A, left out, and A to its own false rail, in no cross term
C13 A__label4xt0 A__label4xt1 1f
C14 A__label4xt1 A_N 0.5f
.ends kirpa_and2_1
