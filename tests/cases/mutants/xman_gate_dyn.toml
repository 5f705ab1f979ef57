# Deliberate test bug: the gate of device XMAN of kirpa_and2_1 moves from
# A_N to dyn.
# dyn is the net of a gate pad beside XMAN's own on its pad row, in the
# upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMAN"
action = "move"
terminal = "gate"
net = "dyn"
origin = "layout"
