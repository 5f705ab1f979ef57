# Widths of kirpa_and2_1 in um for tests/test_mutants.py. The hand-written
# netlists here and in ../broken/ carry them: 0.84 um for the cross-coupled
# nfets and the foot, 0.42 um for the top bridges.

[widths]
w_precharge = 0.42
w_cross_p = 0.42
w_cross_n = 0.84
w_bridge_top = 0.42
w_a = 0.84
w_b = 0.84
w_node = 0.42
w_foot = 0.84
w_out_p = 0.63
w_out_n = 0.42
