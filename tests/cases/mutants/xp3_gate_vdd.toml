# Deliberate test bug: the gate of device XP3 of kirpa_and2_1 moves from
# dyn to VDD.
# VDD is the net of a gate pad beside XP3's own on its pad row, in the
# lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP3"
action = "move"
terminal = "gate"
net = "VDD"
origin = "layout"
