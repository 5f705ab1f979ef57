# A [sizing] table that names a width no device uses
[sizing]
tied = [["w_cross_n", "w_b"]]
at_least = [["w_a", "w_gate"]]
