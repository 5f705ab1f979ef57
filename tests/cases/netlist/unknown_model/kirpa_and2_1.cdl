* Broken copy of kirpa_and2_1: XMB1 uses a 5 V model

* Widths are parameters in um, filled in from sizes/kirpa_and2_1.toml.
* The true half (dy, sy, Y) and the false half (dyn, syn, Y_N) mirror each
* other, so the foot, the top bridge and the node precharge are drawn as
* one device in each half. The network is the complete tree: the A pair
* at the foot and the B pair above it, so that every evaluation
* discharges one path of equal length (design review R29).

.SUBCKT kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS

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

* network, bottom level: a1 -A- foot, a0 -A_N- foot
XMA a1 A foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMAN a0 A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15

* network, true branch: sy -B- a1
XMB1 sy B a1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={w_b} L=0.15

* network, false branch: syn -B_N- a1, syn -B- a0, syn -B_N- a0
XMBN1 syn B_N a1 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMB0 syn B a0 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMBN0 syn B_N a0 VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* node precharge, so that a1 and a0 start every evaluation high whenever
* the inputs fall (design review R27)
XP5 a1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP6 a0 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15

* evaluation foot, one device in each half
XNF1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15
XNF2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15

* return-to-zero output inverters
XPY Y dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNY Y dy VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15
XPYN Y_N dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNYN Y_N dyn VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15

.ENDS kirpa_and2_1
