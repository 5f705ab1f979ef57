# A [sizing] table with a misspelt key
[sizing]
tied = [["w_cross_n", "w_b"]]
order = [["w_a", "w_b"]]
