* Early evaluation of kirpa_and2_1 with one input pair not yet arrived

* A_N rises after CLK while the B pair stays low. The network connects syn
* to the foot through A_N alone, so Y_N rises without waiting for B.
* Run from the project root: ngspice -b benches/early_evaluation.sp

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/cdl/kirpa_and2_1.cdl"
.temp 25

* Supplies and clock
VDD vdd 0 1.8
VSS vss 0 0
VCLK clk 0 PWL(0 0 2n 0 2.05n 1.8 4n 1.8 4.05n 0)

* A_N arrives 150 ps after CLK, A stays low, the B pair never arrives
VA a 0 0
VAN a_n 0 PWL(0 0 2.15n 0 2.2n 1.8)
VB b 0 0
VBN b_n 0 0

XDUT a a_n b b_n clk y y_n vdd vss kirpa_and2_1
CY y 0 5f
CYN y_n 0 5f

* Select the KLU solver
.options klu

.control
set num_threads=1
tran 1p 4n
meas tran y_n_rise WHEN v(y_n)=0.9 RISE=1
meas tran y_at_end FIND v(y) AT=3.9n
meas tran y_n_at_end FIND v(y_n) AT=3.9n
.endc
.end
