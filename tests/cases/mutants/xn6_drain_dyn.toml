# Deliberate test bug: the drain of device XN6 of kirpa_and2_1 moves from
# syn to dyn.
# dyn is the net of a contact column beside XN6's drain on the nfet line of
# the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN6"
action = "move"
terminal = "drain"
net = "dyn"
origin = "layout"
