# Broken copy of the kirpa_and2_1 widths: w_node removed

[widths]
w_precharge = 0.42
w_cross_p = 0.42
w_cross_n = 0.84
w_bridge_top = 0.42
w_a = 0.84
w_b = 0.84
w_foot = 0.84
w_out_p = 0.84
w_out_n = 0.42
