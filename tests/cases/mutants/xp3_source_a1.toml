# Deliberate test bug: the source of device XP3 of kirpa_and2_1 moves from
# VDD to a1.
# a1 is the net of a contact column beside XP3's source on the pfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP3"
action = "move"
terminal = "source"
net = "a1"
origin = "layout"
