# Deliberate test bug: the gate of device XMA of kirpa_and2_1 moves from A
# to dy.
# dy is the net of a gate pad beside XMA's own on its pad row, in the lower
# half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMA"
action = "move"
terminal = "gate"
net = "dy"
origin = "layout"
