# Deliberate test bug: the source of device XP6 of kirpa_and2_1 moves from
# VDD to dyn.
# dyn is the net of a contact column beside XP6's source on the pfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP6"
action = "move"
terminal = "source"
net = "dyn"
origin = "layout"
