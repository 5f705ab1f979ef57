* kirpa_or2_1 test cell, the mirror of the AND2 network

* The true branch is parallel and the false branch is the cascode, so the
* internal node n2 sits on the false side and the bridge ties it to sy.

.SUBCKT kirpa_or2_1 A A_N B B_N CLK Y Y_N VDD VSS

* precharge
XP1 dy CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_precharge} L=0.15
XP2 dyn CLK VDD VDD sky130_fd_pr__pfet_01v8 W={w_precharge} L=0.15

* cross-coupled pairs
XP3 dy dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_cross_p} L=0.15
XP4 dyn dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_cross_p} L=0.15
XN3 dy dyn sy VSS sky130_fd_pr__nfet_01v8 W={w_cross_n} L=0.15
XN4 dyn dy syn VSS sky130_fd_pr__nfet_01v8 W={w_cross_n} L=0.15

* always-on bridge between the network tops
XN5 sy VDD syn VSS sky130_fd_pr__nfet_01v8 W={w_bridge_top} L=0.15

* network, true branch: sy -A- foot, sy -B- foot
XMA sy A foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMB sy B foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* network, false branch: syn -A_N- n2 -B_N- foot
XMAN syn A_N n2 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMBN n2 B_N foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* bridge n2 -A- sy
XMBR n2 A sy VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15

* dummy gate on A_N, matching the bridge's gate on A
XMD foot A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15

* evaluation foot
XNF1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15
XNF2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15

* output inverters
XPY Y dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNY Y dy VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15
XPYN Y_N dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNYN Y_N dyn VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15

.ENDS kirpa_or2_1
