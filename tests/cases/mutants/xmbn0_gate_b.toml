# Deliberate test bug: the gate of device XMBN0 of kirpa_and2_1 moves from
# B_N to B.
# B is the net of a gate pad beside XMBN0's own on its pad row, in the
# upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMBN0"
action = "move"
terminal = "gate"
net = "B"
origin = "layout"
