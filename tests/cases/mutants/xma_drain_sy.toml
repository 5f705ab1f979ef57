# Deliberate test bug: the drain of device XMA of kirpa_and2_1 moves from
# a1 to sy.
# sy is the net of a contact column beside XMA's drain on the nfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMA"
action = "move"
terminal = "drain"
net = "sy"
origin = "layout"
