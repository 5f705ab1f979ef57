# Deliberate test bug: the gate of device XP2 of kirpa_and2_1 moves from
# CLK to dy.
# dy is the net of a gate pad beside XP2's own on its pad row, in the upper
# half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP2"
action = "move"
terminal = "gate"
net = "dy"
origin = "layout"
