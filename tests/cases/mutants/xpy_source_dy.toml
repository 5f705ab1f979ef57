# Deliberate test bug: the source of device XPY of kirpa_and2_1 moves from
# VDD to dy.
# dy is the net of a contact column beside XPY's source on the pfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XPY"
action = "move"
terminal = "source"
net = "dy"
origin = "layout"
