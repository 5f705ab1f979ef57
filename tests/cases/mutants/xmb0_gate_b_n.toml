# Deliberate test bug: the gate of device XMB0 of kirpa_and2_1 moves from B
# to B_N.
# B_N is the net of a gate pad beside XMB0's own on its pad row, in the
# upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMB0"
action = "move"
terminal = "gate"
net = "B_N"
origin = "layout"
