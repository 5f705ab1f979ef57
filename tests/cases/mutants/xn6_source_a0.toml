# Deliberate test bug: the source of device XN6 of kirpa_and2_1 moves from
# sy to a0.
# a0 is the net of a contact column beside XN6's source on the nfet line of
# the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN6"
action = "move"
terminal = "source"
net = "a0"
origin = "layout"
