# Deliberate test bug: the gate of device XPY of kirpa_and2_1 moves from dy
# to A.
# A is the net of a gate pad beside XPY's own on its pad row, in the lower
# half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XPY"
action = "move"
terminal = "gate"
net = "A"
origin = "layout"
