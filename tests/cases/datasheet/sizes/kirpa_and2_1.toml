# Test input of tests/test_datasheet.py: the starting widths of
# sizes/kirpa_and2_1.toml at commit 31751d5, in um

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
