# Deliberate test bug: the source of device XN5 of kirpa_and2_1 moves from
# syn to a1.
# a1 is the net of a contact column beside XN5's source on the nfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN5"
action = "move"
terminal = "source"
net = "a1"
origin = "layout"
