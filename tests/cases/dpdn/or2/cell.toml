# kirpa_or2_1 test cell description

name = "kirpa_or2_1"
ports = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
clock = "CLK"
supply = "VDD"
ground = "VSS"

pairs = [["A", "A_N"], ["B", "B_N"]]

[network]
true_top = "sy"
false_top = "syn"
foot = "foot"

[outputs.Y]
function = "A | B"
top = "sy"

[outputs.Y_N]
function = "A_N & B_N"
top = "syn"
