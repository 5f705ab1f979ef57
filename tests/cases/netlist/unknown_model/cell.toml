# kirpa_and2_1 cell description

name = "kirpa_and2_1"
ports = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
clock = "CLK"
supply = "VDD"
ground = "VSS"

# Dual-rail input pairs, true rail first
pairs = [["A", "A_N"], ["B", "B_N"]]

# Network tops and foot of the differential pull-down
[network]
true_top = "sy"
false_top = "syn"
foot = "foot"

# Internal nodes that mirror each other between the halves
node_pairs = [["a1", "a0"]]

# Functions while CLK is high, in the rails alone
[outputs.Y]
function = "A & B"
top = "sy"

[outputs.Y_N]
function = "A & B_N | A_N & B | A_N & B_N"
top = "syn"
