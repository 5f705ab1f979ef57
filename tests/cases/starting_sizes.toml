# Starting widths of the bridged kirpa_and2_1 in um, for tests whose hand-written netlists carry them

[widths]
w_precharge = 0.42
w_cross_p = 0.42
w_cross_n = 0.84
w_bridge_top = 0.42
w_a = 0.84
w_b = 0.84
w_bridge = 0.42
w_foot = 0.84
w_out_p = 0.63
w_out_n = 0.42
