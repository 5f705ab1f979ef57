# kirpa_xor2_1 cell description

name = "kirpa_xor2_1"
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

# Functions while CLK is high, in the rails alone
[outputs.Y]
function = "A & B_N | A_N & B"
top = "sy"

[outputs.Y_N]
function = "A & B | A_N & B_N"
top = "syn"

# Widths that the layout source ties or orders. Every contact column of
# the network sits at least 0.56 um from the next, so any width fits.
[sizing]
tied = []
at_least = []
