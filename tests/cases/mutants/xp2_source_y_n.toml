# Deliberate test bug: the source of device XP2 of kirpa_and2_1 moves from
# VDD to Y_N.
# Y_N is the net of a contact column beside XP2's source on the pfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP2"
action = "move"
terminal = "source"
net = "Y_N"
origin = "layout"
