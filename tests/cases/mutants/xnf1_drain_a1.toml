# Deliberate test bug: the drain of device XNF1 of kirpa_and2_1 moves from
# foot to a1.
# a1 is the net of a contact column beside XNF1's drain on the nfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF1"
action = "move"
terminal = "drain"
net = "a1"
origin = "layout"
