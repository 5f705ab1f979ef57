# Deliberate test bug: the gate of device XNF1 of kirpa_and2_1 moves from
# CLK to dyn.
# dyn is the net of a gate pad beside XNF1's own on its pad row, in the
# lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF1"
action = "move"
terminal = "gate"
net = "dyn"
origin = "layout"
