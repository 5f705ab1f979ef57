# Deliberate test bug: the gate of device XP4 of kirpa_and2_1 moves from dy
# to VDD.
# VDD is the net of a gate pad beside XP4's own on its pad row, in the
# upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP4"
action = "move"
terminal = "gate"
net = "VDD"
origin = "layout"
