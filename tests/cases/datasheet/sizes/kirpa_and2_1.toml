# Test input of tests/test_datasheet.py: the starting widths of
# sizes/kirpa_and2_1.toml at commit eaf8f8e, in um

[widths]
w_precharge = 0.53
w_cross_p = 0.5
w_cross_n = 0.6
w_bridge_top = 0.42
w_a = 0.8
w_b = 0.7
w_node = 0.42
w_foot = 1.15
w_out_p = 0.51
w_out_n = 0.58
