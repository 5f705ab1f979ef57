# A [sizing] table whose pair has three names
[sizing]
tied = [["w_cross_n", "w_b", "w_a"]]
