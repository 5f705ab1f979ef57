# Deliberate test bug: the source of device XP1 of kirpa_and2_1 moves from
# VDD to Y.
# Y is the net of a contact column beside XP1's source on the pfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP1"
action = "move"
terminal = "source"
net = "Y"
origin = "layout"
