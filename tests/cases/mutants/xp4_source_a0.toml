# Deliberate test bug: the source of device XP4 of kirpa_and2_1 moves from
# VDD to a0.
# a0 is the net of a contact column beside XP4's source on the pfet line of
# the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP4"
action = "move"
terminal = "source"
net = "a0"
origin = "layout"
