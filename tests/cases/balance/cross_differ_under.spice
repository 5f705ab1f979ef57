* kirpa_and2_1 whose differ couplings exceed the agree couplings by 0.099 fF, just under the bound
.subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS
C1 Y VSS 1f
C2 Y_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f

* agree C(A, B_N) + C(A_N, B) = 0.499 fF, differ C(A, B) + C(A_N, B_N) = 0.598 fF
C7 A B_N 0.299f
C8 A_N B 0.2f
C9 A B 0.348f
C10 A_N B_N 0.25f

* internal nodes of the network
C11 a1 VSS 1f
C12 a0 VSS 1f
.ends kirpa_and2_1
