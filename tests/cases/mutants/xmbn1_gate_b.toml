# Deliberate test bug: the gate of device XMBN1 of kirpa_and2_1 moves from
# B_N to B.
# B is the net of a gate pad beside XMBN1's own on its pad row, in the
# lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMBN1"
action = "move"
terminal = "gate"
net = "B"
origin = "layout"
