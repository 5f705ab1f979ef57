* kirpa_carry_1 dual-rail precharged full-adder carry

* Widths are parameters in um, filled in from sizes/kirpa_carry_1.toml.
* The true half (dy, sy, CO) and the false half (dyn, syn, CO_N) mirror
* each other. Each branch is the survey's form, CO = A & B | CI & (A | B),
* with the CI pair next to the tops because it arrives last (design review
* R26). Four bridges join each internal node to the foot whenever its own
* branch leaves it open, so every internal node reaches a top on every
* vector through one branch or the other, and they give each rail of a
* pair the same summed gate width without dummies.

.SUBCKT kirpa_carry_1 A A_N B B_N CI CI_N CLK CO CO_N VDD VSS

* precharge
XP1 dy CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_precharge} L=0.15
XP2 dyn CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_precharge} L=0.15

* cross-coupled pfet pair
XP3 dy dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_cross_p} L=0.15
XP4 dyn dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_cross_p} L=0.15

* cross-coupled nfet pair
XN3 dy dyn sy VSS sky130_fd_pr__nfet_01v8 W={w_cross_n} L=0.15
XN4 dyn dy syn VSS sky130_fd_pr__nfet_01v8 W={w_cross_n} L=0.15

* always-on bridge between the network tops, one device in each half
XN5 sy VDD syn VSS sky130_fd_pr__nfet_01v8 W={w_bridge_top} L=0.15
XN6 syn VDD sy VSS sky130_fd_pr__nfet_01v8 W={w_bridge_top} L=0.15

* network, true branch: sy -A- n1 -B- foot, sy -CI- n2 -(A | B)- foot
XMA1 sy A n1 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMB1 n1 B foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMC sy CI n2 VSS sky130_fd_pr__nfet_01v8 W={w_ci} L=0.15
XMA2 n2 A foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMB2 n2 B foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* network, false branch: syn -A_N- n3 -B_N- foot, syn -CI_N- n4 -(A_N | B_N)- foot
XMAN1 syn A_N n3 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMBN1 n3 B_N foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMCN syn CI_N n4 VSS sky130_fd_pr__nfet_01v8 W={w_ci} L=0.15
XMAN2 n4 A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMBN2 n4 B_N foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* bridges to the foot: n1 -A_N- foot and n2 -CI_N- foot in the true half,
* n3 -A- foot and n4 -CI- foot in the false half
XBA1 n1 A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15
XBC1 n2 CI_N foot VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15
XBA2 n3 A foot VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15
XBC2 n4 CI foot VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15

* node precharge, so that every internal node starts each evaluation high
* whenever the inputs fall (design review R27)
XP5 n1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP6 n3 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP7 n2 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP8 n4 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15

* top precharge, so that the cross-coupled nfets start each evaluation off,
* with the tops at VDD and not a threshold below (design review R38)
XP9 sy CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_top_precharge} L=0.15
XP10 syn CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_top_precharge} L=0.15

* evaluation foot, one device in each half
XNF1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15
XNF2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15

* return-to-zero output inverters
XPCO CO dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNCO CO dy VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15
XPCON CO_N dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNCON CO_N dyn VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15

.ENDS kirpa_carry_1
