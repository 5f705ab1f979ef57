# Deliberate test bug: the gate of device XNY of kirpa_and2_1 moves from dy
# to A.
# A is the net of a gate pad beside XNY's own on its pad row, in the lower
# half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNY"
action = "move"
terminal = "gate"
net = "A"
origin = "layout"
