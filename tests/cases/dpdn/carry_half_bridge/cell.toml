# kirpa_carry_1 cell description, for a copy without the bridge XBA1

name = "kirpa_carry_1"
ports = ["A", "A_N", "B", "B_N", "CI", "CI_N", "CLK", "CO", "CO_N", "VDD", "VSS"]
clock = "CLK"
supply = "VDD"
ground = "VSS"

# Dual-rail input pairs, true rail first
pairs = [["A", "A_N"], ["B", "B_N"], ["CI", "CI_N"]]

# Network tops and foot of the differential pull-down
[network]
true_top = "sy"
false_top = "syn"
foot = "foot"

# Functions while CLK is high, in the rails alone
[outputs.CO]
function = "A & B | CI & (A | B)"
top = "sy"

[outputs.CO_N]
function = "A_N & B_N | CI_N & (A_N | B_N)"
top = "syn"

# Ripple joins: each output at the top edge feeds this input at the bottom
# edge of the carry above
[ripple]
CO = "CI"
CO_N = "CI_N"

[sizing]
tied = []
at_least = []
