# Deliberate test bug: the gate of device XN3 of kirpa_and2_1 moves from
# dyn to VDD.
# VDD is the net of a gate pad beside XN3's own on its pad row, in the
# lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN3"
action = "move"
terminal = "gate"
net = "VDD"
origin = "layout"
