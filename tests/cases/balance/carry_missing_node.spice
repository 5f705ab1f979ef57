* Broken kirpa_carry_1: no capacitor touches n4
.subckt kirpa_carry_1 A A_N B B_N CI CI_N CLK CO CO_N VDD VSS
C1 CO VSS 1f
C2 CO_N VSS 1f
C3 dy VSS 1f
C4 dyn VSS 1f
C5 sy VSS 1f
C6 syn VSS 1f

* internal nodes, n1 / n3 1 / 1 fF and n2 1 fF
C7 n1 VSS 1f
C8 n3 VSS 1f
C9 n2 VSS 1f

* A with B: agree 0.1, differ 0.4, differ larger by 0.3 fF
C11 A B_N 0.05f
C12 A_N B 0.05f
C13 A B 0.2f
C14 A_N B_N 0.2f

* A with CI: agree 0.4, differ 0.2, agree larger by 0.2 fF
C15 A CI_N 0.25f
C16 A_N CI 0.15f
C17 A CI 0.1f
C18 A_N CI_N 0.1f

* B with CI: agree 0.3, differ 0.2, agree larger by 0.1 fF
C19 B CI_N 0.2f
C20 B_N CI 0.1f
C21 B CI 0.1f
C22 B_N CI_N 0.1f
.ends kirpa_carry_1
