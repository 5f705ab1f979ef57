# A [sizing] table that ties an nfet width to a pfet width
[sizing]
tied = [["w_cross_n", "w_out_p"]]
