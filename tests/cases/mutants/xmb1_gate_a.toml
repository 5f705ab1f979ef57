# Deliberate test bug: the gate of device XMB1 of kirpa_and2_1 moves from B
# to A.
# A is the net of a gate pad beside XMB1's own on its pad row, in the lower
# half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMB1"
action = "move"
terminal = "gate"
net = "A"
origin = "layout"
