* kirpa_sum_1 dual-rail precharged full-adder sum

* Widths are parameters in um, filled in from sizes/kirpa_sum_1.toml.
* The network is the complete XOR3 tree: the A pair next to the foot
* leads to a1 and a0, the B pair to x1 (A and B differ) and x0 (they
* agree), and the CI pair at the top, next to the network tops, because
* it arrives last (design review R26). Every path from a top to the foot
* crosses one device of each pair, so the tree needs no bridges, and each
* rail of the B and CI pairs gates two devices, one in each half.

.SUBCKT kirpa_sum_1 A A_N B B_N CI CI_N CLK S S_N VDD VSS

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

* network, true half: foot -A- a1, a1 -B_N- x1 and -B- x0, sy -CI_N- x1 and -CI- x0
XMA a1 A foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMBN1 x1 B_N a1 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMB1 x0 B a1 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMCN1 sy CI_N x1 VSS sky130_fd_pr__nfet_01v8 W={w_ci} L=0.15
XMC1 sy CI x0 VSS sky130_fd_pr__nfet_01v8 W={w_ci} L=0.15

* network, false half: foot -A_N- a0, a0 -B- x1 and -B_N- x0, syn -CI- x1 and -CI_N- x0
XMAN a0 A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMB2 x1 B a0 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMBN2 x0 B_N a0 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMC2 syn CI x1 VSS sky130_fd_pr__nfet_01v8 W={w_ci} L=0.15
XMCN2 syn CI_N x0 VSS sky130_fd_pr__nfet_01v8 W={w_ci} L=0.15

* node precharge, so that every internal node starts each evaluation high
* whenever the inputs fall (design review R27)
XP5 a1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP6 a0 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP7 x1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP8 x0 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15

* top precharge, so that the cross-coupled nfets start each evaluation off,
* with the tops at VDD and not a threshold below (design review R38)
XP9 sy CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_top_precharge} L=0.15
XP10 syn CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_top_precharge} L=0.15

* evaluation foot, one device in each half
XNF1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15
XNF2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15

* return-to-zero output inverters
XPS S dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNS S dy VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15
XPSN S_N dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNSN S_N dyn VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15

.ENDS kirpa_sum_1
