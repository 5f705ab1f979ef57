# Deliberate test bug: the drain of device XN4 of kirpa_and2_1 moves from
# dyn to VSS.
# VSS is the net of a contact column beside XN4's drain on the nfet line of
# the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN4"
action = "move"
terminal = "drain"
net = "VSS"
origin = "layout"
