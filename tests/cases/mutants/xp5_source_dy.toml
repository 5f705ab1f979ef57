# Deliberate test bug: the source of device XP5 of kirpa_and2_1 moves from
# VDD to dy.
# dy is the net of a contact column beside XP5's source on the pfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP5"
action = "move"
terminal = "source"
net = "dy"
origin = "layout"
