# A [sizing] table that orders a tied width
[sizing]
tied = [["w_cross_n", "w_b"]]
at_least = [["w_a", "w_cross_n"]]
