# A [sizing] table with one tie and two orders, as the bridged AND2 had
[sizing]
tied = [["w_cross_n", "w_b"]]
at_least = [["w_a", "w_b"], ["w_a", "w_bridge_top"]]
