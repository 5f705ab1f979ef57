* Broken copy of kirpa_and2_1: XMA gated by A_N instead of A

* Widths are parameters in um, filled in from sizes/kirpa_and2_1.toml.
* The true half (dy, sy, Y) and the false half (dyn, syn, Y_N) mirror each
* other, so the foot is drawn as one device in each half.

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

* always-on bridge between the network tops
XN5 sy VDD syn VSS sky130_fd_pr__nfet_01v8 W={w_bridge_top} L=0.15

* network, true branch: sy -A- n1 -B- foot
XMA sy A_N n1 VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMB n1 B foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* network, false branch: syn -A_N- foot, syn -B_N- foot
XMAN syn A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_a} L=0.15
XMBN syn B_N foot VSS sky130_fd_pr__nfet_01v8 W={w_b} L=0.15

* bridge n1 -A_N- syn, so n1 is charged in every cycle
XMBR n1 A_N syn VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15

* dummy gate on A, matching the bridge's gate on A_N
XMD foot A foot VSS sky130_fd_pr__nfet_01v8 W={w_bridge} L=0.15

* evaluation foot, one device in each half
XNF1 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15
XNF2 foot CLK VSS VSS sky130_fd_pr__nfet_01v8 W={w_foot} L=0.15

* return-to-zero output inverters
XPY Y dy VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNY Y dy VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15
XPYN Y_N dyn VDD VDD sky130_fd_pr__pfet_01v8 W={w_out_p} L=0.15
XNYN Y_N dyn VSS VSS sky130_fd_pr__nfet_01v8 W={w_out_n} L=0.15

.ENDS kirpa_and2_1
