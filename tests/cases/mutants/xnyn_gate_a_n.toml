# Deliberate test bug: the gate of device XNYN of kirpa_and2_1 moves from
# dyn to A_N.
# A_N is the net of a gate pad beside XNYN's own on its pad row, in the
# upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNYN"
action = "move"
terminal = "gate"
net = "A_N"
origin = "layout"
