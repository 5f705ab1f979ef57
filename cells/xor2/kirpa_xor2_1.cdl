* kirpa_xor2_1 dual-rail precharged XOR2/XNOR2

* Widths are parameters in um, filled in from sizes/kirpa_xor2_1.toml.
* The true half (dy, sy, Y) and the false half (dyn, syn, Y_N) mirror each
* other, so the foot, the top bridge and the node precharge are drawn as
* one device in each half.

.SUBCKT kirpa_xor2_1 A A_N B B_N CLK Y Y_N VDD VSS

* precharge
XP1 dy CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_precharge} L=0.15
XP2 dyn CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_precharge} L=0.15

* cross-coupled pfet pair
XP3 dy dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_cross_p} L=0.15
XP4 dyn dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_cross_p} L=0.15

* cross-coupled nfet pair
XN3 dy dyn sy VSS sky130_fd_pr__nfet_01v8 W={w_cross_n} L=0.15
XN4 dyn dy syn VSS sky130_fd_pr__nfet_01v8 W={w_cross_n} L=0.15

* always-on bridge between the network tops, one device in each half, in
* series through the net bridge so that it joins the tops weakly enough for
* a slow late pair to open a difference between them (design review R38)
XN5 sy VDD bridge VSS sky130_fd_pr__nfet_01v8 W={w_bridge_top} L=0.15
XN6 syn VDD bridge VSS sky130_fd_pr__nfet_01v8 W={w_bridge_top} L=0.15

* network, bottom level: n1 -B- foot, n2 -B_N- foot
XMB n1 B foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15
XMBN n2 B_N foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* network, true branch: sy -A_N- n1, sy -A- n2
XMAN sy A_N n1 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMA sy A n2 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15

* network, false branch: syn -A_N- n2, syn -A- n1
XMANF syn A_N n2 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMAF syn A n1 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15

* node precharge, so that n1 and n2 start every evaluation high whenever
* the inputs fall (design review R27)
XP5 n1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15
XP6 n2 CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_node} L=0.15

* evaluation foot, one device in each half
XNF1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15
XNF2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15

* return-to-zero output inverters
XPY Y dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNY Y dy VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15
XPYN Y_N dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNYN Y_N dyn VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15

.ENDS kirpa_xor2_1
