# Deliberate test bug: the drain of device XNF2 of kirpa_and2_1 moves from
# foot to a0.
# a0 is the net of a contact column beside XNF2's drain on the nfet line of
# the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF2"
action = "move"
terminal = "drain"
net = "a0"
origin = "layout"
